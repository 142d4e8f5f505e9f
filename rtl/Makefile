BUILD ?= ../build
SOURCES = giar_ctrl.sv giar_ctrl_cosim.sv
IVERILOG = iverilog -g2012 -Wall

# startup:seed pairs of the self-checking testbench
TEST_RUNS = 1:1 1:7 2:3 0:5 3:9

.PHONY: all test clean

all: $(BUILD)/giar_ctrl_cosim.vvp

$(BUILD)/giar_ctrl_cosim.vvp: $(SOURCES)
	mkdir -p $(BUILD)
	$(IVERILOG) -s giar_ctrl_cosim -o $@ $(SOURCES)

test: $(SOURCES) tests/giar_ctrl_tb.sv
	mkdir -p $(BUILD)/rtl
	@failures=0; unknown=0; \
	for run in $(TEST_RUNS); do \
	  startup=$${run%:*}; seed=$${run#*:}; log=$(BUILD)/rtl/giar_ctrl_tb_$${startup}_$${seed}.log; \
	  $(IVERILOG) -s giar_ctrl_tb -P giar_ctrl_tb.STARTUP=$$startup -P giar_ctrl_tb.SEED=$$seed \
	    -o $(BUILD)/rtl/giar_ctrl_tb.vvp $(SOURCES) tests/giar_ctrl_tb.sv || exit 1; \
	  vvp -n $(BUILD)/rtl/giar_ctrl_tb.vvp > $$log || exit 1; \
	  if grep -q '^failures = [0-9]' $$log && grep -q '^unknown_outputs = [0-9]' $$log; then \
	    failures=$$((failures + $$(sed -n 's/^failures = //p' $$log))); \
	    unknown=$$((unknown + $$(sed -n 's/^unknown_outputs = //p' $$log))); \
	  else \
	    echo "$$log: the testbench did not finish"; failures=$$((failures + 1)); \
	  fi; \
	done; \
	echo "failures = $$failures"; echo "unknown_outputs = $$unknown"; \
	test $$failures -eq 0 -a $$unknown -eq 0

clean:
	rm -rf $(BUILD)/giar_ctrl_cosim.vvp $(BUILD)/rtl
