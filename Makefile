# radka28 build

CELLS := radka28_dac radka28_bias radka28_stage1 radka28_stage2 radka28_decap
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/radka28.toml

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: all netlist sim test signoff datasheet clean

include layout/layout.mk
include crossings/crossings.mk

all: netlist

netlist: $(NETLISTS) build/netlist/radka28_core.spice

# Netlist each leaf as a subcircuit; a private HOME keeps parallel xschem runs apart
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) --netlist_filename $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# Join the core's level with the leaves inside it, the schematic that LVS reads
CORE_LEAVES := radka28_bias radka28_stage1 radka28_stage2 radka28_decap

build/netlist/radka28_core.spice: spice/radka28_core.spice $(CORE_LEAVES:%=build/netlist/%.spice)
	cat $^ > $@

# Typical run of the whole macro on the extracted core: S-parameters, noise and the
# transient tone. signoff sim exits non-zero when a bench fails or a row misses.
sim: netlist layout
	signoff sim $(CONFIG) sp --corner tt
	signoff sim $(CONFIG) noise --corner tt
	signoff sim $(CONFIG) tran --corner tt
	cp build/signoff/radka28.sim.sp/spec/sp/tt/sp_q15.s2p build/radka28_tt.s2p
	@echo "Touchstone file of the macro at typical: build/radka28_tt.s2p"

test: netlist
	$(PYTHON) -m pytest -v tests

signoff: netlist layout
	signoff run $(CONFIG)

# Tables and plots of the datasheet, from the last sign-off runs of the macro and the core
datasheet:
	$(PYTHON) -m radka28.datasheet --run build/signoff/radka28 --core-run build/signoff/radka28_core

clean:
	rm -rf build
