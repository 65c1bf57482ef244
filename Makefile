PYTHON ?= python3
FRAST := $(PYTHON) -m frast
BUILD := build
SIZES := $(BUILD)/design/sizes.toml

# Committed views and the built files that they must equal.
VIEWS := design/sizes.toml xschem/scalers.sch xschem/scalers.sym cells/scalers.spice \
	benches/scaler_dc.sp benches/scaler_release.sp

.PHONY: all size schematic bench layout views test signoff check clean

all: size schematic bench layout

size:
	$(FRAST) size --out $(SIZES)

schematic: size
	$(FRAST) schematic --sizes $(SIZES) --out $(BUILD)

bench: size
	$(FRAST) bench --sizes $(SIZES) --out $(BUILD)/benches

layout: size
	$(FRAST) layout --sizes $(SIZES) --out $(BUILD)/gds

views: all
	for view in $(VIEWS); do cp $(BUILD)/$$view $$view; done

test:
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: all
	signoff run signoff/defuzz.toml

check: all test signoff

clean:
	rm -rf $(BUILD)
