SIZES ?= sizes/start.toml
PYTHON ?= python3
CELLS = enlat_bit enlat_rport enlat_pgen enlat_tap
CONFIG = signoff/enlat.toml
PACKAGES = build/requirements.stamp
REQUIREMENTS = $(shell sed 's/#.*//' requirements.txt)

.PHONY: all cells views extract lib verilog sta check signoff first-cells kit-comparison study constraint-points clean

all: $(PACKAGES) cells lib verilog

# PYTHON PACKAGES
# One package a call, so that a refusal names its package. The stamp is written only when all of them are in.
$(PACKAGES): requirements.txt
	@echo "make: installing $(REQUIREMENTS) from requirements.txt with $(PYTHON)"
	@$(PYTHON) -m pip --version >/dev/null 2>&1 || { \
	    echo "make: $(PYTHON) has no pip, so $(REQUIREMENTS) can't be installed" >&2; exit 1; }
	@for package in $(REQUIREMENTS); do \
	    PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install -q "$$package" || { \
	        echo "make: pip refused $$package for $(PYTHON)" >&2; exit 1; }; \
	done
	@mkdir -p $(@D)
	@touch $@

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
lib: extract $(PACKAGES)
	$(PYTHON) -m enlat.characterise
	$(PYTHON) -m enlat.liberty

verilog: lib
	$(PYTHON) -m enlat.verilog

# CLK TO Q OF A WORD THROUGH THE COMMITTED TT LIBERTY
sta:
	mkdir -p build/sta
	sta -no_init -exit benches/word_sta.tcl > build/sta/word.rpt; status=$$?; cat build/sta/word.rpt; exit $$status

check: $(PACKAGES)
	$(PYTHON) -m pytest -q -n auto --dist loadfile tests

signoff: cells $(PACKAGES)
	signoff run $(CONFIG)

clean:
	rm -rf build

# short checks of the extracted cells at tt, ss and ff
first-cells: extract
	bash runs/first_cells/run.sh

# kit comparison at tt, not part of make or CI
kit-comparison: extract $(PACKAGES)
	$(PYTHON) -m enlat.extract --config runs/kit_comparison/kit.toml sg13g2_dlhq_1 sg13g2_dfrbpq_1
	$(PYTHON) -m enlat.kit_comparison

# circuit study of the word's bit and generator variants, not part of make or CI
study: $(PACKAGES)
	$(PYTHON) -m enlat.study --sizes $(SIZES)

# every constraint and width point of the bit and the generator at tt and ss on what make built, not part of make or CI
constraint-points: $(PACKAGES)
	$(PYTHON) -m enlat.constraint_points
