CONFIG := signoff/betrim.toml
CORNER := tt
PYTHON := python3
SIM_FOLDER := build/signoff/betrim.sim
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
DUMMIES := rows

.PHONY: setup test unit layout extracted layout-plot signoff sweep plots crossings clean sequencer-vvp seq-chop readout-vvp \
	model model-fits model-transfer model-dies model-supply noise die off-current sweep-full results-table

setup:
	@for tool in ngspice signoff patch klayout iverilog vvp openvaf yosys; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "missing kit: PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2"; exit 1; }
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt

test: setup unit extracted sequencer-vvp readout-vvp model signoff

unit:
	$(PYTHON) -m pytest -q

# The drawn core. DUMMIES is ring, rows or none.
layout:
	PTAT_CORE_DUMMIES=$(DUMMIES) $(KLAYOUT) layout/ptat_core.py

# Extraction loses the instances' selft=0, and with self-heating on the unbiased dummies stall the
# operating point at fast_hot, so the simulated netlist gets it back. The shorted dummies carry no current
# and are left out of it, as LVS leaves them out.
extracted: layout
	signoff extract -D core_netlist= signoff/ptat_core.toml ptat_core
	$(PYTHON) layout/keep_selft.py build/extracted/ptat_core.spice build/extracted/ptat_core.selft0.spice

layout-plot: layout
	$(KLAYOUT) layout/plot_layout.py

# SEQUENCER
# The decks that include bench/sequencer.spice need build/rtl/sequencer.vvp. The seq bench builds its own.
build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

sequencer-vvp: build/rtl/sequencer.vvp

# signoff fills in the fragment's $$ROOT. By hand it is written in here.
seq-chop: build/rtl/sequencer.vvp
	@mkdir -p build/seq/chop
	sed 's#$$ROOT#$(CURDIR)#' bench/sequencer.spice > build/seq/chop/sequencer.spice
	cp bench/sequencer_chop.sp build/seq/chop/
	cd build/seq/chop && ngspice -b sequencer_chop.sp | grep chop_late

# READOUT
# The decks that include bench/readout.spice need build/rtl/readout.vvp. The readout bench builds its own.
build/rtl/readout.vvp: rtl/readout.sv rtl/sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

readout-vvp: build/rtl/readout.vvp

# Both configurations side by side, each with its own log, then both verdicts. signoff already runs
# every corner and seed side by side, so a command bench runs at most two ngspice processes of its own:
# more only crowd the cores and cost CPU time.
signoff: export BETRIM_JOBS = 2
signoff:
	@echo "signoff/pending:" && cat signoff/pending
	@mkdir -p build
	@{ signoff run signoff/ptat_core.toml > build/ptat_core.signoff.log 2>&1; echo $$? > build/ptat_core.signoff.rc; } & \
	signoff run signoff/betrim.toml > build/betrim.signoff.log 2>&1; echo $$? > build/betrim.signoff.rc; wait
	@cat build/ptat_core.signoff.log build/betrim.signoff.log
	@test "$$(cat build/ptat_core.signoff.rc)" = 0 && test "$$(cat build/betrim.signoff.rc)" = 0

# Main job: the whole circuit at typical over temperature, four states, trimmed at 37 C.
# signoff sim prints nothing of a bench until it ends, so the bench's progress is followed in its log,
# and signoff's own lines are held back until the last progress line is out.
SWEEP_RUN := $(SIM_FOLDER).sweep/spec/sweep/$(CORNER)
sweep: setup extracted sequencer-vvp
	@mkdir -p build && rm -f $(SWEEP_RUN)/command.log
	@signoff sim $(CONFIG) sweep --corner $(CORNER) > build/sweep.$(CORNER).log 2>&1 & sim=$$!; \
	tail -F -n +1 --pid=$$sim $(SWEEP_RUN)/command.log 2>/dev/null | grep --line-buffered -E '^(sweep|error):'; \
	wait $$sim; status=$$?; cat build/sweep.$(CORNER).log; exit $$status
	@cat $(SWEEP_RUN)/sweep_curves.txt

# One bench at one corner while designing: make bench-idd CORNER=slow_cold
bench-%: extracted sequencer-vvp
	signoff sim $(CONFIG) $* --corner $(CORNER)

# The datasheet's curves from the last signoff run of betrim (make test) and the die record (make die).
DIE := build/records/die/spec/die/tt_sample_1
plots:
	MPLBACKEND=Agg PYTHONPATH=. $(PYTHON) scripts/plots.py build/signoff/betrim/spec $(DIE)

# The datasheet's table of every row, from the last signoff run of betrim. Generated, and committed.
results-table:
	$(PYTHON) scripts/results_table.py $(CONFIG) build/signoff/betrim/spec/values.csv > doc/results_table.rst

# MODEL
MODEL_RUNS := build/model/runs
MISMATCH := build/signoff/betrim/spec/mismatch
DIES := 300

# The model's OSDI library. The benches compile their own copy in each run folder.
model:
	@mkdir -p build/model
	openvaf model/betrim.va -o build/model/betrim.osdi

# The model fitted at each corner by the model_fit bench, for the records below.
model-fits: setup extracted
	for corner in tt slow_cold fast_hot; do signoff sim $(CONFIG) model_fit --corner $$corner --out $(MODEL_RUNS)/$$corner || exit 1; done

# Records on the model alone, outside CI. MISMATCH is the folder of a mismatch run's seeds.
model-transfer: model-fits
	$(PYTHON) -m model.records transfer $(MODEL_RUNS)/tt $(MODEL_RUNS)/slow_cold $(MODEL_RUNS)/fast_hot > build/model_transfer.txt

model-dies: model-fits
	$(PYTHON) -m model.records dies $(MISMATCH) $(MODEL_RUNS)/tt --count $(DIES) --work build/model/dies > build/model_dies.txt

model-supply: model-fits
	$(PYTHON) -m model.records supply $(MODEL_RUNS)/tt $(MODEL_RUNS)/slow_cold $(MODEL_RUNS)/fast_hot --work build/model/supply > build/model_supply.txt

# The output noise estimate from .noise at tt, outside CI (records/).
noise: setup extracted
	signoff sim records/betrim.toml noise --corner tt --out build/records/noise

# Two seeded dies over temperature, for the datasheet's four-state curves (records/).
die: setup extracted sequencer-vvp
	BETRIM_JOBS=2 signoff sim records/betrim.toml die --corner tt --samples 2 --out build/records/die

# The 13-temperature sweep at three corners, outside CI (records/).
sweep-full: setup extracted sequencer-vvp
	for corner in tt slow_cold fast_hot; do \
		BETRIM_JOBS=2 signoff sim records/betrim.toml sweep_full --corner $$corner --out build/records/sweep_full/$$corner || exit 1; \
	done

# The off current from -20 to 85 C at three corners, and its plot for the datasheet (records/).
OFF_CURRENT := build/records/off_current
off-current: setup extracted
	for corner in tt slow_cold fast_hot; do \
		BETRIM_JOBS=2 signoff sim records/betrim.toml off_current --corner $$corner --out $(OFF_CURRENT)/$$corner || exit 1; \
	done
	MPLBACKEND=Agg PYTHONPATH=. $(PYTHON) scripts/plots.py --off-current $(OFF_CURRENT)

# Each block's shortest bench at the corner crossings, outside CI (crossings/).
crossings: setup extracted
	$(PYTHON) scripts/crossings.py 3

clean:
	rm -rf build
