CONFIG := signoff/lunmd.toml
LIMITS := signoff/lunmd.limits.toml
CORNER ?= tt
TEMP ?=
SIM_BENCHES := dc_grid ac loop thd
PYTHON ?= python3

.PHONY: all setup sim mc test signoff crossings core model cycle datasheet

all: test signoff

setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir numpy pytest
	@command -v patch >/dev/null || (apt-get update -q && apt-get install -y -q patch)

sim: setup
	@corner=$$(tclsh scripts/corner.tcl $(LIMITS) $(CORNER) "$(TEMP)") || exit 1; \
	for bench in $(SIM_BENCHES); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done

mc: setup
	signoff sim $(CONFIG) offset --corner tt --samples 40

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

# outside CI, recorded in doc/crossings.md
crossings: setup
	signoff run crossings/lunmd_crossings.toml

core model cycle datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1

.PHONY: rules

rules:
	$(PYTHON) layout/rules.py build/layout/ota.gds ota
