PYTHON ?= python3
FRAST := $(PYTHON) -m frast
BUILD := build
SIZES := $(BUILD)/design/sizes.toml

# Committed views and the built files that they must equal.
VIEWS := design/sizes.toml doc/sizing.md xschem/scalers.sch xschem/scalers.sym cells/scalers.spice \
	xschem/cref.sch xschem/cref.sym cells/cref.spice benches/cref_dc.sp benches/cref_startup.sp benches/cref_copy.sp \
	xschem/md.sch xschem/md.sym cells/md.spice benches/md_dc.sp benches/md_step.sp benches/md_ratio_step.sp \
	benches/scaler_dc.sp benches/scaler_release.sp

.PHONY: all size schematic bench layout rules views test signoff check clean fit studies

all: size schematic bench layout

size:
	$(FRAST) size --out $(SIZES) --report $(BUILD)/doc/sizing.md

schematic: size
	$(FRAST) schematic --sizes $(SIZES) --out $(BUILD)

bench: size
	$(FRAST) bench --sizes $(SIZES) --out $(BUILD)/benches

layout: size
	$(FRAST) layout --sizes $(SIZES) --out $(BUILD)/gds

# The shell glob stays literal when no layout was built, and frast then fails on the missing file.
rules: layout
	$(FRAST) rules $(BUILD)/gds/*.gds

# Not part of all: the fitted table is committed, and the fit runs again when the kit changes.
fit:
	$(FRAST) fit --out design/matching.toml

# Not part of all or check: the studies of the design notes, run once outside CI.
studies: schematic
	$(FRAST) study --sizes $(SIZES) --cells $(BUILD)/cells --out $(BUILD)/studies

views: all
	for view in $(VIEWS); do cp $(BUILD)/$$view $$view; done

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: all
	signoff run signoff/defuzz.toml

check: all test rules signoff

clean:
	rm -rf $(BUILD)
