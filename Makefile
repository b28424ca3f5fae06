# Reference oscillator: set-up, tests and sign-off

PYTHON := build/venv/bin/python
SIGNOFF := signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/refosc_*.tcl))
EXTRACTED := $(patsubst build/layout/%.gds,build/extracted/%.spice,$(LAYOUTS))
MERGED := $(patsubst build/layout/%.gds,build/extracted/merged/%.spice,$(LAYOUTS))
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: setup test layout pictures osc signoff pending check clean

setup: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PYTHON)

test: $(PYTHON)
	$(PYTHON) -m unittest discover -s tests -v

layout: $(LAYOUTS) $(EXTRACTED) $(MERGED)

# Magic exits 0 after a script error, so check that the script wrote its GDS
build/layout/%.gds: layout/%.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

# signoff extract writes the netlist that a cell's extracted key names, so Magic's own comes
# from a copy of the configuration without those keys
build/extracted/refosc.magic.toml: signoff/refosc.toml
	mkdir -p $(@D)
	sed '/^[[:space:]]*extracted[[:space:]]*=/d' $< > $@

build/extracted/%.spice: build/layout/%.gds spice/%.sp build/extracted/refosc.magic.toml
	$(SIGNOFF) extract build/extracted/refosc.magic.toml $*

# The benches simulate the merged netlist, named by each cell's extracted key
build/extracted/merged/%.spice: build/extracted/%.spice layout/merge.py
	python3 layout/merge.py $< $@

pictures: $(patsubst build/layout/%.gds,doc/layout_%.png,$(LAYOUTS))

doc/layout_%.png: build/layout/%.gds layout/picture.py
	$(KLAYOUT_PYTHON) layout/picture.py $< $@

osc: $(PYTHON) layout
	$(SIGNOFF) sim signoff/refosc.toml osc --corner typ

signoff: $(PYTHON) layout
	@for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
