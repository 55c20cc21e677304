# fe_core layout, extraction and picture

KLAYOUT ?= klayout
PYTHON ?= python3
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout extract layout-png

# The script takes about 2 s, so it always runs rather than trusting file times in a copied tree.
layout:
	@test -n "$(PDK_ROOT)" || { echo "layout.mk: PDK_ROOT is not set" >&2; exit 1; }
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/fe_core.py

# Magic's extraction (the empty selft_netlist drops the project's copy), then that copy with selft=0
# and without the tied-off dummies
extract: layout
	signoff extract signoff/fe_core.toml fe_core -D selft_netlist=
	$(PYTHON) tools/extracted_selft.py build/extracted/fe_core.spice build/extracted/fe_core_selft0.spice

layout-png: layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/fe_core_png.py
