# AMALF trim controller: RTL checks, cocotb tests, place and route, the d_cosim model and its demo.
# Run from the project root as make -C logic TARGET. Output goes to build/logic/.
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
OUT  := $(ROOT)/build/logic
RTL  := $(ROOT)/logic/amalf_ctrl.sv
CYCLES_PER_BIT ?= 16
SETTLE_CYCLES  ?= 40

.PHONY: all test beh flow flow-png cosim cosim_so cosim_demo lint
all: test beh cosim

# cocotb tests on the RTL and on the flow's synthesised netlist; prints failures = N
test:
	$(ROOT)/logic/ctrl_sim

# the RTL against the behavioural amalf_ana in Icarus, which exits 1 on a failed check
BEH := $(ROOT)/logic/tb_amalf_beh.sv $(ROOT)/logic/amalf_ana_beh.sv $(RTL)
beh: $(OUT)/tb_amalf_beh.vvp
	vvp -n $<

$(OUT)/tb_amalf_beh.vvp: $(BEH) $(ROOT)/logic/Makefile
	mkdir -p $(OUT)
	iverilog -g2012 -Wall -s tb_amalf_beh -o $@ $(BEH)

# ORFS place and route (ihp-sg13g2) and the kit's DRC; prints setup and hold slack, DRC violations.
# Works in build/logic/flow/
flow:
	$(ROOT)/logic/flow/run

# logic/flow/amalf_ctrl_layout.png from the last `make flow` (generated; logic/flow/layout_png.py)
flow-png:
	$(ROOT)/build/venv/bin/python $(ROOT)/logic/flow/layout_png.py \
	  $(OUT)/flow/orfs/reports/ihp-sg13g2/amalf_ctrl/base/final_all.webp.png $(ROOT)/logic/flow/amalf_ctrl_layout.png

# the .vvp loaded by d_cosim (simulation="ivlng" sim_args=["<path>/amalf_ctrl_cosim.vvp"])
cosim: $(OUT)/amalf_ctrl_cosim.vvp

$(OUT)/amalf_ctrl_cosim.vvp: $(ROOT)/logic/amalf_ctrl_cosim.v $(RTL) $(ROOT)/logic/Makefile
	mkdir -p $(OUT)
	iverilog -g2012 -s amalf_ctrl_cosim \
	  -Pamalf_ctrl_cosim.CYCLES_PER_BIT=$(CYCLES_PER_BIT) \
	  -Pamalf_ctrl_cosim.SETTLE_CYCLES=$(SETTLE_CYCLES) \
	  -o $@ $(ROOT)/logic/amalf_ctrl_cosim.v $(RTL)

# the same wrapper built by Verilator through ngspice's vlnggen script, for d_cosim with
# simulation="<path>/amalf_ctrl_cosim.so": unlike libvvp it starts afresh at every
# analysis, so a deck can run a second tran (e.g. the hold after code_load) in one parse
cosim_so: $(OUT)/amalf_ctrl_cosim.so

$(OUT)/amalf_ctrl_cosim.so: $(ROOT)/logic/amalf_ctrl_cosim.v $(RTL) $(ROOT)/logic/Makefile
	mkdir -p $(OUT)
	rm -rf $(OUT)/amalf_ctrl_cosim_obj_dir $@
	cd $(OUT) && ngspice vlnggen -- --top-module amalf_ctrl_cosim \
	  -GCYCLES_PER_BIT=$(CYCLES_PER_BIT) -GSETTLE_CYCLES=$(SETTLE_CYCLES) \
	  $(ROOT)/logic/amalf_ctrl_cosim.v $(RTL) > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(OUT)/vlnggen.log; exit 1; }

# a whole trim in ngspice through d_cosim; prints d1_code = N, d2_code = N.
# CORNER sets only the logic supply (the deck has no kit device): tt 1.2, ss_cold 1.08,
# ff_hot 1.32 V. One run folder a corner: build/logic/cosim_demo.CORNER/
CORNER ?= tt
VDDD_tt := 1.2
VDDD_ss_cold := 1.08
VDDD_ff_hot := 1.32
DEMO := $(OUT)/cosim_demo.$(CORNER)
cosim_demo: $(OUT)/amalf_ctrl_cosim.vvp
	@test -n "$(VDDD_$(CORNER))" || { echo "unknown CORNER $(CORNER)"; exit 2; }
	rm -rf $(DEMO)
	mkdir -p $(DEMO)
	cp $(OUT)/amalf_ctrl_cosim.vvp $(DEMO)/
	printf 'set num_threads=1\n' > $(DEMO)/.spiceinit
	sed 's/^\.param vddd = .*/.param vddd = $(VDDD_$(CORNER))/' $(ROOT)/logic/cosim_demo.sp > $(DEMO)/run.sp
	cd $(DEMO) && ngspice -b run.sp > run.log 2>&1; rc=$$?; \
	  sed -n '/^d1_code/,/^cal_without/p' run.log; exit $$rc

# lint with Verilator and a generic synthesis with Yosys (a check, not the flow)
lint:
	verilator --lint-only -Wall $(RTL)
	verilator --lint-only -Wall -Wno-DECLFILENAME $(ROOT)/logic/amalf_ctrl_cosim.v $(RTL) --top-module amalf_ctrl_cosim
	yosys -q -p "read_verilog -sv $(RTL); synth -top amalf_ctrl; check -assert"
