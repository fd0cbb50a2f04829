# Sequencer RTL: co-simulation build and testbench

SEQUENCER_RTL := rtl/lna_sequencer.sv

.PHONY: rtl test-rtl

rtl: build/rtl/lna_sequencer_cosim.vvp

build/rtl/lna_sequencer_cosim.vvp: rtl/lna_sequencer_cosim.sv $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/rtl/sequencer_tb.vvp: tests/sequencer_tb.sv $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Pass only on a clean exit whose last line counts no failure, so a bench
# that stops early fails too.
test-rtl: build/rtl/sequencer_tb.vvp
	@vvp -n $< > build/rtl/sequencer_tb.log; status=$$?; \
	cat build/rtl/sequencer_tb.log; \
	test $$status -eq 0 && tail -n 1 build/rtl/sequencer_tb.log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$'
