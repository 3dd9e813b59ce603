# make       builds the tables, sizes the amplifier and the adder, and builds every layout and netlist from source
# make test  runs pytest and the own checks, then signoff run signoff/bbg.toml whole

PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := bbg_bias bbg_amp bbg_clkgen bbg_adder bbg_clkls
PAIRS := input load
GDS := $(CELLS:%=build/gds/%.gds)
PAIR_GDS := $(PAIRS:%=build/gds/bbg_amp__pair_%.gds)
JINZU_SOURCES := $(wildcard jinzu/*.py jinzu/*/*.py)
DEVICES := sg13_lv_nmos sg13_lv_pmos
TABLE_CORNERS := tt.27 ss.-40 ff.125 sf.125 fs.125
TABLES := $(foreach device,$(DEVICES),$(TABLE_CORNERS:%=build/lut/$(device).%.npz))
JOBS ?= $(shell nproc)

.PHONY: all tables sizes layouts views test pytest check signoff clean

all: tables sizes layouts views

# gm/ID tables at the corners of [[amp.corner]] and [[amp.crossing]] in specs/bbg.toml, one command per device
tables: $(TABLES)

build/lut/%.tt.27.npz build/lut/%.ss.-40.npz build/lut/%.ff.125.npz build/lut/%.sf.125.npz build/lut/%.fs.125.npz: $(wildcard jinzu/lut/*.py)
	$(PYTHON) -m jinzu lut $* --L 0.13:12 --corners tt@27,ss@-40,ff@125,sf@125,fs@125 --jobs $(JOBS) --output build/lut --run-dir build/lut/run-$*

# writes the amplifier's and the bias's sizes into their schematics, then generates the adder's from them
sizes: $(TABLES)
	$(PYTHON) -m jinzu size amp --spec specs/bbg.toml
	$(PYTHON) -m jinzu size adder --spec specs/bbg.toml

layouts: $(GDS) $(PAIR_GDS)

# the kit's PCell library writes and deletes fixed file names in the temporary folder, so each KLayout run
# gets a folder of its own, or two runs at once race each other
build/gds/%.gds: layout/%.py design/%.spice $(JINZU_SOURCES) specs/bbg.toml
	@mkdir -p $(dir $@) build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT) -zz -r $< -rd output=$@

# each matched pair of bbg_amp alone, as jinzu place pair draws it inside the amplifier
build/gds/bbg_amp__pair_%.gds: $(JINZU_SOURCES) specs/bbg.toml
	@mkdir -p $(dir $@)
	$(PYTHON) -m jinzu place pair --spec specs/bbg.toml --cell bbg_amp --pair $* --output $@

# no view is generated yet: symbol, LEF and Verilog-A model are pending
views:

test: pytest check signoff

pytest:
	$(PYTHON) -m pytest -q tests

# operating points of bbg_bias and bbg_amp predicted by the sizer, which the prediction score reads
# and fails when the schematics hold other sizes than the sizer's
build/size/bbg_amp.json: $(TABLES) $(JINZU_SOURCES) specs/bbg.toml signoff/bbg.toml design/bbg_bias.spice design/bbg_amp.spice
	@mkdir -p $(dir $@)
	$(PYTHON) -m jinzu size amp --spec specs/bbg.toml --check

# the extracted netlist of bbg_adder, whose node F the node F check weighs
build/extracted/bbg_adder.spice: build/gds/bbg_adder.gds design/bbg_adder.spice signoff/bbg.toml
	$(SIGNOFF) extract signoff/bbg.toml bbg_adder

# own checks that signoff does not make: placement, antenna, node F's parasitic, the prediction score of gm and
# that of sigma(Vos), and that the adder's schematic is the one its sizer generates
check: layouts build/size/bbg_amp.json build/extracted/bbg_adder.spice
	$(PYTHON) -m jinzu size adder --spec specs/bbg.toml --check
	$(PYTHON) -m jinzu check bbg
	$(PYTHON) -m jinzu mismatch amp --spec specs/bbg.toml --samples 100,30,30 --jobs $(JOBS)

signoff: layouts
	$(SIGNOFF) run signoff/bbg.toml

clean:
	rm -rf build
