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

# views in build order (lib, verilog, datasheets and block are added here)
VIEWS := gds lef extract

.PHONY: all venv $(VIEWS) update test clean
.DELETE_ON_ERROR:

all: venv $(VIEWS)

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
	signoff extract $(SIGNOFF)

update: lef
	@mkdir -p lef
	cp $(LEF) lef/

test: all
	$(PYTHON) -m pytest tests
	signoff run $(SIGNOFF); status=$$?; \
		echo; echo "signoff/pending:"; cat signoff/pending; \
		exit $$status

clean:
	rm -rf build
