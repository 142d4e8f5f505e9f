PYTHON ?= python3
CONFIG = signoff/giar.toml

.PHONY: all cosim layout unit rtl-test test signoff sim sweep converter model-long flow clean

all: cosim

cosim:
	$(MAKE) -C rtl

# GDS of the drawn flash comparator and ladder, which the benches simulate after extraction
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout:
	$(LAYOUT_PYTHON) layout/giar_flash.py build/gds

unit:
	$(PYTHON) -m pytest -q giar/tests

rtl-test:
	$(MAKE) -C rtl test

# what CI runs; the pending list is printed whatever the verdict
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The configurations run side by side, seven jobs for the macro and one for the flash, and each
# log is printed whole once both have ended. The convert bench runs four processes a corner while
# signoff counts one job, so the cores are oversubscribed; with five jobs its fast corner waited
# behind the other benches and ended last.
test: cosim layout unit rtl-test
	@mkdir -p build
	status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	case $$name in giar) cores=7;; *) cores=1;; esac; \
	( signoff run $$config -j $$cores > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.status ) & done; wait; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); cat build/$$name.signoff.log; \
	[ "$$(cat build/$$name.signoff.status)" = 0 ] || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# one transistor run of the plain convert deck at tt: three conversions, design coefficients
sim: cosim layout
	signoff sim benches/converter.toml convert_deck --corner tt --out build/signoff/convert_deck

# the converter with the production fit made on transistor conversions of the calibration inputs, at
# one corner: 277 conversions in 13 chains, about 46 CPU hours (CONVERTER_JOBS chains at once)
CORNER ?= tt
CONVERTER_JOBS ?= 8
converter: cosim layout
	CONVERTER_JOBS=$(CONVERTER_JOBS) signoff sim benches/converter.toml converter --corner $(CORNER) \
	--out build/signoff/converter_$(CORNER)

# giar_ctrl through the stock ORFS flow into build/flow, timed at slow and fast
flow:
	flow/run_flow.sh

# each block's shortest bench at the crossed supply and temperature corners and at both rc corners
.PHONY: crossed mismatch offset-shift logic rnm-check stopped-chain
CROSSED_CORNERS ?= ss_hot_high ff_cold_low tt_rc_wcs tt_rc_bcs ff_hot_low ss_rc_bcs ff_rc_wcs
CROSSED_BENCHES = loops start offset flash trips timing
CROSSED_JOBS ?= 2
crossed: cosim
	@mkdir -p build/signoff
	@status=0; \
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do echo $$corner $$bench; done; done | \
	xargs -P $(CROSSED_JOBS) -n 2 sh -c 'out=build/signoff/crossed_$$0_$$1; \
	signoff sim benches/crossed.toml $$1 --corner $$0 --samples 0 -j 1 --out $$out > $$out.log 2>&1; status=$$?; \
	cat $$out.log; exit $$status' || status=1; \
	echo "rows missed:"; if grep -h '^row ' build/signoff/crossed_*.log | grep -v ', met '; then status=1; fi; \
	exit $$status

# offset and flash comparator sigma over 200 mismatch samples at tt
MISMATCH_JOBS ?= 2
mismatch:
	@mkdir -p build/signoff
	for bench in offset flash; do \
	signoff sim $(CONFIG) $$bench --corner tt --samples 200 -j $(MISMATCH_JOBS) \
	--out build/signoff/mismatch_$$bench > build/signoff/mismatch_$$bench.log 2>&1 || exit 1; \
	grep '^row ' build/signoff/mismatch_$$bench.log; done

# offset bench on an OTA copy with 2 mV in series with one input gate, mismatch off
offset-shift:
	@mkdir -p build/offset_shift
	sed 's/^xm1 d1n ip tail /vshift ipshift ip dc 2m\nxm1 d1n ipshift tail /' circuits/giar_ota.sp > build/offset_shift/giar_ota.sp
	grep -q '^vshift ipshift ip dc 2m' build/offset_shift/giar_ota.sp
	signoff sim benches/offset_shift.toml offset offset_probe --corner tt --samples 0 -j 1 --out build/signoff/offset_shift
	signoff sim benches/offset_shift.toml offset offset_probe -D otadir=circuits --corner tt --samples 0 -j 1 \
	--out build/signoff/offset_shift_none
	@for out in offset_shift offset_shift_none; do for bench in offset offset_probe; do echo "$$out $$bench:"; \
	grep -E '^[a-z0-9_]+ = [-+0-9]' build/signoff/$$out/spec/$$bench/tt/run.log; done; done

# the logic bench alone, and the real-number model with ideal blocks against the loop model
logic:
	signoff sim $(CONFIG) logic --corner tt --out build/signoff/logic

rnm-check:
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m giar.rnm

# the converter chain that once stopped with a time step too small, run to just past the stop at
# slow (about 16 CPU minutes); it fails if the transient stops
stopped-chain: cosim layout
	signoff sim benches/regression.toml stopped_chain --corner slow -j 1 --out build/signoff/stopped_chain

# dense residue sweep of the loop model at every corner, and the search for the loop coefficients
# (about eight CPU minutes, or seconds with ARGS=--recorded); numpy is held to one thread
sweep:
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m giar.sweep $(ARGS)

# the model's long records at every corner (4096-point DC sweep, 16384-conversion spectrum), then
# the datasheet's plots from them (matplotlib)
model-long: cosim layout
	for corner in tt slow fast; do \
	signoff sim benches/converter.toml model_long --corner $$corner --out build/signoff/model_long_$$corner \
	> build/model_long_$$corner.log 2>&1 & done; wait; \
	for corner in tt slow fast; do grep -E '^(inl|dnl|sndr)' build/signoff/model_long_$$corner/spec/model_long/$$corner/command.log \
	| sed "s/^/$$corner /" || exit 1; done
	$(PYTHON) -m giar.plots

clean:
	rm -rf build
