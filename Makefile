export PDK := ihp-sg13g2
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS := pair_pmos_follower pair_nmos_sink pair_nmos_follower mirror_cascode cap_bat res_large res_bias bias
CONFIGS := signoff/primitives.toml signoff/bias.toml signoff/buffer.toml
GENERATORS := $(wildcard primitives/*.tcl)

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlists/%.spice) build/netlists/buffer.spice
LEFS := $(CELLS:%=lef/%.lef)

.SECONDEXPANSION:

.PHONY: all drawn gds netlists lef signoff test analysis attempts check-rings check-centroid klvs check-lu-b check-wide-metal check-rules checks datasheet test-cace mc crossings clean

all: gds netlists build/buffer/wells_schematic.sp drawn

gds: $(GDS)

netlists: $(NETLISTS)

lef: $(LEFS)

# Magic draws the cell; add_resistor_layers.py then adds nSD over rhigh, which
# Magic can't draw (a cell with no resistor is left as it is).
build/gds/%.gds: cells/%/layout.tcl $(GENERATORS) primitives/add_resistor_layers.py
	@mkdir -p build
	CELL=$* $(MAGIC) primitives/make_cell.tcl > build/$*.magic.log 2>&1 || (tail -20 build/$*.magic.log; exit 1)
	$(PYTHON_EXE) primitives/add_resistor_layers.py $@ || (rm -f $@; exit 1)
	@test -s $@

# The resistor cells and bias take their squares from the sizing
build/gds/res_large.gds build/gds/res_bias.gds build/gds/bias.gds: analysis/sizing.tcl

build/lef/%.lef: build/gds/%.gds
	@test -s $@

# The committed LEF is renewed only on request; signoff compares it with build/lef.
lef/%.lef: build/lef/%.lef
	@mkdir -p lef
	cp $< $@

build/netlists/%.spice: cells/netlist.sh $$(wildcard cells/$$*/$$*.sch)
	cells/netlist.sh $*

# Netlist for the kit's KLayout LVS deck (lvs_netlist form)
build/netlists/%.cdl: cells/klvs_netlist.sh $$(wildcard cells/$$*/$$*.sch)
	cells/klvs_netlist.sh $*

# The buffer's schematic holds the primitives' symbols and schematics
build/netlists/buffer.spice: $(foreach cell,pair_nmos_sink pair_nmos_follower cap_bat res_large,cells/$(cell)/$(cell).sch cells/$(cell)/$(cell).sym) cells/buffer/buffer.sym

# Well junctions for the buffer's testbenches: the followers on the hand analysis's outlines, C_BAT as drawn
build/buffer/wells_schematic.sp: benches/buffer/wells.tcl benches/buffer/drawn_well.py analysis/sizing.tcl analysis/junctions.tcl build/gds/cap_bat.gds
	@mkdir -p $(@D)
	tclsh benches/buffer/wells.tcl $@ build/gds/cap_bat.gds

# The buffer's schematic over its drawn sub-cells and the bias block, both
# extracted by signoff, for the ac_drawn bench, with the starting guesses on
# the nets they keep
DRAWN_PARTS := pair_nmos_sink pair_nmos_follower cap_bat res_large

drawn: build/buffer/buffer_drawn.sp build/buffer/bias_drawn.sp build/buffer/nodeset_drawn.sp

$(DRAWN_PARTS:%=build/extracted/%.spice) &: $(DRAWN_PARTS:%=build/gds/%.gds) $(DRAWN_PARTS:%=build/netlists/%.spice) signoff/primitives.toml
	signoff extract signoff/primitives.toml $(DRAWN_PARTS)

build/extracted/bias.spice: build/gds/bias.gds build/netlists/bias.spice signoff/bias.toml
	signoff extract signoff/bias.toml bias

build/buffer/buffer_drawn.sp: benches/buffer/drawn_parts.tcl build/netlists/buffer.spice $(DRAWN_PARTS:%=build/extracted/%.spice)
	@mkdir -p $(@D)
	tclsh benches/buffer/drawn_parts.tcl netlist $@ build/netlists/buffer.spice buffer build/extracted

build/buffer/bias_drawn.sp: benches/buffer/drawn_parts.tcl build/netlists/bias.spice build/extracted/bias.spice
	@mkdir -p $(@D)
	tclsh benches/buffer/drawn_parts.tcl whole $@ build/netlists/bias.spice bias build/extracted

build/buffer/nodeset_drawn.sp: benches/buffer/drawn_parts.tcl benches/buffer/nodeset.sp build/buffer/buffer_drawn.sp build/buffer/bias_drawn.sp
	@mkdir -p $(@D)
	tclsh benches/buffer/drawn_parts.tcl nodeset $@ benches/buffer/nodeset.sp \
		xdut build/buffer/buffer_drawn.sp buffer_drawn xbias build/buffer/bias_drawn.sp bias_drawn

# OWN CHECKS
# Every device of every built layout inside a closed guard ring of the right type
check-rings: gds
	$(PYTHON_EXE) checks/rings.py $(GDS)

# Matched devices share centroid and orientation (cells listed in checks/matched.tcl)
check-centroid: gds
	$(MAGIC) checks/centroid.tcl < /dev/null

# The kit's KLayout LVS deck on every cell; each cell runs before the target fails.
klvs: $(GDS) $(CELLS:%=build/netlists/%.cdl)
	@status=0; for cell in $(CELLS); do checks/klvs.sh $$cell || status=1; done; exit $$status

# Every N+ area outside NWell within 20 um of a contacted substrate tie (LU.b)
check-lu-b: gds
	$(PYTHON_EXE) checks/lu_b.py $(GDS)

# Wide-metal spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) on every built layout
check-wide-metal: gds
	$(PYTHON_EXE) checks/wide_metal.py $(GDS)

check-rules: check-lu-b check-wide-metal

checks: check-rings check-centroid klvs check-rules

# CACE, in a venv of its own under build/
CACE_VENV := build/cace-venv
$(CACE_VENV)/bin/cace:
	python3 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install --quiet cace==2.13.0

# CACE datasheets of the bias block and the buffer on their schematics; rewrite
# doc/bias_datasheet.md (minutes) and doc/buffer_datasheet.md (some 10 minutes).
# Both are rendered even when a row of the first misses.
datasheet: $(CACE_VENV)/bin/cace build/netlists/bias.spice build/netlists/buffer.spice build/buffer/wells_schematic.sp
	@status=0; \
	CACE=$(CACE_VENV)/bin/cace cace/bias/datasheet.sh || status=$$?; \
	CACE=$(CACE_VENV)/bin/cace cace/buffer/datasheet.sh || status=$$?; \
	exit $$status

# Tests of the datasheets' own scripts (figure readers, limits against the lock)
test-cace: $(CACE_VENV)/bin/cace
	$(CACE_VENV)/bin/python -m unittest discover -s cace/bias/scripts -p 'test_*.py'
	$(CACE_VENV)/bin/python -m unittest discover -s cace/buffer/scripts -p 'test_*.py'

# Offset of the buffer's schematic on 300 fixed-seed mismatch samples at tt,
# outside CI (some 20 minutes of one core); figures in build/mc/spec
mc: all
	signoff sim signoff/buffer.toml offset --schematic --corner tt --samples 300 --out build/mc

# The supply crossings, outside CI (benches/crossings.tcl): bias start-up with
# both ramps at 3.0 V and 3.3 V and the buffer's slew and ac at the slow cold
# crossing, and static, offset and slew at the fast hot one (3.0 V) and with
# the passives against the transistors. Every run goes on past a miss.
crossings: all
	tclsh benches/crossings.tcl bias
	tclsh benches/crossings.tcl buffer
	@status=0; \
	signoff sim build/crossings/bias.toml startup --schematic --corner ss_cold --at vdd=3.0,3.3 --samples 0 --out build/crossings/bias_slow_cold || status=1; \
	signoff sim build/crossings/buffer.toml slew ac --schematic --corner ss_cold --samples 0 --out build/crossings/buffer_slow_cold || status=1; \
	signoff sim build/crossings/buffer.toml static offset slew --schematic --corner ff_hot,ss_cold_rbcs,ff_hot_rwcs --samples 0 --out build/crossings/buffer_others || status=1; \
	exit $$status

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test:
	tclsh tests/run.tcl

# Hand analysis: rewrites analysis/sizing.tcl and doc/hand_analysis.md
analysis:
	tclsh analysis/size.tcl

# The sizing attempts behind the design: rewrites doc/sizing_attempts.md (minutes)
attempts:
	tclsh analysis/attempts.tcl

clean:
	rm -rf build
