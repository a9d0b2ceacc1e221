# tune: the Icarus testbench and the image that ngspice loads through d_cosim

BUILD := ../build/logic
IVERILOG := iverilog -g2012 -Wall

.PHONY: all test cosim clean

all: test cosim

test: $(BUILD)/tune_tb.vvp
	vvp -n $< | tee $(BUILD)/tune_tb.log
	@grep -qx "failures = 0" $(BUILD)/tune_tb.log

cosim: $(BUILD)/tune_cosim.vvp

$(BUILD)/tune_tb.vvp: tune.sv tune_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -s tune_tb -o $@ $^

$(BUILD)/tune_cosim.vvp: tune.sv tune_cosim.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) -s tune_cosim -o $@ $^

clean:
	rm -f $(BUILD)/tune_tb.vvp $(BUILD)/tune_tb.log $(BUILD)/tune_cosim.vvp
