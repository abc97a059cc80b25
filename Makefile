CONFIG := signoff/betrim.toml
CORNER := tt
PYTHON := python3
SIM_FOLDER := build/signoff/betrim.sim

.PHONY: setup test unit signoff sweep plots clean

setup:
	@for tool in ngspice signoff patch; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

test: setup unit signoff

unit:
	$(PYTHON) -m pytest -q

signoff:
	@echo "signoff/pending:" && cat signoff/pending
	signoff run $(CONFIG)

# Main job: the whole circuit at typical over temperature, four states, trimmed at 37 C.
sweep: setup
	signoff sim $(CONFIG) sweep --corner $(CORNER)
	@cat $(SIM_FOLDER).sweep/spec/sweep/$(CORNER)/sweep_curves.txt

# One bench at one corner while designing: make bench-idd CORNER=slow_cold
bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

plots: setup
	signoff sim $(CONFIG) sweep startup --corner tt
	MPLBACKEND=Agg PYTHONPATH=. $(PYTHON) scripts/plots.py $(SIM_FOLDER).sweep+startup/spec

clean:
	rm -rf build
