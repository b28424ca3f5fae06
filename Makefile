# Reference oscillator: set-up, tests and sign-off

PYTHON := build/venv/bin/python
SIGNOFF := signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup test osc signoff pending check clean

setup: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PYTHON)

test: $(PYTHON)
	$(PYTHON) -m unittest discover -s tests -v

osc: $(PYTHON)
	$(SIGNOFF) sim signoff/refosc.toml osc --corner typ

signoff: $(PYTHON)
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
