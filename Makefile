# AMALF: auto-zeroing DC-offset canceller for an ECG electrode input, IHP SG13G2.
#   make demo    the whole circuit at the typical corner: trim, zero +100 mV, hold 1 s (a PNG)
#   make check   every test, the drawn core, signoff run on the core and on AMALF, make demo, then the pending list
#   make datasheet  the datasheet's runs (build/datasheet/) and its curves (doc/*.png)
# Both install what they use: a virtual environment under build/venv (numpy, scipy, matplotlib,
# pytest, cocotb) and the controller's d_cosim model (Verilator, through ngspice's vlnggen).
PY      := build/venv/bin/python
VENV_OK := build/venv/.ok
COSIM   := build/logic/amalf_ctrl_cosim.so

.PHONY: venv cosim demo test check pending datasheet
venv: $(VENV_OK)
$(VENV_OK):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy scipy matplotlib pytest cocotb
	touch $@

cosim: $(COSIM)
$(COSIM): logic/amalf_ctrl.sv logic/amalf_ctrl_cosim.v logic/Makefile
	$(MAKE) -C logic cosim_so

demo: $(VENV_OK) $(COSIM)
	PATH=$(CURDIR)/build/venv/bin:$$PATH benches/demo

test: $(VENV_OK) $(COSIM)
	$(MAKE) -C logic beh
	$(PY) -m pytest -q tests

# The demo runs beside the sign-off (one core) and is judged at the end: its log is build/demo.log.
check: test layout
	$(MAKE) --no-print-directory demo > build/demo.log 2>&1 & demo=$$!; \
	signoff run signoff/amalf_core.toml; core=$$?; \
	signoff run signoff/amalf.toml; rc=$$?; \
	wait $$demo; drc=$$?; echo "== make demo (build/demo.log) =="; cat build/demo.log; \
	$(MAKE) --no-print-directory pending; \
	[ $$core -ne 0 ] && exit $$core; [ $$rc -ne 0 ] && exit $$rc; exit $$drc

# The datasheet's curves: signoff sim runs of the benches (hold and hold_dis at 70 C, loop, startup,
# leakage at four temperatures) and the block deck ea_trim, then benches/plots.py. About 15 minutes.
# A leakage point whose operating point does not solve is left out of its curve and named on it.
DS := build/datasheet
datasheet: $(VENV_OK) $(COSIM) layout
	signoff sim signoff/amalf.toml hold loop startup --corner tt,ss_cold,ff_hot -j 3 --out $(DS)/on
	signoff sim signoff/amalf.toml hold_dis --corner tt,ss_cold,ff_hot --at temp=70 -j 3 --out $(DS)/off
	signoff sim signoff/amalf.toml leakage --corner tt,ff_hot --at temp=0,27,50,70 -j 3 --out $(DS)/leak
	for c in tt ss_cold ff_hot; do benches/blocks/run benches/blocks/ea_trim.sp $$c > /dev/null || exit 1; done
	$(PY) benches/plots.py $(DS) doc

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending

# --- The drawn core (layout/): KLayout on the kit's PCells, one thread.
#   make layout        build/gds/amalf_core.gds (never committed), its LEF and the LVS source netlist
#   make lef           build/lef/amalf_core.lef, the core's abstract for place and route
#   make layout-drc    the kit's KLayout DRC deck on it (build/drc/)
#   make layout-rules  the project's own rules script (latch-up ties, wide-metal spacing) on it
#   make layout-centroid  the EAs' input pairs in common centroid, measured on the GDS
#   make layout-coupling  no coupling from the EA outputs to the held nodes, on signoff's extraction
#   make layout-png    doc/amalf_core_layout.png
KLAYOUT   := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t
CORE_GDS  := build/gds/amalf_core.gds
CORE_LEF  := build/lef/amalf_core.lef
CORE_SRC  := layout/amalf_core.py layout/place.py layout/geom.py layout/spice.py \
             cells/amalf_core.spice cells/amalf_sampler.spice cells/amalf_ea.spice cells/amalf_trimdac.spice
.PHONY: layout lef layout-drc layout-rules layout-centroid layout-coupling layout-png
layout: $(CORE_GDS) $(CORE_LEF) layout/amalf_core_lvs.spice
$(CORE_GDS): $(CORE_SRC)
	$(KLAYOUT) -r layout/amalf_core.py -rd out=$@
lef: $(CORE_LEF)
$(CORE_LEF): $(CORE_GDS) layout/lef.py
	$(KLAYOUT) -r layout/lef.py -rd gds=$(CORE_GDS) -rd out=$@
layout/amalf_core_lvs.spice: layout/lvs_netlist.py cells/amalf_core.spice cells/amalf_sampler.spice cells/amalf_ea.spice cells/amalf_trimdac.spice
	python3 layout/lvs_netlist.py $@
layout-drc: $(CORE_GDS)
	rm -rf build/drc && mkdir -p build/drc
	python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=$(CORE_GDS) \
	  --topcell=amalf_core --run_dir=build/drc --mp=1 --density_thr=1 --no_density > build/drc/run.log 2>&1; \
	  rc=$$?; tail -n 3 build/drc/run.log; grep -q 'No DRC violations' build/drc/run.log && exit $$rc || exit 1
# The core draws no TopMetal2, so TM2.bR is not asked for. The script refuses a rule whose layer
# the cell lacks rather than report zero violations on it.
CORE_RULES := LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f
layout-rules: $(CORE_GDS)
	$${PYTHON_EXE:?PYTHON_EXE: a python with the klayout module} layout/rules.py $(CORE_GDS) \
	  $(foreach rule,$(CORE_RULES),--rule $(rule))
layout-coupling: $(CORE_GDS) layout/amalf_core_lvs.spice
	signoff extract signoff/amalf_core.toml amalf_core
	python3 layout/coupling.py build/extracted/amalf_core.spice
layout-centroid: $(CORE_GDS)
	$${PYTHON_EXE:?PYTHON_EXE: a python with the klayout module} layout/centroid.py $(CORE_GDS)
layout-png: $(CORE_GDS)
	$(KLAYOUT) -r layout/plot.py -rd gds=$(CORE_GDS) -rd png=doc/amalf_core_layout.png
