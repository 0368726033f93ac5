# Timed model runs

MODEL_DIR := build/model
MODEL_PARAMS ?= tests/cases/model_params_budget.txt

.PHONY: model model-test model-dr3 model-stf model-sweep model-overload model-ideal model-pointer model-slips

# SNDR over six seeds at -6 dBFS, the worst printed last, for example
# make model MODEL_PARAMS=tests/cases/model_params_budget_lowpower.txt
model:
	tclsh scripts/run_model.tcl $(MODEL_PARAMS) $(MODEL_DIR)/run

model-test:
	python3 -m pytest -v tests/test_sndr.py

model-dr3:
	tclsh scripts/model_runs.tcl dr3 $(MODEL_DIR)/dr3

model-stf:
	tclsh scripts/model_runs.tcl stf $(MODEL_DIR)/stf

# The CSV and, where matplotlib is installed, the PNG go to build/model/sweep
model-sweep:
	tclsh scripts/model_runs.tcl sweep $(MODEL_DIR)/sweep

model-overload:
	tclsh scripts/model_runs.tcl overload $(MODEL_DIR)/overload

model-ideal:
	tclsh scripts/model_runs.tcl ideal $(MODEL_DIR)/ideal

model-pointer:
	tclsh scripts/model_runs.tcl pointer $(MODEL_DIR)/pointer

model-slips:
	tclsh scripts/model_runs.tcl slips $(MODEL_DIR)/slips
