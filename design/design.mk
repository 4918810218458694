# Device tables and first-cut sizes

DESIGN_OUT := build/design
DESIGN_JOBS ?= 2
DESIGN_TABLES := $(DESIGN_OUT)/saturation.csv $(DESIGN_OUT)/triode.csv $(DESIGN_OUT)/passives.csv

.PHONY: tables sizes crossings

tables: $(DESIGN_TABLES)

$(DESIGN_TABLES) &: design/tables.py
	python3 design/tables.py --out $(DESIGN_OUT) --jobs $(DESIGN_JOBS)

# Always rerun, so a failed sizing check can never pass on a stale sizes.json.
sizes: $(DESIGN_TABLES)
	python3 design/size.py --tables $(DESIGN_OUT) --out $(DESIGN_OUT)/sizes.json

# Crossings of the specification's ranges, outside CI; rewrites doc/crossings.md.
# Three crossings at a time, because each stress post holds about 3 GB.
crossings:
	python3 design/crossings.py --out build/crossings --jobs 3
