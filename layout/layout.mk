# The drawn core's layout (architecture, "Drawn core"). The project's Makefile includes this file;
# it also runs alone: make -f layout/layout.mk gds
#   make gds          build/gds/boot_switch.gds, boot_bias.gds, boot_opamp.gds from layout/bootstrap.py
#                     (gdstk, with the kit's PCells for Rz and Cc), in seconds
#   make extracted    build/extracted/CELL.spice (signoff extract: Magic, C only) and
#                     build/extracted/merged/CELL.spice, the same with each device's fingers joined
#                     (layout/merge_fingers.py), for a configuration's extracted = "..." key
#   make layout-png   docs/layout_*.png, the committed pictures (KLayout's renderer): each cell whole,
#                     and boot_switch's left end (transfer gates, pull-down) and replica
# The GDS is never committed; signoff/bootstrap.toml reads it (signoff run signoff/bootstrap.toml).

PYTHON_EXE ?= python3
GDS_DIR := build/gds
LAYOUT_CELLS := boot_switch boot_bias boot_opamp

.PHONY: gds extracted layout-png layout-deps

# gdstk is the one package the script needs beside KLayout's module (which $PYTHON_EXE has)
layout-deps:
	@$(PYTHON_EXE) -c "import gdstk" 2>/dev/null || $(PYTHON_EXE) -m pip install --quiet gdstk==1.0.2

# always redrawn: a second or two, and a patched script (a layout fault) must never meet a stale GDS
gds: layout-deps
	$(PYTHON_EXE) layout/bootstrap.py --out $(GDS_DIR)

extracted: gds
	signoff extract signoff/bootstrap.toml $(LAYOUT_CELLS)
	mkdir -p build/extracted/merged
	for c in $(LAYOUT_CELLS); do \
	  $(PYTHON_EXE) layout/merge_fingers.py build/extracted/$$c.spice build/extracted/merged/$$c.spice || exit 1; done

layout-png: gds
	$(PYTHON_EXE) layout/plot.py $(GDS_DIR)/boot_switch.gds docs/layout_boot_switch.png \
	  --detail=boot_switch_left:-23.8,-5.2,8,12.2 --detail=boot_switch_replica:43,-5.2,61,12.2
	$(PYTHON_EXE) layout/plot.py $(GDS_DIR)/boot_bias.gds docs/layout_boot_bias.png
	$(PYTHON_EXE) layout/plot.py $(GDS_DIR)/boot_opamp.gds docs/layout_boot_opamp.png
