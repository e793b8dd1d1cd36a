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

# one corner on nominal devices, the benches side by side. The grid's 40 mismatch samples took
# most of the time of a run and are left to make trim, and the offset's to make mc
SIM_JOBS ?= $(shell nproc)

sim: setup extracted
	@corner=$$(tclsh scripts/corner.tcl $(LIMITS) $(CORNER) "$(TEMP)") || exit 1; \
	signoff sim $(CONFIG) $(SIM_BENCHES) --corner $$corner --samples 0 -j $(SIM_JOBS) || exit 1
	@echo "make sim: nominal devices only, mismatch figures from make mc (offset) and make trim (grid, untrimmed and trimmed)"

mc: setup extracted
	signoff sim $(CONFIG) offset --corner tt --samples 40

# trim search over the samples of the trimmed rows at one corner (a corner name, tt by default)
# into build/trim/RUN, RUN being the corner with _seedN after it for another draw (SEED=N),
# then their summary, which is also kept as the record doc/trim/RUN.txt for the datasheet
SAMPLES ?= 40
SEED ?=

trim: setup extracted
	@run=$(CORNER)$(if $(SEED),_seed$(SEED)); \
	line="signoff sim $(CONFIG) trim --corner $(CORNER) --samples $(SAMPLES)$(if $(SEED), --seed $(SEED)) -j $$(nproc) --out build/trim/$$run"; \
	echo "$$line"; $$line || exit 1; \
	$(PYTHON) benches/trim.py --summary build/trim/$$run/spec/trim --samples $(SAMPLES) \
	  --run "$$line" --record doc/trim/$$run.txt

test: setup
	$(PYTHON) -m pytest -q tests

# the cells' configurations are short and run four at a time, each into its own log, ahead of
# lunmd, whose own runs fill the machine
signoff: setup extracted
	@mkdir -p build/signoff; status=0; \
	printf '%s\n' $(CELLS) | xargs -P 4 -I CELL sh -c \
	  'signoff run -j 2 signoff/CELL.toml >build/signoff/CELL.out 2>&1' || status=1; \
	for cell in $(CELLS); do cat build/signoff/$$cell.out; done; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

# every leaf cell is drawn by its own script and signed off by its own configuration
# longest sign-off runs first, because make signoff runs the cells four at a time
CELLS := gain_dac offset_dac trim_bias input_mirror line_input ota bias output_mirror follower clamp trim_resistors
GDS := $(CELLS:%=build/layout/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%_merged.spice)

# the plain extraction is kept beside the merged netlist
.SECONDARY: $(CELLS:%=build/extracted/%.spice)

# magic exits 0 after a script error, so the gds is removed first and must come back clean
build/layout/%.gds: layout/%.tcl layout/procs.tcl | setup
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	@if grep -q '^Error' build/layout/$*.log || ! test -s $@; then \
	  grep '^Error' build/layout/$*.log >&2; rm -f $@; \
	  echo "make layout: no clean $@, see build/layout/$*.log" >&2; exit 1; \
	fi

build/layout/offset_dac.gds build/layout/gain_dac.gds: layout/dac.tcl

# always redraws, for a planted layout fault
layout:
	@rm -f $(GDS)
	@$(MAKE) --no-print-directory $(GDS)

# the cell's configuration names the merged netlist, which does not exist yet
build/extracted/%.spice: build/layout/%.gds circuits/%.spice signoff/%.toml
	signoff extract -D netlist= signoff/$*.toml $*

# the whole circuit simulates each extracted cell with its fingers merged back into the
# schematic's devices, ten times faster than finger by finger, and with the schematic's
# selft=0 put back on the npn, which the extraction drops
build/extracted/%_merged.spice: build/extracted/%.spice scripts/extracted.py scripts/budget.py
	$(PYTHON) scripts/extracted.py $< $@

extracted: $(EXTRACTED)

rules: $(GDS)
	@status=0; for cell in $(CELLS); do \
	  $(PYTHON) layout/rules.py build/layout/$$cell.gds $$cell || status=1; \
	done; exit $$status

core: rules extracted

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

RUN_VALUES := build/signoff/lunmd/spec/values.csv $(CELLS:%=build/signoff/%/spec/values.csv)

# a failed sign-off still leaves its figures, and the datasheet shows the verdict
$(RUN_VALUES) &:
	-$(MAKE) --no-print-directory signoff
	@for file in $(RUN_VALUES); do \
	  test -s $$file || { echo "make datasheet: no $$file after make signoff" >&2; exit 1; }; \
	done

datasheet: setup $(RUN_VALUES)
	$(PYTHON) doc/datasheet.py
