# DRAWN INPUT CORE
# Magic places the kit's PCells, made by KLayout, as read-only cells and draws the wiring.
PDK_ROOT ?= /opt/pdk
LAYOUT_CELLS := hbt_stage cf_bank
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-plots
layout: $(LAYOUT_GDS)

build/layout/devices.gds: layout/devices.py
	@mkdir -p build/layout
	$(KLAYOUT) -r layout/devices.py -rd out=$@ > build/layout/devices.log 2>&1

build/layout/%.gds: layout/%.tcl layout/common.tcl build/layout/devices.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	grep -q '^LAYOUT WRITTEN$$' build/layout/$*.log

layout-plots: $(LAYOUT_GDS)
	@mkdir -p doc/plots
	$(KLAYOUT) -r layout/plot.py -rd pdk=$(PDK_ROOT) -rd cells="$(LAYOUT_CELLS)"
