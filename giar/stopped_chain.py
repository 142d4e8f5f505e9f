"""The converter chain that once stopped at slow with a time step too small, run to 64 us."""
import os
import sys
from pathlib import Path

from giar import runner

# the settling conversion and the four inputs of the chain that stopped, in its order
INPUTS = [0.0, -0.30115, -0.0798, 0.17575, -0.285492]
# 0.5 us past the stop, which came 2.3 ns after the CLK rise of cycle 61 of the second conversion
STOP = 64e-6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", runner.ROOT / "build/stopped_chain"))
    try:
        data = runner.transient("stopped", INPUTS, folder, stop=STOP)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    end = data["time"][-1]
    print(f"end_us = {1e6 * end:.4f}")
    if end < STOP * (1 - 1e-6):
        print(f"the transient ended at {1e6 * end:.4f} us, before {1e6 * STOP:.1f} us", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
