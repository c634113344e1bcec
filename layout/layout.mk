# Layout of the drawn core

LAYOUT_MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_GDS := build/gds/radka28_bias.gds build/gds/radka28_decap.gds build/gds/radka28_core.gds
PYTHON_EXE ?= python3

.PHONY: layout

layout: $(LAYOUT_GDS)

# Magic starts in a scratch folder, and its long log is kept there; the blocks' sizes are echoed
$(LAYOUT_GDS) &: layout/radka28_core.tcl layout/add_extblock.py
	@mkdir -p build/gds build/layout
	@echo "magic: drawing radka28_bias, radka28_decap and radka28_core (log in build/layout/magic.log)"
	@cd build/layout && RADKA28_GDS=$(CURDIR)/build/gds magic -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) \
	  $(CURDIR)/layout/radka28_core.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; rm -f $(LAYOUT_GDS:build/%=../%); exit 1; }
	@grep '^radka28_[a-z]*: ' build/layout/magic.log
	$(PYTHON_EXE) layout/add_extblock.py $(LAYOUT_GDS)
