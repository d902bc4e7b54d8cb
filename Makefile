CELLS := obp_dly_1
PYTHON ?= build/venv/bin/python
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

GDS := $(CELLS:%=build/gds/%.gds)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)

stage = @start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all gds lef extract signoff pending unit test views clean

all: signoff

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

signoff: $(GDS) build/lef/obp.lef
	$(call stage,$(SIGNOFF) run signoff/obpulse.toml,signoff)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

unit: | $(VENV)
	$(call stage,$(PYTHON) -m pytest -q tests,unit tests)

test: unit
	$(MAKE) all

views: build/lef/obp.lef
	cp build/lef/obp.lef views/lef/obp.lef

clean:
	rm -rf build/gds build/lef build/params build/signoff build/extracted
