CONFIG := signoff/lunmd.toml
LIMITS := signoff/lunmd.limits.toml
CORNER ?= tt
TEMP ?=
SIM_BENCHES := dc_grid ac loop thd
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all setup sim mc test signoff crossings layout extracted rules core model cycle datasheet

all: test signoff

setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir numpy pytest
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir matplotlib
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir klayout
	@command -v patch >/dev/null || (apt-get update -q && apt-get install -y -q patch)
	@command -v tclsh >/dev/null || (apt-get update -q && apt-get install -y -q tcl)
	@command -v magic >/dev/null || (apt-get update -q && apt-get install -y -q magic)

sim: setup
	@corner=$$(tclsh scripts/corner.tcl $(LIMITS) $(CORNER) "$(TEMP)") || exit 1; \
	for bench in $(SIM_BENCHES); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done

mc: setup
	signoff sim $(CONFIG) offset --corner tt --samples 40

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup extracted
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

GDS := build/layout/ota.gds
EXTRACTED := build/extracted/ota_selft0.spice

# magic exits 0 after a script error, so the gds is removed first and must come back clean
$(GDS): layout/ota.tcl | setup
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl </dev/null >build/layout/ota.log 2>&1
	@if grep -q '^Error' build/layout/ota.log || ! test -s $@; then \
	  grep '^Error' build/layout/ota.log >&2; rm -f $@; \
	  echo "make layout: no clean $@, see build/layout/ota.log" >&2; exit 1; \
	fi

# always redraws, for a planted layout fault
layout:
	@rm -f $(GDS)
	@$(MAKE) --no-print-directory $(GDS)

# the extraction keeps only sizes, so the schematic's selft=0 is put back on the npn
$(EXTRACTED): $(GDS) scripts/selft.tcl circuits/ota.spice signoff/ota.toml
	signoff extract signoff/ota.toml ota
	tclsh scripts/selft.tcl build/extracted/ota.spice $@

extracted: $(EXTRACTED)

rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS) ota

core: rules extracted
	signoff run signoff/ota.toml

# outside CI, recorded in doc/crossings.md
crossings: setup extracted
	signoff run crossings/lunmd_crossings.toml

RUN_VALUES := build/signoff/lunmd/spec/values.csv build/signoff/ota/spec/values.csv

# make signoff also fails on an OPEN verdict, so the datasheet goes on once both runs have
# written their figures
$(RUN_VALUES) &:
	-$(MAKE) --no-print-directory signoff
	@for file in $(RUN_VALUES); do \
	  test -s $$file || { echo "make datasheet: no $$file after make signoff" >&2; exit 1; }; \
	done

datasheet: setup $(RUN_VALUES)
	$(PYTHON) doc/datasheet.py

model cycle:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1
