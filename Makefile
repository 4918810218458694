# Hawtrak

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include design/design.mk
include layout/layout.mk
include flow/flow.mk
include model/model.mk

.PHONY: all function test unit signoff plots clean

all: sizes

# Main job: the function bench at typical, held levels printed
function:
	signoff sim signoff/hawtrak.toml function --corner tt
	@grep -h "^level" build/signoff/hawtrak.sim.function/spec/function/tt/run.log

# Unit tests of the measurement code and the sizing
unit: sizes
	$(PYTHON) -m pytest -q tests

# Every test, then a whole sign-off run of each configuration
test: unit signoff

# Run the configurations side by side, because the macro's long benches leave
# cores idle at their end, then print each log in turn. The macro takes every
# core and the others SIDE_JOBS, so that no run is slowed past its time-out.
MACRO_CONFIG := signoff/hawtrak.toml
SIDE_JOBS ?= 2
signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); rm -f build/signoff-$$name.log build/signoff-$$name.status; \
	  jobs="-j $(SIDE_JOBS)"; [ $$config = $(MACRO_CONFIG) ] && jobs=""; \
	  echo "signoff run $$config $$jobs started"; \
	  ( signoff run $$config $$jobs > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; wait; \
	status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  cat build/signoff-$$name.log; \
	  code=$$(cat build/signoff-$$name.status 2>/dev/null || echo none); \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ "$$code" = 0 ] || { echo "signoff run $$config exited with status $$code"; status=1; }; \
	done; exit $$status

# Datasheet curves from the spec folders of signoff runs, searched in order
PLOT_RUNS ?= build/signoff/hawtrak/spec
plots: build/layout/hawtrak_sampler.gds build/layout/hawtrak_switches.gds
	$(PYTHON) doc/plots.py $(PLOT_RUNS)

clean:
	rm -rf build
