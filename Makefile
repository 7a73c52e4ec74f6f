# ==============================================================================
# Makefile                 KAZEL build, benches and checks
# ==============================================================================

PYTHON ?= python3
CORNER ?= typical

# Test workers follow the machine, at most four beside the benches
CORES        := $(shell nproc)
TEST_WORKERS ?= $(shell n=$(CORES); [ $$n -gt 4 ] && n=4; echo $$n)

# In a whole check every ngspice run, of every bench and test, first takes
# one of the machine's cores (kazel/cores.py), so the runs at once never
# outnumber the cores.
SHARED_CORES := $(CURDIR)/build/cores:$(CORES)

# On four cores or more the tests and the drawn cells' sign-off go beside
# the transmitter's. The transmitter's sign-off then runs one bench or fault
# a slot, its slots may outnumber the cores, and each bench may start up to
# five workers, which fill the cores that others leave free. Its fault stage
# shares the slots among its three faults, so with a multiple of three (nine
# on eight cores) the model fault runs its three corners at once. The drawn
# cells take a quarter of the cores and at least two, because their DRC,
# LVS and extraction wait for a core of theirs while their bench holds one.
#
# On fewer cores a run that waits for a core would spend its bench's
# time-out, which holds only the bench's own simulation. The tests, the
# transmitter's sign-off and the drawn cells' sign-off then run one after
# another, each with every core, with one slot a core and one worker a slot.
SMALL := $(shell [ $(CORES) -lt 4 ] && echo yes)

ifeq ($(SMALL),yes)
SLOTS              := $(CORES)
MODEL_WORKERS      := 1
DRAWN_CORES        := $(CORES)
SERIALIZER_WORKERS := 1
else
SLOTS              := $(shell echo $$(( ($(CORES) + 2) / 3 * 3 )))
MODEL_WORKERS      := $(shell n=$(CORES); [ $$n -gt 5 ] && n=5; echo $$n)
DRAWN_CORES        := $(shell n=$$(( $(CORES) / 4 )); [ $$n -lt 2 ] && n=2; echo $$n)
SERIALIZER_WORKERS := 4
endif

.PHONY: setup tables channel layout extracted picture ami ibis flow lane lane-taps edges crossed test signoff pending check clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ------------------------------------------------------------------------------
# Generated sources
# ------------------------------------------------------------------------------

tables: setup
	$(PYTHON) sizing/tables.py

channel: setup
	$(PYTHON) channel/rlgc.py

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: setup
	$(PYTHON) layout/serializer.py
	$(PYTHON) layout/segment.py

# extracted serializer, which the datapath bench simulates
extracted: layout
	signoff extract signoff/serializer.toml serializer

picture: layout
	klayout -zz -r layout/picture.py
	klayout -zz -rd cell=segment -r layout/picture.py

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

ami: build/views/ami/kazel_tx.so

# kazel/ami.py compiles its test copies with the same flags. libstdc++ stays
# shared, because its static archive needs the build machine's newest glibc.
# A library that needs newer symbols than the oldest hosts carry is removed.
build/views/ami/kazel_tx.so: views/ami/kazel_tx.cpp views/ami/symbols.py
	mkdir -p $(@D)
	g++ -std=c++17 -O2 -fPIC -shared -Wall -Wextra -o $@ $<
	$(PYTHON) views/ami/symbols.py $@ || { rm -f $@; exit 1; }

# The model bench of a whole sign-off run leaves one IBIS column a corner,
# and the lane bench of the same run the crossing offset behind Tx_DCD. The
# kit holds kazel.ibs with kazel_tx.ami and kazel_tx.so beside it, and the
# datasheet's view tables are read back from it.
MODEL_RUNS = build/signoff/kazel/spec/model
LANE_RUNS  = build/signoff/kazel/spec/lane

ibis: setup ami
	$(PYTHON) views/ibis.py --out build/views/kazel.ibs \
	    --library build/views/ami/kazel_tx.so --parameters views/ami/kazel_tx.ami \
	    --lane $(LANE_RUNS)/typical $(LANE_RUNS)/slow $(LANE_RUNS)/fast \
	    $(MODEL_RUNS)/typical $(MODEL_RUNS)/slow $(MODEL_RUNS)/fast
	$(PYTHON) views/tables.py --kit build/views/kazel.ibs --out doc/views_tables.rst

# ------------------------------------------------------------------------------
# Logic flow
# ------------------------------------------------------------------------------

flow:
	flow/flow.sh

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

lane: layout ami
	signoff sim signoff/kazel.toml lane --corner $(CORNER) --out build/signoff/lane-$(CORNER)

edges: setup
	signoff sim signoff/kazel.toml edges --corner $(CORNER) --out build/signoff/edges-$(CORNER)

# Longer runs outside CI, whose results are recorded in the datasheet

crossed: extracted
	$(PYTHON) benches/crossed.py

# lane of `make lane` rerun at other taps, for the datasheet's comparison of taps
TAPS ?= 1

lane-taps: lane
	$(PYTHON) benches/lane_taps.py build/signoff/lane-$(CORNER)/spec/lane/$(CORNER) --taps $(TAPS) \
	    --workers $(CORES) --out build/lane_taps

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: setup extracted
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadfile tests

signoff: layout ami
	signoff run signoff/serializer.toml
	signoff run signoff/segment.toml
	signoff run signoff/kazel.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# On four cores or more the tests and the drawn cells' sign-off are short and
# go beside the lane, which is the longest path; the lane's runs look for a
# free core most often, and the tests run at a lower priority. On fewer
# cores each waits for the step before it (SMALL above).
# The IBIS file is written from the model runs afterwards. The test log and
# the pending list are printed whatever the verdicts, and every step decides.
# No row takes the figures of the supply and decap benches, so the sign-off
# leaves them out. The decap bench runs here at every corner once it has
# finished. The lane bench prints the supply bench's figures from its own
# supply-step run, so the supply bench is left to `signoff sim`.
SHORT_BENCHES := decap
LOCKED        := typical slow fast
BESIDE        := $(if $(SMALL),;,&)

check: setup extracted ami
	mkdir -p build
	rm -rf build/cores; export KAZEL_CORES=$(SHARED_CORES); \
	echo "whole check on $(CORES) cores: $(SLOTS) transmitter slots, $(MODEL_WORKERS) model workers," \
	    "drawn cells on $(DRAWN_CORES)$(if $(SMALL), after the transmitter, beside it)"; \
	nice -n 10 $(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadfile tests > build/test.log 2>&1 $(BESIDE) \
	tests_status=$$?; tests=$$!; \
	drawn() { KAZEL_SERIALIZER_WORKERS=$(SERIALIZER_WORKERS) signoff run -j $(DRAWN_CORES) signoff/serializer.toml \
	    && signoff run -j $(DRAWN_CORES) signoff/segment.toml; } > build/serializer-signoff.log 2>&1; \
	$(if $(SMALL),,drawn & drawn=$$!;) \
	KAZEL_MODEL_WORKERS=$(MODEL_WORKERS) signoff run -j $(SLOTS) signoff/kazel.toml; status=$$?; \
	$(if $(SMALL),drawn; drawn_status=$$?,wait $$drawn; drawn_status=$$?; wait $$tests; tests_status=$$?); \
	short_status=0; short=""; \
	for bench in $(SHORT_BENCHES); do for corner in $(LOCKED); do \
	    signoff sim signoff/kazel.toml $$bench --corner $$corner --out build/signoff/$$bench-$$corner \
	        > build/$$bench-$$corner.log 2>&1 $(BESIDE) short_status=$$(( short_status | $$? )); short="$$short $$!"; \
	done; done; \
	$(if $(SMALL),,for job in $$short; do wait $$job || short_status=1; done;) \
	echo; for bench in $(SHORT_BENCHES); do for corner in $(LOCKED); do \
	    grep "^$$bench $$corner:\|Error\|error" build/$$bench-$$corner.log || { echo "$$bench $$corner: no figures"; short_status=1; }; \
	done; done; \
	echo; cat build/serializer-signoff.log; \
	echo; echo "tests:"; cat build/test.log; \
	$(MAKE) --no-print-directory ibis; views_status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$tests_status -eq 0 && test $$status -eq 0 && test $$drawn_status -eq 0 && test $$views_status -eq 0 \
	    && test $$short_status -eq 0

clean:
	rm -rf build
