# ==============================================================================
# Makefile                 KAZEL build, benches and checks
# ==============================================================================

PYTHON ?= python3
CORNER ?= typical

.PHONY: setup tables channel lane edges crossed test signoff pending check clean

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
# Benches
# ------------------------------------------------------------------------------

lane: setup
	signoff sim signoff/kazel.toml lane --corner $(CORNER) --out build/signoff/lane-$(CORNER)

# Longer runs outside CI, whose results are recorded in the datasheet

edges: setup
	$(PYTHON) benches/edge_table.py --corner $(CORNER)

crossed: setup
	$(PYTHON) benches/crossed.py

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: setup
	$(PYTHON) -m pytest -q -n 4 --dist loadfile tests

signoff:
	signoff run signoff/kazel.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# The pending list is printed whatever the verdict, and the verdict decides.
check: test
	signoff run signoff/kazel.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
