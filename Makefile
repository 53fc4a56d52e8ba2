# Aqunel: netlists, typical run, back-off sweep and the test command

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := stage1 stage2 agc bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist typ backoff corners check test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem wants a ~/.xschem folder, so it gets a HOME of its own
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem_home/.xschem
	HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist \
		--tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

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

signoff: netlist
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
