# Drawn blocks: Magic scripts in layout/ write their .mag and .gds under build/layout/.
#   make -f layout/Makefile            (from the project's root) all drawn blocks
#   make -f layout/Makefile png        the datasheet's layout plots in doc/
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
OUT     := build/layout
BLOCKS  := rescap ota

layout: $(BLOCKS:%=$(OUT)/%.gds)

$(OUT)/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(OUT)
	cd $(OUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null
	grep -q "bbox (um)" $(OUT)/$*.log
	test -s $@

png: doc/rescap_layout.png doc/ota_layout.png

doc/%_layout.png: $(OUT)/%.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $* $@

.PHONY: layout png
