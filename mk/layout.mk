LAYOUT_DIR := build/layout
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-picture

# stage 1 drawn by its script; a failed script leaves no GDS behind
layout:
	rm -rf $(LAYOUT_DIR) && mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ta_stage1.tcl \
	  < /dev/null > magic.log 2>&1 || true
	@test -s $(LAYOUT_DIR)/ta_stage1.gds || { grep -v '^Diagnostic' $(LAYOUT_DIR)/magic.log | tail -n 30; exit 1; }

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py $(LAYOUT_DIR)/ta_stage1.gds doc/ta_stage1.png
