# ==========================================================================
# layout.mk  drawn core cells, rule measurements and picture
# ==========================================================================

KLAYOUT       ?= klayout
LAYOUT_KIT     = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_CELLS   = precharge colmux sense_amp
LAYOUT_GDS     = $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout extracted layout_rules layout_picture

# --------------------------------------------------------------------------
# Cells
# --------------------------------------------------------------------------
# The kit's PCells load through KLAYOUT_PATH. Sizes are read from the
# schematics in cells/, the amplifier's at its design point, so a resized
# cell is redrawn.

layout: $(LAYOUT_GDS)

# The kit's PCell library writes preprocessed copies of its modules into the
# temporary folder and deletes them after loading, so two draws at once (a
# planted fault's build beside another) race on the same files. Each draw
# gets its own folder.
$(LAYOUT_GDS) &: layout/core.py $(LAYOUT_CELLS:%=cells/%.sp)
	@test -n "$(PDK_ROOT)" || { echo "layout: PDK_ROOT is not set"; exit 1; }
	@scratch=$$(mktemp -d) && \
	TMPDIR=$$scratch KLAYOUT_PATH=$(LAYOUT_KIT) $(KLAYOUT) -zz -r layout/core.py; \
	status=$$?; rm -rf $$scratch; exit $$status

# --------------------------------------------------------------------------
# Extracted amplifier for the read path
# --------------------------------------------------------------------------
# Magic's netlist has one transistor a finger. The read path simulates it
# with each schematic device's fingers merged back into one device, so that
# mismatch draws and the sensitivity bench's perturbations go by device.

MERGED = build/merged/sense_amp.spice

extracted: $(MERGED)

$(MERGED): $(LAYOUT_GDS) layout/merge_fingers.py
	signoff extract signoff/core.toml sense_amp
	$(PYTHON) layout/merge_fingers.py build/extracted/sense_amp.spice $@

# --------------------------------------------------------------------------
# LU.a, LU.b, M1.e and M2.e measured apart from the kit's deck, and the
# amplifier's data lines meeting the column mux's when stacked
# --------------------------------------------------------------------------

layout_rules: $(LAYOUT_GDS)
	$(KLAYOUT) -zz -r layout/rules.py

# --------------------------------------------------------------------------
# Picture for the documents
# --------------------------------------------------------------------------

layout_picture: doc/core_layout.png

doc/core_layout.png: $(LAYOUT_GDS) layout/picture.py
	KLAYOUT_PATH=$(LAYOUT_KIT) $(KLAYOUT) -zz -r layout/picture.py
