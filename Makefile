# Aqunel: netlists, typical run, back-off sweep and the test command

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := stage1 stage2 agc bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := stage1 stage2 agc
GDS := $(DRAWN:%=build/layout/%.gds)

.PHONY: all netlist gds layout typ backoff corners check test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem wants a ~/.xschem folder, so it gets a HOME of its own
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist \
		--tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the kit's npn13G2 PCell, one GDS per emitter count
build/layout/npn13G2_nx%.gds: layout/npn.py
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/npn.py $* build/layout

build/layout/stage1.gds: layout/stage1.tcl build/layout/npn13G2_nx10.gds
build/layout/stage2.gds: layout/stage2.tcl build/layout/npn13G2_nx7.gds
build/layout/agc.gds: layout/agc.tcl

# Magic writes rppd without its EXTBlock layer, which extblock.py adds
build/layout/%.gds: layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	$(PYTHON_EXE) layout/extblock.py $@

gds: $(GDS)

# extraction and the pictures of doc/, which are committed
layout: netlist gds
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	@for cell in $(DRAWN); do \
		klayout -zz -r layout/png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; done

typ: netlist
	$(PYTHON) -m aqunel.typ build/typ

# writes doc/backoff.png, which is committed
backoff: netlist
	@mkdir -p build/backoff
	$(PYTHON) -m aqunel.backoff build/backoff
	cp build/backoff/backoff.png doc/backoff.png

# the models configuration, the crossings and the power-up run, outside CI
corners: netlist
	$(PYTHON) -m aqunel.corners build/corners

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist gds
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
