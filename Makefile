CONFIG := signoff/lunmd.toml
LIMITS := signoff/lunmd.limits.toml
CORNER ?= tt
TEMP ?=
SIM_BENCHES := dc_grid ac loop thd
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all setup sim mc trim test signoff crossings layout extracted rules core model cycle datasheet budget

all: test signoff

setup:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir numpy pytest
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir matplotlib
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir klayout
	@command -v patch >/dev/null || (apt-get update -q && apt-get install -y -q patch)
	@command -v tclsh >/dev/null || (apt-get update -q && apt-get install -y -q tcl)
	@command -v magic >/dev/null || (apt-get update -q && apt-get install -y -q magic)

sim: setup extracted
	@corner=$$(tclsh scripts/corner.tcl $(LIMITS) $(CORNER) "$(TEMP)") || exit 1; \
	for bench in $(SIM_BENCHES); do signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done

mc: setup extracted
	signoff sim $(CONFIG) offset --corner tt --samples 40

# trim search over the 40 samples of the trimmed rows, then their mean, sigma and range
trim: setup extracted
	signoff sim $(CONFIG) trim --corner tt --samples 40 -j $$(nproc) --out build/trim
	$(PYTHON) benches/trim.py --summary build/trim/spec/trim --samples 40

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

# the model bench simulates the blocks, fits, compiles and compares, corner by corner
MODEL_CORNERS := tt ss ff ss_hot
MODEL_RUNS := build/signoff/lunmd.sim.model/spec/model

model: setup extracted
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner || exit 1; \
	  test -s $(MODEL_RUNS)/$$corner/lunmd_fit.model || { echo "make model: no fit at $$corner" >&2; exit 1; }; \
	done
	@echo "make model: fitted cards $(MODEL_RUNS)/{$$(echo $(MODEL_CORNERS) | tr ' ' ,)}/lunmd_fit.model"
	@echo "make model: grids $(MODEL_RUNS)/CORNER/grid_model/dc_grid.txt and grid_transistor/dc_grid.txt"

# mismatch budget by device group, outside CI, about half an hour on two cores
BUDGET_DIR ?= build/budget
BUDGET_JOBS ?= 2

budget: setup extracted
	$(PYTHON) scripts/budget.py run --root $(BUDGET_DIR) --jobs $(BUDGET_JOBS)

LINE ?= 85
FF ?= 10u
CYCLE_RUN = build/signoff/lunmd.sim.cycle/spec/cycle/$(CORNER)_iff_$(FF)_line_$(LINE)

cycle: setup extracted
	signoff sim $(CONFIG) cycle --corner $(CORNER) --at iff=$(FF) --at line=$(LINE)
	@run=$$(ls -d $(CYCLE_RUN)* 2>/dev/null | head -1); \
	test -s "$$run/cycle.txt" || { echo "make cycle: no cycle.txt under $(CYCLE_RUN)*" >&2; exit 1; }; \
	echo "make cycle: record $$run/cycle.txt (time, i_ac, i_out), model card $$run/lunmd_fit.model"

RUN_VALUES := build/signoff/lunmd/spec/values.csv build/signoff/ota/spec/values.csv

# a failed sign-off still leaves its figures, and the datasheet shows the verdict
$(RUN_VALUES) &:
	-$(MAKE) --no-print-directory signoff
	@for file in $(RUN_VALUES); do \
	  test -s $$file || { echo "make datasheet: no $$file after make signoff" >&2; exit 1; }; \
	done

datasheet: setup $(RUN_VALUES)
	$(PYTHON) doc/datasheet.py
