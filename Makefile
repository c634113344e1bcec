# radka28 build

# Defaults first, since the paths below expand them
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

CELLS := radka28_dac radka28_bias radka28_stage1 radka28_stage2 radka28_decap radka28_inductors
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/radka28.toml
SWEEP_CORNERS := tt ss_cold ss_hot ff_cold ff_cold_rc_wcs

.PHONY: all netlist venv sim test signoff datasheet touchstone common-return inductors inductors-standin clean

include layout/layout.mk
include crossings/crossings.mk

all: netlist

# Build the virtual environment from pyproject.toml: the packages that the project imports,
# and those of its tests. Every Python step of the build and of the benches runs in it.
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check --upgrade pip
	$(PYTHON) -m pip install -q --disable-pip-version-check \
	  $$($(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	  print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))')
	$(PYTHON) -m pip freeze > $(VENV)/packages.txt
	touch $@

netlist: $(NETLISTS) build/netlist/radka28_core.spice

# Netlist each leaf as a subcircuit; a private HOME keeps parallel xschem runs apart
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) --netlist_filename $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# The inductor cell's schematic takes its sizes from the layout's sizes file
build/netlist/radka28_inductors.spice: build/netlist/radka28_inductor_sizes.spice

build/netlist/radka28_inductor_sizes.spice: layout/radka28_inductor_sizes.toml layout/inductor_floorplan.py
	@mkdir -p $(@D)
	$(SYSTEM_PYTHON) layout/inductor_floorplan.py $< $@

# Join the core's level with the leaves inside it, the schematic that LVS reads
CORE_LEAVES := radka28_bias radka28_stage1 radka28_stage2 radka28_decap

build/netlist/radka28_core.spice: spice/radka28_core.spice $(CORE_LEAVES:%=build/netlist/%.spice)
	cat $^ > $@

# Typical run of the whole macro on the extracted core: S-parameters, noise and the
# transient tone. signoff sim exits non-zero when a bench fails or a row misses.
sim: netlist layout venv
	signoff sim $(CONFIG) sp --corner tt
	signoff sim $(CONFIG) noise --corner tt
	signoff sim $(CONFIG) tran --corner tt
	cp build/signoff/radka28.sim.sp/spec/sp/tt/sp_q15.s2p build/radka28_tt.s2p
	@echo "Touchstone file of the macro at typical: build/radka28_tt.s2p"

test: netlist venv
	$(PYTHON) -m pytest -v tests

signoff: netlist layout venv
	signoff run $(CONFIG)

# Tables and plots of the datasheet, from the last sign-off runs of every configuration and
# the inductor model's figures
datasheet: venv
	$(PYTHON) -m radka28.datasheet --run build/signoff/radka28 --core-run build/signoff/radka28_core \
	  --block-run build/signoff/radka28_dac --block-run build/signoff/radka28_inductors \
	  --em-run build/signoff/radka28_em --inductors build/inductors/inductors.json

# Touchstone files of the macro at every corner, on the lumped and on the drawn inductors,
# from the last sign-off runs
touchstone:
	@mkdir -p build/touchstone
	for corner in $(SWEEP_CORNERS); do \
	  cp build/signoff/radka28/spec/sp/$$corner/sp_q15.s2p build/touchstone/radka28_$${corner}_lumped.s2p \
	    && cp build/signoff/radka28_em/spec/sp/$$corner/sp_q15.s2p build/touchstone/radka28_$${corner}_drawn.s2p \
	    || exit 1; \
	done
	@echo "Touchstone files of the macro: build/touchstone"

# The common return at which K, S11 and gain leave their limits at each corner, outside CI;
# the table goes in doc/
common-return: netlist layout venv
	@mkdir -p build/common_return
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim sweep/radka28_common_return.toml common_return --corner $$corner || exit 1; \
	  cp build/signoff/radka28_common_return.sim.common_return/spec/common_return/$$corner/post.log \
	    build/common_return/$$corner.log || exit 1; \
	done
	$(PYTHON) -m radka28.common_return $(SWEEP_CORNERS)

# Quasi-static model of the drawn inductor cell, whose GDS make layout draws
INDUCTOR_MODEL := radka28/inductors.py radka28/stackup.toml

inductors: build/inductors/radka28_inductors_em.spice

build/inductors/radka28_inductors_em.spice: $(INDUCTOR_GDS) $(INDUCTOR_MODEL) | $(VENV)/installed
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m radka28.inductors --gds $(INDUCTOR_GDS) --out $(@D)

# The same model on the stand-in cell of six inductor2 PCells in tests/cases/inductors
inductors-standin: $(INDUCTOR_MODEL) tests/cases/inductors/standin.py | $(VENV)/installed
	@mkdir -p build/inductors/standin
	KLAYOUT_PATH=$(LAYOUT_KLAYOUT) klayout -zz -r tests/cases/inductors/standin.py \
	  -rd output=$(CURDIR)/build/inductors/standin/standin.gds
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m radka28.inductors \
	  --gds build/inductors/standin/standin.gds --out build/inductors/standin

clean:
	rm -rf build
