# unflipped-rows: `make` builds every cell and view and runs signoff; `make check` is what CI runs.

PYTHON_BASE ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
LIBRARY := signoff/library.toml

phase = start=$$(date +%s); $(2); status=$$?; echo "phase $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all check venv cells template views extract trial trial-sweep signoff test pending clean

all: cells extract trial signoff

check:
	@$(call phase,build,$(MAKE) --no-print-directory cells)
	@$(call phase,extraction,$(MAKE) --no-print-directory extract)
	@$(call phase,device trial,$(MAKE) --no-print-directory trial)
	@$(call phase,tests,$(MAKE) --no-print-directory test)
	@$(call phase,signoff run,$(MAKE) --no-print-directory signoff)
	@$(MAKE) --no-print-directory pending

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cells: venv
	$(PYTHON) -m unflipped_rows.build
	$(PYTHON) -m unflipped_rows.views.sheet --out build/doc/template.rst

template: venv
	$(PYTHON) -m unflipped_rows.views.sheet --out doc/template.rst

views: cells
	mkdir -p views/lef
	cp build/lef/*.lef views/lef/

extract: cells
	$(SIGNOFF) extract $(LIBRARY)

trial: extract
	$(PYTHON) -m unflipped_rows.characterise.trial --netlist build/extracted/INV_1.spice --subckt INV_1 --out build/trial/extracted

# The schematic sweep behind the device choice; about 70 minutes on five cores, so not part of CI.
trial-sweep: venv
	$(PYTHON) -m unflipped_rows.characterise.trial --out build/trial/sweep

signoff: cells
	$(SIGNOFF) run $(LIBRARY)

test: venv
	$(PYTHON) -m pytest -q

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
