ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif

PYTHON3 ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff/insh.toml

# cells with a layout generator, in a fixed order
CELLS := $(sort $(patsubst cells/%/layout.py,%,$(wildcard cells/*/layout.py)))

PACKAGE := pyproject.toml $(shell find insh -name '*.py')
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
DEFINITIONS := $(CELLS:%=cells/%/definition.json)
# cells that store: the pulse generator has no state group, so the flow counts it as logic
REGISTER_CELLS := $(foreach cell,$(CELLS),$(if $(shell grep -l '"state"' cells/$(cell)/definition.json),$(cell)))

# characterisation corners, and the kit cells characterised beside the library for comparison
CORNERS := tt_025C_1v80 ss_100C_1v60
LIB := $(CORNERS:%=build/lib/insh__%.lib)
KIT_CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
KIT_LIB := $(CORNERS:%=build/kit/kit__%.lib)
VERILOG := $(foreach cell,$(CELLS),build/cells/$(cell)/$(cell).v)
DATASHEETS := $(CELLS:%=build/datasheets/%.md)

# views in build order
VIEWS := gds lef extract lib kit verilog datasheets block

.PHONY: all venv $(VIEWS) update test bench clean
.DELETE_ON_ERROR:

# the views run three at a time, so that the library's characterisation, the kit's and the block share
# the cores
all: venv
	$(MAKE) --no-print-directory -j 3 $(VIEWS)

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt pyproject.toml
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(PYTHON) -m pip install --quiet -e .
	touch $@

gds: $(GDS)

build/gds/%.gds: cells/%/layout.py $(PACKAGE) $(VENV)/installed
	@mkdir -p $(@D)
	$(PYTHON) cells/$*/layout.py $@

lef: $(LEF)

# magic's own chatter goes to the log, and the writer's error is printed
build/lef/%.lef: build/gds/%.gds cells/%/definition.json scripts/lef_write.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
		scripts/lef_write.tcl $* $< cells/$*/definition.json $@ \
		< /dev/null > build/lef/$*.log 2>&1 \
		|| { grep '^lef_write' build/lef/$*.log || tail -n 20 build/lef/$*.log; exit 1; }

extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(wildcard cells/*/*.spice) $(SIGNOFF)
	signoff extract $(SIGNOFF) $(CELLS)

lib: $(LIB)

# both corners share one pool of ngspice workers, one thread each; every search starts where the committed
# characterisation found its value, and what the searches find goes beside the Liberty files
$(LIB) &: $(EXTRACTED) $(LEF) $(DEFINITIONS) $(PACKAGE) $(VENV)/installed
	$(PYTHON) -m insh.char $(CORNERS:%=--corner %) --out 'build/lib/insh__{corner}.lib' \
		--lef 'build/lef/{cell}.lef' --folder build/char/insh --seeds seeds/insh.json \
		--seeds-out build/lib/seeds.json $(CELLS)

kit: $(KIT_LIB)

# one extraction at a time
$(KIT_EXTRACTED) &: signoff/kit.toml | $(EXTRACTED)
	signoff extract signoff/kit.toml $(KIT_CELLS)

$(KIT_LIB) &: $(KIT_EXTRACTED) $(KIT_CELLS:%=kit/%.json) $(PACKAGE) $(VENV)/installed
	$(PYTHON) -m insh.char $(CORNERS:%=--corner %) --out 'build/kit/kit__{corner}.lib' \
		--definition 'kit/{cell}.json' --lef '$(KIT_LEF)' --folder build/char/kit --seeds seeds/kit.json \
		--seeds-out build/kit/seeds.json $(KIT_CELLS)

verilog: $(VERILOG)

build/cells/%.v: $(LIB) scripts/verilog_model.py $(DEFINITIONS)
	@mkdir -p $(@D)
	$(PYTHON) scripts/verilog_model.py $(notdir $*) $@ $(LIB)

datasheets: $(DATASHEETS) build/doc/characterisation.md

build/datasheets/%.md: cells/%/definition.json $(LIB) $(KIT_LIB) build/lef/%.lef scripts/datasheet.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/datasheet.py $* $@

build/doc/characterisation.md: $(KIT_LIB) scripts/compare_kit.py doc/characterisation.in.md \
		doc/kit_comparison_notes.toml signoff/pending
	@mkdir -p $(@D)
	$(PYTHON) scripts/compare_kit.py $@

block: build/block/report.md

# the insh block and its dfxtp_1 copy, side by side, each stopping after synthesis if a row cell is missing
BLOCK_RUNS := $(foreach variant,insh copy,build/block/$(variant)/results/sky130hd/mac/$(variant)/6_final.odb)

$(BLOCK_RUNS) &: block/mac.v block/config.mk block/constraint.sdc block/pre_floorplan.tcl block/post_floorplan.tcl block/access.tcl block/flow.sh \
		scripts/block_cells.py \
		$(GDS) $(CELLS:%=lef/%.lef) $(CORNERS:%=lib/insh__%.lib) $(VENV)/installed
	PYTHON=$(PYTHON) block/flow.sh insh copy

build/block/pins_insh.json: $(GDS) $(CELLS:%=lef/%.lef) scripts/pin_access.py $(VENV)/installed
	@mkdir -p $(@D)
	$(PYTHON) scripts/pin_access.py --json $@ $(CELLS)

build/block/pins_kit.json: scripts/pin_access.py $(VENV)/installed
	@mkdir -p $(@D)
	$(PYTHON) scripts/pin_access.py --kit --json $@

build/block/report.md: $(BLOCK_RUNS) build/block/pins_insh.json build/block/pins_kit.json scripts/compare_block.py
	$(PYTHON) scripts/compare_block.py --insh build/block/insh --copy build/block/copy \
		--pins build/block/pins_insh.json --kit-pins build/block/pins_kit.json --cells $(CELLS) \
		--insh-registers $(REGISTER_CELLS) --copy-lef $(KIT_LEF) --out $@

# the block runs on the committed LEF and Liberty, so it runs again once they are copied
update: lef lib verilog datasheets
	@mkdir -p lef lib doc/datasheets
	for file in $(LEF); do cmp -s $$file lef/$$(basename $$file) || cp $$file lef/; done
	for file in $(LIB); do cmp -s $$file lib/$$(basename $$file) || cp $$file lib/; done
	@mkdir -p seeds
	cp build/lib/seeds.json seeds/insh.json
	cp build/kit/seeds.json seeds/kit.json
	for cell in $(CELLS); do cp build/cells/$$cell/$$cell.v cells/$$cell/$$cell.v; done
	cp $(DATASHEETS) doc/datasheets/
	cp build/doc/characterisation.md doc/characterisation.md
	$(MAKE) --no-print-directory block
	cp build/block/report.md block/report.md

# each cell characterised alone on 8 workers, with the time of its ngspice jobs by part of the method, into the
# budget page; a benchmark, never run by CI
bench: $(EXTRACTED) $(KIT_EXTRACTED) $(LEF) $(VENV)/installed
	$(PYTHON) scripts/bench_char.py --out build/doc/budget.md --template doc/budget.in.md --folder build/bench \
		--workers 8 --cells $(CELLS) --kit-cells $(KIT_CELLS)

test: all
	$(PYTHON) -m pytest tests
	signoff run $(SIGNOFF); status=$$?; \
		echo; echo "signoff/pending:"; cat signoff/pending; \
		exit $$status

clean:
	rm -rf build
