# Layout of the drawn core, the trim DAC and the inductor cell beside the core

LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_GDS := build/gds/radka28_bias.gds build/gds/radka28_decap.gds build/gds/radka28_core.gds
LAYOUT_NPN := build/layout/npn13g2_nx8.gds
LAYOUT_DAC := build/gds/radka28_dac.gds
INDUCTOR_GDS := build/gds/radka28_inductors.gds
INDUCTOR_SIZES := layout/radka28_inductor_sizes.toml
INDUCTOR_NETLIST := build/inductors/radka28_inductors.spice
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(LAYOUT_GDS) $(LAYOUT_DAC) $(INDUCTOR_GDS) $(INDUCTOR_NETLIST)

layout-png: build/layout/radka28_core.png build/layout/radka28_inductors_floorplan.png \
  build/layout/radka28_floorplan.png

# Generate the Nx = 8 npn13G2 from IHP's PCell, since the kit's GDS holds only Nx = 1
$(LAYOUT_NPN): layout/npn13g2.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(LAYOUT_KLAYOUT) klayout -zz -r layout/npn13g2.py -rd output=$(CURDIR)/$@

# Magic starts in a scratch folder, and its long log is kept there; the blocks' sizes are echoed
$(LAYOUT_GDS) &: layout/radka28_core.tcl layout/magic_helpers.tcl layout/radka28_sizes.tcl \
  layout/add_extblock.py $(LAYOUT_NPN)
	@mkdir -p build/gds build/layout
	@echo "magic: drawing radka28_bias, radka28_decap and radka28_core (log in build/layout/magic.log)"
	@cd build/layout && RADKA28_GDS=$(CURDIR)/build/gds RADKA28_NPN=$(CURDIR)/$(LAYOUT_NPN) \
	  magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) \
	  $(CURDIR)/layout/radka28_core.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; rm -f $(LAYOUT_GDS:build/%=../%); exit 1; }
	@grep '^radka28_[a-z]*: \|^replica axes' build/layout/magic.log
	$(PYTHON_EXE) layout/add_extblock.py $(LAYOUT_GDS)

# The trim DAC is a block of its own, drawn by its own script in a folder of its own
$(LAYOUT_DAC): layout/radka28_dac.tcl layout/magic_helpers.tcl
	@mkdir -p build/gds build/layout/dac
	@echo "magic: drawing radka28_dac (log in build/layout/dac/magic.log)"
	@cd build/layout/dac && RADKA28_GDS=$(CURDIR)/build/gds \
	  magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) \
	  $(CURDIR)/layout/radka28_dac.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; rm -f $(CURDIR)/$@; exit 1; }
	@grep '^radka28_dac: \|^centroids' build/layout/dac/magic.log

# Picture of the core, about 800 px wide
build/layout/radka28_core.png: build/gds/radka28_core.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$(CURDIR)/$< -rd png=$(CURDIR)/$@ \
	  -rd lyp=$(LAYOUT_KLAYOUT)/tech/sg13g2.lyp

# The six inductors from IHP's inductor2 PCell, with their feeds to the core's pins
$(INDUCTOR_GDS): layout/radka28_inductors.py layout/inductor_floorplan.py $(INDUCTOR_SIZES) build/gds/radka28_core.gds
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(LAYOUT_KLAYOUT) klayout -zz -r layout/radka28_inductors.py \
	  -rd sizes=$(CURDIR)/$(INDUCTOR_SIZES) -rd core=$(CURDIR)/build/gds/radka28_core.gds -rd output=$(CURDIR)/$@

# The project's own extraction of the inductor cell, which signoff takes because Magic reads no
# inductor2: the kit's KLayout deck finds the coils, radka28.inductor_netlist adds the capacitance
$(INDUCTOR_NETLIST): $(INDUCTOR_GDS) radka28/inductor_netlist.py
	@rm -rf build/inductors/lvs
	@mkdir -p build/inductors/lvs
	@echo "klayout: the kit's LVS deck on radka28_inductors (log in build/inductors/lvs.log)"
	@$(PYTHON_EXE) $(LAYOUT_KLAYOUT)/tech/lvs/run_lvs.py --layout=$(CURDIR)/$< --topcell=radka28_inductors \
	  --run_dir=$(CURDIR)/build/inductors/lvs --net_only > build/inductors/lvs.log 2>&1 \
	  || { tail -20 build/inductors/lvs.log; exit 1; }
	$(PYTHON_EXE) -m radka28.inductor_netlist --gds $< --kit build/inductors/lvs/radka28_inductors_extracted.cir \
	  --output $@

# Picture of the floor plan, the inductor cell with the core beside it
build/layout/radka28_inductors_floorplan.png: $(INDUCTOR_GDS) build/gds/radka28_core.gds layout/render.py
	@mkdir -p $(@D)
	klayout -zz -r layout/render.py -rd gds=$(CURDIR)/$(INDUCTOR_GDS) -rd with=$(CURDIR)/build/gds/radka28_core.gds \
	  -rd png=$(CURDIR)/$@ -rd lyp=$(LAYOUT_KLAYOUT)/tech/sg13g2.lyp -rd height=560 \
	  -rd layers=134/0,126/0,133/0,27/0

# Picture of the floor plan: the core, the DAC under it and the inductor cell beside it
build/layout/radka28_floorplan.png: build/gds/radka28_core.gds $(LAYOUT_DAC) $(INDUCTOR_GDS) layout/floorplan.py
	klayout -zz -r layout/floorplan.py -rd core=$(CURDIR)/build/gds/radka28_core.gds \
	  -rd dac=$(CURDIR)/$(LAYOUT_DAC) -rd inductors=$(CURDIR)/$(INDUCTOR_GDS) -rd png=$(CURDIR)/$@ \
	  -rd lyp=$(LAYOUT_KLAYOUT)/tech/sg13g2.lyp
