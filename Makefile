PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/daedal_quad.toml

.PHONY: setup test signoff sim plots full-loop long-settle logic plants dtc-linearity early-trim crossings clean

$(PY): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $(PY)

setup: $(PY)

test: $(PY)
	$(PY) -m pytest -q tests

signoff: $(PY)
	signoff run $(CONFIG)

sim: $(PY)
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

plots: $(PY)
	$(PY) -m benches.vco_plot
	$(PY) -m benches.plots
	$(PY) -m benches.noise_plot

full-loop: $(PY)
	$(PY) -m benches.full_loop

long-settle: $(PY)
	$(PY) -m benches.long_settle $(CORNERS)

logic: $(PY)
	DAEDAL_RUN_DIR=build/logic $(PY) -m benches logic

plants: $(PY)
	$(PY) -m tests.logic.make_plants

dtc-linearity: $(PY)
	DAEDAL_CORNER=$(or $(CORNER),tt) $(PY) -m benches.dtc

early-trim: $(PY)
	DAEDAL_CORNER=$(or $(CORNER),tt) $(PY) -m benches early_trim

crossings: $(PY)
	DAEDAL_RUN_DIR=build/crossings $(PY) -m benches.crossings pump vco dtc startup

clean:
	rm -rf build sim_build
