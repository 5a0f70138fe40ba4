SIZES ?= sizes/start.toml
PYTHON ?= python3
CELLS = enlat_bit enlat_rport enlat_pgen enlat_tap
CONFIG = signoff/enlat.toml

.PHONY: all cells views extract lib verilog check signoff first-cells kit-comparison study clean

all: cells lib verilog

# SCHEMATICS, MAGIC LAYOUTS, GDS AND LEF
cells:
	$(PYTHON) -m enlat.build --sizes $(SIZES) $(CELLS)

# COMMITTED VIEWS
views: cells lib verilog
	cp $(foreach cell,$(CELLS),build/cells/$(cell).spice) cells/
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

extract: cells
	$(PYTHON) -m enlat.extract --config $(CONFIG) $(CELLS)

# LIBERTY AT TT AND SS, VERILOG FROM THE TT LIBERTY
lib: extract
	$(PYTHON) -m enlat.characterise
	$(PYTHON) -m enlat.liberty

verilog: lib
	$(PYTHON) -m enlat.verilog

check:
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run $(CONFIG)

clean:
	rm -rf build

# short checks of the extracted cells at tt, ss and ff
first-cells: extract
	bash runs/first_cells/run.sh

# kit comparison at tt, not part of make or CI
kit-comparison: extract
	$(PYTHON) -m enlat.extract --config runs/kit_comparison/kit.toml sg13g2_dlhq_1 sg13g2_dfrbpq_1
	$(PYTHON) -m enlat.kit_comparison

# circuit study of the word's bit and generator variants, not part of make or CI
study:
	$(PYTHON) -m enlat.study --sizes $(SIZES)
