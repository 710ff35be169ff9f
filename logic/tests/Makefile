# cocotb tests of the AMALF trim controller on Icarus Verilog.
# From the project root: logic/ctrl_sim (one line, failures = N), or by hand
#   PATH=$PWD/build/venv/bin:$PATH make -C logic/tests
# VIEW=netlist NETLIST=FILE: the same tests on a gate-level netlist with the kit's cell models.
# Everything generated goes under build/logic/ (git-ignored).
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

SIM ?= icarus
TOPLEVEL_LANG = verilog
VIEW ?= rtl
ifeq ($(VIEW),netlist)
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
VERILOG_SOURCES = $(NETLIST) $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v
else
VERILOG_SOURCES = $(ROOT)/logic/amalf_ctrl.sv
endif
COCOTB_TOPLEVEL = amalf_ctrl
COCOTB_TEST_MODULES = test_amalf_ctrl
SIM_BUILD ?= $(ROOT)/build/logic/sim_build
COCOTB_RESULTS_FILE ?= $(ROOT)/build/logic/results.xml
WAVES ?= 0

export PYTHONPATH := $(ROOT)/logic/tests$(if $(PYTHONPATH),:$(PYTHONPATH))
export PYTHONPYCACHEPREFIX ?= $(ROOT)/build/logic/pycache
# fixed seed: the tests draw their own seeded numbers; this pins cocotb's
export COCOTB_RANDOM_SEED ?= 1

include $(shell cocotb-config --makefiles)/Makefile.sim
