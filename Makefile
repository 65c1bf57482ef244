PYTHON ?= python3
FRAST := $(PYTHON) -m frast
BUILD := build
SIZES := $(BUILD)/design/sizes.toml

# Committed views and the built files that they must equal.
CELL_VIEWS := design/sizes.toml doc/sizing.md xschem/scalers.sch xschem/scalers.sym cells/scalers.spice \
	xschem/cref.sch xschem/cref.sym cells/cref.spice benches/cref_dc.sp benches/cref_startup.sp \
	xschem/md.sch xschem/md.sym cells/md.spice benches/md_dc.sp benches/md_step.sp benches/md_ratio_step.sp \
	benches/md_startup.sp benches/scaler_dc.sp benches/scaler_release.sp
STATE_VIEWS := design/states/cref.nodeset design/states/cref_md.nodeset design/states/scalers_cref_md.nodeset \
	design/states/scalers_cref_md_equal_heights.nodeset
VIEWS := $(CELL_VIEWS) $(STATE_VIEWS)

.PHONY: all size schematic states bench layout rules views cell-views test signoff check clean fit studies

all: size schematic states bench layout

size:
	$(FRAST) size --out $(SIZES) --report $(BUILD)/doc/sizing.md

schematic: size
	$(FRAST) schematic --sizes $(SIZES) --out $(BUILD)

# Powers a group of cells up only where its netlists or power-up decks differ from the committed states.
states: schematic
	$(FRAST) states --sizes $(SIZES) --cells $(BUILD)/cells --committed design/states --out $(BUILD)/design/states \
		--work $(BUILD)/states

bench: schematic
	$(FRAST) bench --sizes $(SIZES) --cells $(BUILD)/cells --out $(BUILD)/benches

layout: size
	$(FRAST) layout --sizes $(SIZES) --out $(BUILD)/gds

# The shell glob stays literal when no layout was built, and frast then fails on the missing file.
rules: layout
	$(FRAST) rules $(BUILD)/gds/*.gds

# Not part of all: the fitted table is committed, and the fit runs again when the kit changes.
fit:
	$(FRAST) fit --out design/matching.toml

# Not part of all or check: the studies of the design notes, run once outside CI.
studies: states
	$(FRAST) study --sizes $(SIZES) --cells $(BUILD)/cells --states $(BUILD)/design/states --out $(BUILD)/studies

views: all
	for view in $(VIEWS); do mkdir -p $$(dirname $$view) && cp $(BUILD)/$$view $$view; done

# The views without the stored states, for the faults of the scalers, whose rows use no stored state.
cell-views: size schematic bench layout
	for view in $(CELL_VIEWS); do mkdir -p $$(dirname $$view) && cp $(BUILD)/$$view $$view; done

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: all
	signoff run signoff/defuzz.toml

check: all test rules signoff

clean:
	rm -rf $(BUILD)
