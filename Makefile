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

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; code=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; exit $$status

# Datasheet curves from the spec folders of signoff runs, searched in order
PLOT_RUNS ?= build/signoff/hawtrak/spec
plots: build/layout/hawtrak_sampler.gds build/layout/hawtrak_switches.gds
	$(PYTHON) doc/plots.py $(PLOT_RUNS)

clean:
	rm -rf build
