# make       builds every layout and netlist from source
# make test  runs pytest and the own checks, then signoff run signoff/bbg.toml whole

PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := bbg_bias bbg_amp bbg_clkgen
PAIRS := input load
GDS := $(CELLS:%=build/gds/%.gds)
PAIR_GDS := $(PAIRS:%=build/gds/bbg_amp__pair_%.gds)
JINZU_SOURCES := $(wildcard jinzu/*.py jinzu/*/*.py)

.PHONY: all layouts views test pytest check signoff clean

all: layouts views

layouts: $(GDS) $(PAIR_GDS)

build/gds/%.gds: layout/%.py design/%.spice $(JINZU_SOURCES) specs/bbg.toml
	@mkdir -p $(dir $@)
	$(KLAYOUT) -zz -r $< -rd output=$@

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
build/size/bbg_amp.json: $(JINZU_SOURCES) specs/bbg.toml design/bbg_bias.spice design/bbg_amp.spice
	@mkdir -p $(dir $@)
	$(PYTHON) -m jinzu size amp --spec specs/bbg.toml --check

# own checks that signoff does not make: placement, antenna and the prediction score
check: layouts build/size/bbg_amp.json
	$(PYTHON) -m jinzu check bbg

signoff: layouts
	$(SIGNOFF) run signoff/bbg.toml

clean:
	rm -rf build
