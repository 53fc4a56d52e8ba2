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
DRAWN := stage1 stage2 agc bias
GDS := $(DRAWN:%=build/layout/%.gds)
PYTHON_STAMP := build/python.stamp
JOBS ?= 4
MAIN_CORNERS := tt,slow_hot,slow_cold,fast_cold

# BAND=17 takes typ, backoff and datasheet to the 17 GHz top level
BAND ?= 24
ifeq ($(BAND),24)
BAND_CONFIG := signoff/aqunel.toml
BAND_NAME := aqunel
BAND_SUFFIX :=
BACKOFF_LENGTHS := 600u,700u,800u,900u,1000u,1100u,1200u,1300u,1400u,1500u,1600u,1700u,1800u,1900u,2000u
else ifeq ($(BAND),17)
BAND_CONFIG := signoff/aqunel17.toml
BAND_NAME := aqunel17
BAND_SUFFIX := 17
BACKOFF_LENGTHS := 1100u,1250u,1400u,1550u,1700u,1750u,1850u,2000u,2150u,2300u,2450u,2600u
else
$(error BAND is 24 or 17, not $(BAND))
endif
READ := SIGNOFF_BAND=$(BAND) $(PYTHON)

.PHONY: all netlist gds linespace layout typ backoff corners model mismatch strong datasheet check test signoff clean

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

build/layout/stage1.gds: layout/stage1.tcl build/layout/npn13G2_nx10.gds build/layout/npn13G2_nx2.gds \
	build/layout/npn13G2_nx1.gds
build/layout/stage2.gds: layout/stage2.tcl build/layout/npn13G2_nx7.gds
build/layout/agc.gds: layout/agc.tcl
build/layout/bias.gds: layout/bias.tcl build/layout/npn13G2_nx1.gds

# Magic writes rppd without its EXTBlock layer, which extblock.py adds
build/layout/%.gds: layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	$(PYTHON_EXE) layout/extblock.py $@

gds: $(GDS)

# the kit's wide-line space rules (M1.e, M1.f, Mn.e, Mn.f) on the drawn cells; the kit's deck that signoff
# runs marks no M1.e or Mn.e space where both lines are wide. Exit 1 on any marker
linespace: gds $(PYTHON_STAMP)
	$(PYTHON) -m aqunel.linespace $(GDS)

# extraction and the pictures of doc/, which are committed; the floor plan is a picture only
layout: netlist gds
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	@for cell in $(DRAWN); do \
		klayout -zz -r layout/png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; done
	klayout -zz -r layout/floorplan.py -rd folder=build/layout -rd png=doc/core_floorplan.png

# the package, its test and plot extras and their PyPI dependencies
$(PYTHON_STAMP): pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -e '.[test,plot]'
	@touch $@

# the drawn core extracted, as signoff/aqunel.toml reads it; a missed row (pending ones too) makes
# signoff sim exit 1, so aqunel.typ decides, and fails on a simulation that did not run through
typ: netlist gds $(PYTHON_STAMP)
	-signoff sim $(BAND_CONFIG) lna_sp lna_noise --corner tt -j $(JOBS) --out build/typ/signoff$(BAND_SUFFIX)
	$(READ) -m aqunel.typ build/typ/signoff$(BAND_SUFFIX) build/typ/$(BAND_NAME)_tt.s4p

# writes doc/backoff.png (doc/backoff17.png), which is committed
backoff: netlist gds $(PYTHON_STAMP)
	rm -rf build/backoff$(BAND_SUFFIX)
	signoff sim corners/sweeps$(BAND_SUFFIX).toml backoff --corner $(MAIN_CORNERS) --at len1=$(BACKOFF_LENGTHS) \
		--at q1=7 -j $(JOBS) --out build/backoff$(BAND_SUFFIX)/q7
	signoff sim corners/sweeps$(BAND_SUFFIX).toml backoff --corner tt --at len1=$(BACKOFF_LENGTHS) --at q1=1e9 \
		-j $(JOBS) --out build/backoff$(BAND_SUFFIX)/lossless
	$(READ) -m aqunel.backoff sweep build/backoff$(BAND_SUFFIX) --lengths $(BACKOFF_LENGTHS)
	cp build/backoff$(BAND_SUFFIX)/backoff.png doc/backoff$(BAND_SUFFIX).png

# every row at the sign-off corners and the crossings, the supply lead and the power-up run, outside CI;
# the verdict and build/corners/spec/table.md are the table
corners: netlist gds $(PYTHON_STAMP)
	signoff run corners/crossings.toml -j $(JOBS) --out build/corners

# the Friis model at every corner, with two-tone points of the transistors, outside CI
model: netlist gds $(PYTHON_STAMP)
	rm -rf build/model
	signoff sim signoff/aqunel.toml model --corner $(MAIN_CORNERS) -j $(JOBS) --out build/model/sim
	signoff sim corners/model.toml two_tone --corner $(MAIN_CORNERS) -j $(JOBS) --out build/model/two_tone
	$(PYTHON) -m aqunel.model_report build/model

# the rejection under mismatch over 100 samples at tt (extracted, and on the schematic, where the five Q1
# instances of each half keep their own draws), NF and gain at slow_hot on 30 of the same seeds,
# outside CI; missed rows make signoff sim exit 1, so aqunel.mismatch decides
mismatch: netlist gds $(PYTHON_STAMP)
	rm -rf build/mismatch
	-signoff sim corners/mismatch.toml lna_mismatch --corner tt --samples 100 -j $(JOBS) --out build/mismatch/tt
	-signoff sim corners/mismatch.toml lna_mismatch --corner tt --samples 100 --schematic -j $(JOBS) \
		--out build/mismatch/tt_schematic
	-signoff sim corners/mismatch.toml lna_mismatch lna_noise --corner slow_hot --samples 30 -j $(JOBS) \
		--out build/mismatch/slow_hot
	$(PYTHON) -m aqunel.mismatch build/mismatch --samples 100 --hot-samples 30

# the strong-input run and the absolute maximum input at fast_cold and slow_cold, outside CI
strong: netlist gds $(PYTHON_STAMP)
	rm -rf build/strong/run
	signoff sim corners/strong.toml lna_strong --corner fast_cold,slow_cold -j $(JOBS) --out build/strong/run

# the datasheet's plots in doc/, which are committed; outside CI. A missed row makes signoff sim exit 1,
# so aqunel.datasheet decides, and refuses a run whose ngspice log holds an error line
# The 17 GHz section has no model or strong-input run of its own, and its plots go to doc/band17/.
ifeq ($(BAND),24)
datasheet: model strong $(PYTHON_STAMP)
	rm -rf build/datasheet/sim
	-signoff sim corners/datasheet.toml lna_sp lna_noise_band --corner $(MAIN_CORNERS) -j $(JOBS) \
		--out build/datasheet/sim
	$(READ) -m aqunel.datasheet build/datasheet/sim --out doc/
	$(READ) -m aqunel.model_report build/model --png doc/model_im3.png
else
datasheet: netlist gds $(PYTHON_STAMP)
	rm -rf build/datasheet/sim17
	-signoff sim corners/datasheet17.toml lna_sp lna_noise_band --corner $(MAIN_CORNERS) -j $(JOBS) \
		--out build/datasheet/sim17
	$(READ) -m aqunel.datasheet build/datasheet/sim17 --out doc/band17/
endif

test: $(PYTHON_STAMP)
	$(PYTHON) -m pytest -q tests

signoff: netlist gds
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: $(PYTHON_STAMP) test linespace signoff

clean:
	rm -rf build
