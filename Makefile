# Matrim build and checks

CELLS := power bias erramp core ladder corestart
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= /usr/bin/python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout layout-png schematic-png main test pytest signoff pending ladder crossings records plots clean

all: main

netlists: $(NETLISTS)

# Netlist each leaf; xschem can exit 0 without writing, so check the file
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build $< > build/$*.xschem.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/$*.xschem.log; exit 1; }

layout: build/gds/erramp.gds

# Draw the amplifier; magic exits 0 after a script error, so remove the old GDS first and check the new one
build/gds/erramp.gds: layout/erramp.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/erramp.magic.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS for erramp"; tail -20 build/erramp.magic.log; exit 1; }

# Picture of the layout for the documents, outside CI; needs a Python with the klayout module
layout-png: build/gds/erramp.gds
	$(KLAYOUT_PYTHON) layout/erramp_png.py $< doc/erramp_layout.png

# Redraw the amplifier's schematic picture; needs ImageMagick's convert
schematic-png:
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) xschem/schematic_png.py erramp
	$(PYTHON) xschem/schematic_png.py corestart

# Regenerate the ladder schematic from its script
ladder:
	$(PYTHON) xschem/ladder_sch.py

main: netlists layout
	signoff sim signoff/matrim.toml main --corner tt | grep -E '^(main tt:|row )'

pytest: netlists layout
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Crossings of the specification's ranges, outside CI; writes doc/crossings.md
crossings: netlists layout
	$(PYTHON) crossings/run.py

# Model yield and tempco over mismatch, transistor samples beside them, and the noise spectrum,
# outside CI; writes doc/records.md
records: netlists layout
	$(PYTHON) records/run.py

# Datasheet curves from the last signoff run on signoff/matrim.toml and from make records
plots:
	$(PYTHON) doc/plots.py

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
