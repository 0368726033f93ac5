# Timed model runs

MODEL_DIR := build/model
MODEL_PARAMS ?= tests/cases/model_params_budget.txt

.PHONY: model model-test model-dr3 model-twotone model-stf model-sweep model-overload model-ideal model-pointer model-slips

# SNDR over six seeds at -6 dBFS, the worst printed last, for example
# make model MODEL_PARAMS=tests/cases/model_params_budget_lowpower.txt
model:
	tclsh scripts/run_model.tcl $(MODEL_PARAMS) $(MODEL_DIR)/run

model-test:
	python3 -m pytest -v tests/test_sndr.py

model-dr3:
	tclsh scripts/model_runs.tcl dr3 $(MODEL_DIR)/dr3

# A -6 dBFS tone with a -12 dBFS adjacent tone at 1 MHz, 2 MHz and near half the clock rate
model-twotone:
	tclsh scripts/model_runs.tcl twotone $(MODEL_DIR)/twotone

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

# Datasheet plots from the parameters measured at tt in both speeds: spectra at -6 dBFS
# (seed 1) and SNDR against amplitude; the drawn first integrator comes from layout-png
TT_PARAMS := tests/cases/model_params_tt.txt
TT_PARAMS_LOWPOWER := tests/cases/model_params_tt_lowpower.txt

.PHONY: plots
plots: layout-png
	tclsh scripts/run_model.tcl -seeds 1 $(TT_PARAMS) $(MODEL_DIR)/plot_500k
	tclsh scripts/run_model.tcl -seeds 1 $(TT_PARAMS_LOWPOWER) $(MODEL_DIR)/plot_125k
	$(PYTHON) scripts/plot_spectrum.py $(MODEL_DIR)/plot_500k/seed1.txt doc/spectrum_500k.png \
	    --rate 16e6 --band 500e3 --title "16 MHz, -6 dBFS, tt (model)"
	$(PYTHON) scripts/plot_spectrum.py $(MODEL_DIR)/plot_125k/seed1.txt doc/spectrum_125k.png \
	    --rate 4e6 --band 125e3 --title "4 MHz, -6 dBFS, tt (model)"
	tclsh scripts/model_runs.tcl sweep $(MODEL_DIR)/sweep
	cp $(MODEL_DIR)/sweep/sweep.png doc/sndr_amplitude.png
