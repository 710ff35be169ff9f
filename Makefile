# AMALF: auto-zeroing DC-offset canceller for an ECG electrode input, IHP SG13G2.
#   make demo    the whole circuit at the typical corner: trim, zero +100 mV, hold 1 s (a PNG)
#   make check   every test, then signoff run signoff/amalf.toml, then the pending list
# Both install what they use: a virtual environment under build/venv (numpy, scipy, matplotlib,
# pytest, cocotb) and the controller's d_cosim model (Verilator, through ngspice's vlnggen).
PY      := build/venv/bin/python
VENV_OK := build/venv/.ok
COSIM   := build/logic/amalf_ctrl_cosim.so

.PHONY: venv cosim demo test check pending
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
	$(PY) -m pytest -q tests

check: test
	signoff run signoff/amalf.toml; rc=$$?; $(MAKE) --no-print-directory pending; exit $$rc

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending
