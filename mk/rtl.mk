# Controller RTL: d_cosim image and Icarus testbench

IVERILOG ?= iverilog
VVP ?= vvp
RTL_SOURCES := rtl/incadc_ctrl.sv
COSIM_VVP := build/rtl/incadc_ctrl_cosim.vvp
CTRL_TB_VVP := build/rtl/incadc_ctrl_tb.vvp

.PHONY: rtl ctrl-sim ctrl-synth

rtl: $(COSIM_VVP)

# image loaded by ngspice through ivlng
$(COSIM_VVP): $(RTL_SOURCES) rtl/incadc_ctrl_cosim.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s incadc_ctrl_cosim -o $@ $^

$(CTRL_TB_VVP): $(RTL_SOURCES) tb/incadc_ctrl_tb.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -s incadc_ctrl_tb -o $@ $^

# Run the self-checking testbench. A run that ends without its two figure
# lines fails here, and the figures themselves are judged by signoff.
ctrl-sim: $(CTRL_TB_VVP)
	$(VVP) -n $(CTRL_TB_VVP) | tee build/rtl/incadc_ctrl_tb.log
	@grep -q '^failures = ' build/rtl/incadc_ctrl_tb.log
	@grep -q '^unknown_outputs = ' build/rtl/incadc_ctrl_tb.log

# synthesis check with the generic library
ctrl-synth: $(RTL_SOURCES)
	@mkdir -p build/rtl
	yosys -q -l build/rtl/incadc_ctrl_synth.log -p 'read_slang $(RTL_SOURCES); synth -top incadc_ctrl; stat'
