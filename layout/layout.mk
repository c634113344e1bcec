# Layout of the drawn core and the trim DAC

LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_GDS := build/gds/radka28_bias.gds build/gds/radka28_decap.gds build/gds/radka28_core.gds
LAYOUT_NPN := build/layout/npn13g2_nx8.gds
LAYOUT_DAC := build/gds/radka28_dac.gds
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: $(LAYOUT_GDS) $(LAYOUT_DAC)

layout-png: build/layout/radka28_core.png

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
