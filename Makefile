CELLS := obp_dly_1 obp_pgen_1
STUDY_CELLS := obp_ref_chain obp_ref_chain_d200 obp_ref_chain_d750 obp_ref_chain_d1500 obp_dly_d200 obp_dly_d750 obp_dly_d1500
PYTHON ?= build/venv/bin/python
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

CORNERS := typ_1p20V_25C slow_1p08V_125C
COMPARE_obp_dly_1 := sg13g2_dlygate4sd3_1

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CHAR := $(foreach cell,$(CELLS),$(CORNERS:%=build/char/$(cell)/%.json))
LIBS := $(CORNERS:%=build/lib/obp_%.lib)
DATASHEETS := $(CELLS:%=build/doc/cells/%.md)
STUDY_GDS := $(STUDY_CELLS:%=build/gds/%.gds)
STUDY_EXTRACTED := $(STUDY_CELLS:%=build/extracted/%.spice)
STUDY_KIT := sg13g2_inv_1 sg13g2_dlygate4sd3_1
STUDY_KIT_EXTRACTED := $(STUDY_KIT:%=build/extracted/%.spice)
STUDY_RESULTS := $(CORNERS:%=build/study/%.json)

stage = @start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all gds lef extract window char lib verilog datasheet check-char signoff pending unit test views clean
.PHONY: study-gds study-lef study-extract study-signoff study study-doc size-study

all: signoff study-signoff

VENV := build/venv/.installed

$(VENV): requirements.txt
	python3.11 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(GDS)

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.spice cells/$$*/$$*.rb ruby/obpulse.rb tech/row.toml obpulse/build.py obpulse/row.py obpulse/schematic.py obpulse/pcell_grid.py | $(VENV)
	$(call stage,$(PYTHON) -m obpulse.build $*,layout $*)

lef: build/lef/obp.lef

build/lef/obp.lef: $(EXTRACTED) cells/cells.toml tech/row.toml obpulse/lef.py obpulse/row.py obpulse/schematic.py | $(VENV)
	$(call stage,$(PYTHON) -m obpulse.lef --out $@ $(CELLS),lef)

extract: $(EXTRACTED)

# signoff run empties its own report folder, so extraction logs go elsewhere
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice
	$(call stage,$(SIGNOFF) extract signoff/obpulse.toml $* --out build/signoff/extract-$*,extraction $*)

# kit cells: the receiving latch and the driver of the pulse width window, the buffer that drives CLK of one
# pgen bench instance, and the flop of the energy comparison
KIT_NETLISTS := build/extracted/sg13g2_dlhrq_1.spice build/extracted/sg13g2_inv_4.spice build/extracted/sg13g2_dfrbpq_1.spice build/extracted/sg13g2_buf_1.spice
WINDOW_NETLISTS := build/extracted/sg13g2_dlhrq_1.spice build/extracted/sg13g2_inv_4.spice

$(KIT_NETLISTS) &:
	$(call stage,$(SIGNOFF) extract signoff/obpulse.toml sg13g2_dlhrq_1 sg13g2_inv_4 sg13g2_dfrbpq_1 sg13g2_buf_1 --out build/signoff/extract-kit,extraction kit cells)

window: build/window/obp_pgen_1.json

build/window/obp_pgen_1.json: $(WINDOW_NETLISTS) cells/cells.toml obpulse/window.py obpulse/characterise.py obpulse/spice.py obpulse/measure.py | $(VENV)
	$(call stage,$(PYTHON) -m obpulse.window,window obp_pgen_1)

char: $(CHAR)

# each characterisation runs its own pool of single-thread ngspice processes over every core
build/char/%.json: build/extracted/$$(firstword $$(subst /, ,$$*)).spice build/lef/obp.lef cells/cells.toml obpulse/characterise.py obpulse/pulse.py obpulse/sequential.py obpulse/spice.py obpulse/measure.py | $(VENV)
	$(call stage,$(PYTHON) -m obpulse.characterise $(firstword $(subst /, ,$*)) --corner $(notdir $*),characterisation $*)

# the least CLK phases of obp_pgen_1 are searched with the receiving latches on P and inside the pulse width window
$(CORNERS:%=build/char/obp_pgen_1/%.json): build/extracted/sg13g2_dlhrq_1.spice build/window/obp_pgen_1.json obpulse/window.py

check-char: $(CHAR) | $(VENV)
	$(call stage,$(PYTHON) -m pytest -q tests/results,characterisation checks)

lib: $(LIBS)

build/lib/obp_%.lib: $(CELLS:%=build/char/%/$$*.json) obpulse/liberty.py | $(VENV)
	@mkdir -p $(dir $@)
	$(call stage,$(PYTHON) -m obpulse.liberty --corner $* --out $@ $(CELLS:%=build/char/%/$*.json),liberty $*)

verilog: build/verilog/obp.v

build/verilog/obp.v: build/lib/obp_typ_1p20V_25C.lib obpulse/verilog.py | $(VENV)
	@mkdir -p $(dir $@)
	$(call stage,$(PYTHON) -m obpulse.verilog --out $@ $<,verilog)

datasheet: $(DATASHEETS)

build/doc/cells/%.md: $$(foreach corner,$$(CORNERS),build/char/$$*/$$(corner).json) cells/cells.toml obpulse/datasheet.py | $(VENV)
	$(call stage,$(PYTHON) -m obpulse.datasheet --out build/doc/cells $* --char build/char --compare $(COMPARE_$*) --cells cells/cells.toml,datasheet $*)

# the pulse generator page adds its window, the bench's waveforms and the clock energy against the kit flop
build/energy/obp_pgen_1.json: build/extracted/obp_pgen_1.spice $(KIT_NETLISTS) obpulse/clock_energy.py obpulse/characterise.py obpulse/spice.py obpulse/measure.py | $(VENV)
	$(call stage,$(PYTHON) -m obpulse.clock_energy,clock energy obp_pgen_1)

build/points/obp_pgen_1.json: build/extracted/obp_pgen_1.spice $(KIT_NETLISTS) benches/pgen.sp obpulse/pulse_points.py obpulse/bench.py obpulse/spice.py | $(VENV)
	$(call stage,$(PYTHON) -m obpulse.pulse_points,bench points obp_pgen_1)

build/doc/cells/obp_pgen_1.md: $(CORNERS:%=build/char/obp_pgen_1/%.json) build/window/obp_pgen_1.json build/energy/obp_pgen_1.json build/points/obp_pgen_1.json build/extracted/obp_pgen_1.spice $(KIT_NETLISTS) cells/cells.toml tech/row.toml obpulse/datasheet.py obpulse/clock_energy.py obpulse/pulse_points.py obpulse/window.py | $(VENV)
	$(call stage,$(PYTHON) -m obpulse.datasheet --out build/doc/cells obp_pgen_1 --char build/char --cells cells/cells.toml --window build/window/obp_pgen_1.json --energy build/energy/obp_pgen_1.json --points build/points/obp_pgen_1.json --extracted build/extracted,datasheet obp_pgen_1)

signoff: $(GDS) build/lef/obp.lef $(LIBS) build/verilog/obp.v $(DATASHEETS) build/window/obp_pgen_1.json $(KIT_NETLISTS) check-char
	$(call stage,$(SIGNOFF) run signoff/obpulse.toml,signoff)
	@$(MAKE) --no-print-directory pending

study-gds: $(STUDY_GDS)

study-extract: $(STUDY_EXTRACTED)

$(STUDY_EXTRACTED): build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice signoff/study.toml
	$(call stage,$(SIGNOFF) extract signoff/study.toml $* --out build/signoff/extract-$*,extraction $*)

study-lef: build/lef/study.lef

build/lef/study.lef: $(STUDY_EXTRACTED) tech/row.toml obpulse/lef.py obpulse/row.py obpulse/schematic.py | $(VENV)
	$(call stage,$(PYTHON) -m obpulse.lef --block --out $@ $(STUDY_CELLS),study lef)

$(STUDY_KIT_EXTRACTED): build/extracted/%.spice:
	$(call stage,$(SIGNOFF) extract signoff/obpulse.toml $* --out build/signoff/extract-$*,extraction $*)

study: $(STUDY_RESULTS)

# one run writes every corner
$(STUDY_RESULTS) &: $(EXTRACTED) $(STUDY_EXTRACTED) $(STUDY_KIT_EXTRACTED) $(GDS) $(STUDY_GDS) obpulse/study.py obpulse/spice.py obpulse/measure.py obpulse/lef.py tech/row.toml | $(VENV)
	$(call stage,$(PYTHON) -m obpulse.study,study)

study-doc: build/doc/study.md

build/doc/study.md: $(STUDY_RESULTS) obpulse/study.py | $(VENV)
	$(call stage,$(PYTHON) -m obpulse.study doc,study document)

study-signoff: $(STUDY_GDS) build/lef/study.lef $(EXTRACTED) $(STUDY_KIT_EXTRACTED) build/doc/study.md
	$(call stage,$(SIGNOFF) run signoff/study.toml,study signoff)

# sizing runs write cells/CELL/CELL.spice and runs/sizing/CELL.md; they are not part of make all
SETUP_obp_dly_1 := cells/obp_dly_1/refine.toml

# each pass starts from the sizes of the pass before and takes the wiring of the layout drawn from them
size-%: cells/%/sizing.toml build/extracted/%.spice | $(VENV)
	$(PYTHON) -m obpulse.sizing $* --setup $(or $(SETUP_$*),cells/$*/sizing.toml) --seeded

SWEEP := 200 750 1500

size-study: $(EXTRACTED) $(STUDY_EXTRACTED) | $(VENV)
	for delay in $(SWEEP); do \
	  $(PYTHON) -m obpulse.sizing obp_dly_1 --target-ps $$delay --name obp_dly_d$$delay --keep-refused --seeded \
	    --extracted build/extracted/obp_dly_d$$delay.spice || exit 1; \
	  $(PYTHON) -m obpulse.sizing obp_ref_chain --target-ps $$delay --name obp_ref_chain_d$$delay --keep-refused --seeded \
	    --extracted build/extracted/obp_ref_chain_d$$delay.spice || exit 1; \
	done

pending:
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

unit: | $(VENV)
	$(call stage,$(PYTHON) -m pytest -q tests --ignore=tests/results,unit tests)

test: unit
	$(MAKE) all

views: build/lef/obp.lef $(LIBS) build/verilog/obp.v $(DATASHEETS) build/doc/study.md
	mkdir -p views/lib views/verilog doc/cells
	cp build/lef/obp.lef views/lef/obp.lef
	cp $(LIBS) views/lib/
	cp build/verilog/obp.v views/verilog/obp.v
	cp build/doc/cells/* doc/cells/
	cp build/doc/study.md doc/study.md

clean:
	rm -rf build/gds build/lef build/params build/signoff build/extracted build/char build/lib build/verilog build/doc build/study build/sizing build/window build/energy build/points
