PYTHON ?= .venv/bin/python
BASE_PYTHON ?= $(shell command -v python3.11 || command -v python3)
SIGNOFF ?= signoff
# the ring check needs the klayout module, which only this interpreter has
PYTHON_EXE ?= /opt/eda/bin/python3
# one job a core that this process may use, so that taskset narrows every runner
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
SOURCES := $(wildcard segprim/*.py segprim/*/*.py templates/*.j2)
# the netlists that the sign-off run extracts, the same files as signoff extract writes
SIGNED := build/signoff/segprim/netlists
# the matched-pair mismatch and the device voltage test, each given the folder of its netlists
PAIR_MISMATCH = $(PYTHON) -m segprim.studies.pairmismatch build/pairmismatch --jobs $(JOBS) --cells
STRESS = $(PYTHON) -m segprim.studies.stress build/stress --jobs $(JOBS) --extracted

.PHONY: all views sampler-build cases benches analysis commit-views commit-sizes edges centroid rings pair-mismatch random-primitives extracted stress crossings leakage turnoff characterise mc mc-study mc-agree form-study system signoff-modulator signed-studies integrator-extra test unit signoff pending clean

all: views cases benches analysis

.venv/bin/python: pyproject.toml
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install --no-cache-dir --quiet -e '.[test]'
	touch $@

build/views/bootswitch.spice build/views/cs_array.spice &: $(PYTHON) $(SOURCES)
	$(PYTHON) -m segprim.sampler.netlist build/views

views: build/views/bootswitch.spice

# what a fault of the sampler rebuilds in its copy: the sampler's netlists, its two cells and its bench
sampler-build: $(PYTHON) views
	$(PYTHON) -m segprim.cells tests/cases --only cs_array
	$(PYTHON) -m segprim.blocks.bootswitch tests/cases
	$(PYTHON) -m segprim.sampler.bench build/benches

cases: $(PYTHON) views
	$(PYTHON) -m segprim.cells tests/cases
	$(PYTHON) -m segprim.blocks.bootswitch tests/cases
	$(PYTHON) -m segprim.modulator.ota tests/cases --views build/views
	$(PYTHON) -m segprim.modulator.integrator tests/cases --views build/views

benches: $(PYTHON)
	$(PYTHON) -m segprim.sampler.bench build/benches
	$(PYTHON) -m segprim.modulator.otabench build/benches
	$(PYTHON) -m segprim.modulator.intbench build/benches
	$(PYTHON) -m segprim.modulator.noisebench build/benches

# sizes from the hand analysis; signoff compares them with segprim/sampler/sizing.py
build/analysis/sizing.py: $(PYTHON) $(SOURCES) signoff/segprim.toml signoff/segprim.limits.toml
	$(PYTHON) -m segprim.sampler.analysis build/analysis --jobs $(JOBS)

analysis: build/analysis/sizing.py

commit-sizes: analysis
	cp build/analysis/sizing.py segprim/sampler/sizing.py

# copies the built netlists over the committed views
commit-views: cases
	cp build/views/*.spice views/

unit: all
	$(PYTHON) -m pytest -q

# drain-source voltage of the discharge path at every corner and supply
edges: views
	$(PYTHON) -m segprim.studies.edges build/edges

# group centroids of every cap array and matched pair, from Magic's extraction of the built cells
centroid: cases
	$(PYTHON) -m segprim.checks.centroid build/centroid

# every ptap and ntap ring closed in Activ, Cont and Metal1 around its devices, from the built GDS
rings: cases
	$(PYTHON_EXE) -m segprim.checks.rings --config signoff/segprim.toml --gds build/gds --misses signoff/ring_misses
	$(PYTHON_EXE) -m segprim.checks.rings --config signoff/modulator.toml --gds build/gds

# gate-voltage mismatch of the extracted matched pairs against the Pelgrom figure
PAIRS := matched_pair_nmos_small matched_pair_nmos_large matched_pair_pmos_small matched_pair_pmos_large
pair-mismatch: all
	$(SIGNOFF) extract signoff/segprim.toml $(PAIRS)
	$(PAIR_MISMATCH) build/extracted

# random legal sizes of every primitive through DRC and LVS; a score, not part of make test
SEED ?= 1
COUNT ?= 4
random-primitives: $(PYTHON) benches
	$(PYTHON) -m segprim.checks.randomcells --seed $(SEED) --count $(COUNT)

# every sg13_lv device against the kit's voltage limits, on the schematic and the extracted netlists
stress: extracted
	$(STRESS) build/extracted

# netlists of the drawn cells with wire resistance, as signoff simulates them
extracted: all
	$(SIGNOFF) extract signoff/segprim.toml bootswitch cs_array

# the short bench at the crossings outside CI, on the extracted netlists
crossings: extracted
	$(PYTHON) -m segprim.studies.crossings build/crossings --cells build/extracted --jobs $(JOBS)

# instants at which the bottom and main switches open, at the six corners
turnoff: extracted
	$(PYTHON) -m segprim.studies.turnoff build/turnoff --cells build/extracted --jobs $(JOBS)
	$(PYTHON) -m segprim.studies.turnoff build/turnoff_aligned --cells build/extracted --jobs $(JOBS) --early 0
	$(PYTHON) -m segprim.studies.turnoff build/turnoff_crossings --cells build/extracted --jobs $(JOBS) --crossings

# channel charge of the plate devices over the float, at ff and 125 C
leakage: extracted
	$(PYTHON) -m segprim.studies.leakage build/leakage --cells build/extracted --rerun

# the long form of the sampler bench beside the short form at the six corners, with the datasheet's plots;
# outside CI
characterise: extracted
	$(PYTHON) -m segprim.studies.characterise build/characterise --cells build/extracted --plots doc/figures --jobs $(JOBS)

signoff: all
	$(SIGNOFF) run signoff/segprim.toml

# the modulator's configuration: the ota's cell, benches and rows; the locked rows whose blocks are not built stand
# on signoff/pending
signoff-modulator: all
	$(SIGNOFF) run signoff/modulator.toml

# levels, capacitors, block budgets and clock plan of the modulator from its behavioural model
system: $(PYTHON)
	mkdir -p build/modulator
	$(PYTHON) -m segprim.modulator.system --terms > build/modulator/system.txt
	cat build/modulator/system.txt

# 500 mismatch samples at 1.08 V on the extracted netlists, one ngspice process per seed; resumes where a run
# stopped. Not part of make test: make mc, make mc CORNER=ff_hot
CORNER ?= tt
SAMPLES ?= 500
mc: extracted
	$(PYTHON) -m segprim.studies.montecarlo run build/mc --corner $(CORNER) --samples $(SAMPLES) --jobs $(JOBS)

# every candidate of simulator settings on the 40 tt and 40 ff_hot seeds and the six corners of the sign-off
# run, against the fine settings on the same runs; an interrupted study resumes
mc-study: extracted
	$(PYTHON) -m segprim.studies.montecarlo study build/mc/study --seeds 1-40 --jobs $(JOBS)

# seed 1 of make mc at the sign-off bench's step against signoff's own sample of seed 1; after signoff
mc-agree:
	$(PYTHON) -m segprim.studies.montecarlo agree build/mc --corner tt --seed 1 --cells $(SIGNED)

# short forms of the sampler bench on the 166 runs of a sign-off run of the form before them (REFERENCE, its
# spec/sampler folder) and against the long form at the six corners; outside CI
FORMS ?= n23_three
REFERENCE ?= build/signoff/segprim/spec/sampler
LONG_AT ?=
CORNERS ?= tt,ff_hot,fs_hot,tt_hot
form-study: extracted
	$(PYTHON) -m segprim.studies.forms build/forms --forms $(FORMS) --reference $(REFERENCE) --corners $(CORNERS) \
		--long-at "$(LONG_AT)" --jobs $(JOBS)

# the integrator benches with the input held through the transfer and with an ideal far-plate reset, beside the
# bench, at tt and ss 125 C on the netlists of the modulator's sign-off run; outside CI
SIGNED_MODULATOR := build/signoff/modulator/netlists
integrator-extra:
	$(PYTHON) -m segprim.studies.intextra build/intextra/tt --cells $(SIGNED_MODULATOR) \
		--misses signoff/integrator_misses --jobs $(JOBS)
	$(PYTHON) -m segprim.studies.intextra build/intextra/ss_hot --cells $(SIGNED_MODULATOR) --corner ss_hot \
		--misses signoff/integrator_misses --jobs $(JOBS)

# the matched-pair mismatch and the device voltage test of make test, on the netlists of the sign-off run
signed-studies: signoff
	$(PAIR_MISMATCH) $(SIGNED)
	$(STRESS) $(SIGNED)

# the edge bench is left out: make stress holds the same discharge-path devices to 1.5 V drain-source at every
# time step, at the same corners and supplies and at input levels that include those of the edge bench
test: unit centroid rings signoff mc-agree signed-studies signoff-modulator

pending:
	@cat signoff/pending

clean:
	rm -rf build tests/cases/*
