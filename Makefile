# AMALF: auto-zeroing DC-offset canceller for an ECG electrode input, IHP SG13G2.
PY      := build/venv/bin/python
VENV_OK := build/venv/.ok

$(VENV_OK):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy scipy matplotlib pytest cocotb
	touch $@

venv: $(VENV_OK)
.PHONY: venv
