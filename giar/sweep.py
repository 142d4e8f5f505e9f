"""Dense sweep of the loop model over full scale at every corner (make sweep)."""
import sys

from giar import design, model


def main(points=8001):
    print(f"design residue {design.DESIGN_RESIDUE:.3f} V, resolved half range {design.HALF_RANGE:.4f} V, "
          f"{points} inputs per corner")
    print("| Corner | Largest residue (V) | At input (V) | residue_ratio | Peak x1 (V) | Peak x2 (V) |")
    print("|---|---|---|---|---|---|")
    worst = 0.0
    for corner in design.RC:
        result = model.dense_sweep(corner, points)
        worst = max(worst, result["residue_ratio"])
        print(f"| {corner} | {result['residue']:.4f} | {result['worst_input']:+.4f} | "
              f"{result['residue_ratio']:.3f} | {result['peak_x1']:.3f} | {result['peak_x2']:.3f} |")
    print(f"design residue ratio = {worst:.3f} (at most 0.72)")
    return 0 if worst <= 0.72 else 1


if __name__ == "__main__":
    sys.exit(main(int(sys.argv[1]) if len(sys.argv) > 1 else 8001))
