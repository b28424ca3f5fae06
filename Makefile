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

.PHONY: setup test layout pictures osc signoff pending check clean plots pushing logic-table settled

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

# Crossing corners, outside CI
CROSSINGS := x1 x2 x3 x4 x5 x6
CROSSING_BENCHES := gm tail tank osc startup buffer stress
CROSSING_TUNE := x1 x2
CROSSING_LOGS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/signoff/crossing_$(corner)_$(bench).log))
CROSSING_TUNE_LOGS := $(foreach corner,$(CROSSING_TUNE),build/signoff/crossing_$(corner)_tune.log)
crossing_corner = $(word 1,$(subst _, ,$(1)))
crossing_bench = $(word 2,$(subst _, ,$(1)))
crossing_config = benches/crossings/$(if $(filter gm tail tank,$(1)),refosc_$(1),refosc).toml
crossing_command = $(SIGNOFF) sim $(call crossing_config,$(call crossing_bench,$(1))) $(call crossing_bench,$(1)) --corner $(call crossing_corner,$(1))$(if $(filter osc,$(call crossing_bench,$(1))), --samples 0) --out build/signoff/crossing_$(1)

.PHONY: crossings crossing-runs

# The sub-make runs two benches at a time, and each tune run waits for every other run
crossings: $(PYTHON) layout
	rm -f build/signoff/crossing_*.log
	$(MAKE) -j2 crossing-runs
	python3 benches/crossings/table.py doc/crossings.rst $(CROSSING_LOGS) $(CROSSING_TUNE_LOGS)

crossing-runs: $(CROSSING_LOGS) $(CROSSING_TUNE_LOGS)

$(CROSSING_TUNE_LOGS): | $(CROSSING_LOGS)
build/signoff/crossing_x2_tune.log: | build/signoff/crossing_x1_tune.log

# Keep a run's printed figures and exit status beside its folder, which signoff empties first:
# $(1) names the set of runs, $(2) is the command
define kept_run
@mkdir -p $(@D)
@echo "$(1): $(2)"
@echo "$(2)" > $@.part
@$(2) >> $@.part 2>&1; echo "exit status $$?" >> $@.part
@mv $@.part $@
@echo "$(1): $* done"
endef

build/signoff/crossing_%.log:
	$(call kept_run,crossings,$(call crossing_command,$*))

# Datasheet plots and the tuning gain table from the run that make signoff leaves, outside CI
plots: $(PYTHON)
	build/venv/bin/pip install --no-cache-dir --quiet -r requirements-plots.txt
	$(PYTHON) doc/plots.py build/signoff/refosc

# The logic testbench's oscillator table from the model bench's frequencies in that run
logic-table: $(PYTHON)
	$(PYTHON) benches/logic/model_freq.py build/signoff/refosc benches/logic/model_freq.json
	$(PYTHON) benches/logic/table.py benches/logic/model_freq.json

# Supply pushing of the osc bench, outside CI
PUSHING := vdd3v0 vdd3v3 vdd3v6
PUSHING_LOGS := $(foreach corner,$(PUSHING),build/signoff/pushing_$(corner).log)
pushing_command = $(SIGNOFF) sim benches/pushing/refosc.toml osc --corner $(1) --samples 0 --out build/signoff/pushing_$(1)

# The runs go one at a time, each log keeping its exit status beside its figures
pushing: $(PYTHON) layout
	rm -f $(PUSHING_LOGS)
	$(MAKE) $(PUSHING_LOGS)
	python3 benches/pushing/table.py doc/pushing_table.rst $(PUSHING_LOGS)

build/signoff/pushing_%.log:
	$(call kept_run,pushing,$(call pushing_command,$*))

# The model bench with 1.6 us transistor runs, read after the bias has settled, outside CI
SETTLED := typ slow fast
SETTLED_LOGS := $(foreach corner,$(SETTLED),build/signoff/settled_$(corner).log)
settled_command = $(SIGNOFF) sim benches/settled/refosc.toml settled --corner $(1) --out build/signoff/settled_$(1)

# The runs go one at a time, each up to four single-thread decks
settled: $(PYTHON) layout
	rm -f $(SETTLED_LOGS)
	$(MAKE) $(SETTLED_LOGS)

build/signoff/settled_%.log:
	$(call kept_run,settled,$(call settled_command,$*))
