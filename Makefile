# unflipped-rows: `make` builds every cell and view and runs signoff; `make check` is what CI runs.

PYTHON_BASE ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
LIBRARY := signoff/library.toml
CELLS := INV_1 TAP FILL_1 DLRTP_DICE
CORNERS := tt_025C_0v50 ss_025C_0v50 ff_025C_0v50
TYPICAL_LIB := build/lib/unflipped_rows__tt_025C_0v50.lib

PICTURED := DLRTP_DICE
BUILD_CELLS = $(PYTHON) -m unflipped_rows.build && $(PYTHON) -m unflipped_rows.views.sheet --out build/doc/template.rst \
	&& $(PYTHON) -m unflipped_rows.views.picture $(PICTURED) --out build/doc/pictures
ISLANDS = $(PYTHON) -m unflipped_rows.hardening.islands
EXTRACT = $(SIGNOFF) extract $(LIBRARY)
TRIAL = $(PYTHON) -m unflipped_rows.characterise.trial --netlist build/extracted/INV_1.spice --subckt INV_1 --out build/trial/extracted
CHARACTERISE = $(PYTHON) -m unflipped_rows.characterise.run $(CELLS) \
	&& $(PYTHON) -m unflipped_rows.views.liberty $(CELLS) --corners $(CORNERS) \
	&& $(PYTHON) -m unflipped_rows.views.verilog $(CELLS) --lib $(TYPICAL_LIB)
TEST = $(PYTHON) -m pytest -q
SIGNOFF_RUN = $(SIGNOFF) run $(LIBRARY)
PLATFORM = $(PYTHON) -m unflipped_rows.flow.platform
BLOCK = rm -rf build/block && mkdir -p build/block \
	&& TMPDIR=/tmp yosys -q -l build/block/1_synth.log -c flow/block/synth.tcl \
	&& { openroad -no_init -exit flow/block/pnr.tcl > build/block/pnr.log 2>&1 || { tail -20 build/block/pnr.log; exit 1; }; }
COMPARE_LATCH = $(SIGNOFF) extract $(LIBRARY) sky130_fd_sc_hd__dlrtp_1 \
	&& $(PYTHON) -m unflipped_rows.characterise.compare_latch --out doc/dlrtp_dice_beside_kit.rst
STA = rm -f build/block/sta_*.rpt build/block/hold_*.rpt build/block/latch_*.rpt build/block/limits_*.rpt \
	&& sta -no_init -exit flow/block/sta.tcl > build/block/sta.log 2>&1 && grep -A3 "^Startpoint .*Slack" build/block/sta.log \
	&& $(PYTHON) -m unflipped_rows.flow.timing build/block --corners tt ss ff

phase = start=$$(date +%s); $(2); status=$$?; echo "phase $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all check venv cells islands template pictures views extract trial trial-sweep storage-devices liberty platform block sta compare compare-latch signoff test pending clean

all: venv
	$(BUILD_CELLS)
	$(ISLANDS)
	$(EXTRACT)
	$(TRIAL)
	$(CHARACTERISE)
	$(PLATFORM)
	$(BLOCK)
	$(STA)
	$(SIGNOFF_RUN)

check: venv
	@$(call phase,build,$(BUILD_CELLS))
	@$(call phase,islands,$(ISLANDS))
	@$(call phase,extraction,$(EXTRACT))
	@$(call phase,device trial,$(TRIAL))
	@$(call phase,characterisation,$(CHARACTERISE))
	@$(call phase,platform,$(PLATFORM))
	@$(call phase,block,$(BLOCK))
	@$(call phase,timing,$(STA))
	@$(call phase,tests,$(TEST))
	@$(call phase,signoff run,$(SIGNOFF_RUN))
	@$(MAKE) --no-print-directory pending

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

cells: venv
	$(BUILD_CELLS)

# island check of every cell that has a layout and [groups]
islands: cells
	$(ISLANDS)

template: venv
	$(PYTHON) -m unflipped_rows.views.sheet --out doc/template.rst

# pictures of the drawn cells for the cells document
pictures: cells
	$(PYTHON) -m unflipped_rows.views.picture $(PICTURED) --out doc/pictures

extract: cells
	$(EXTRACT)

trial: extract
	$(TRIAL)

# The schematic sweep behind the device choice; about 55 minutes on eight cores, so not part of CI.
trial-sweep: venv
	$(PYTHON) -m unflipped_rows.characterise.trial --out build/trial/sweep

# Storage-cell devices by write, hold and reset under mismatch, on the DLRTP_DICE schematic; not part of CI.
storage-devices: venv
	$(PYTHON) -m unflipped_rows.characterise.storage_devices --out build/storage_devices

liberty: extract
	$(CHARACTERISE)

platform: liberty
	$(PLATFORM)

# Yosys and OpenROAD: the routed block in build/block
block: platform
	$(BLOCK)

sta: block
	$(STA)

views: liberty
	mkdir -p views/lef views/lib views/verilog
	cp build/lef/*.lef views/lef/
	cp build/lib/*.lib views/lib/
	cp build/verilog/*.v views/verilog/

compare: liberty
	$(SIGNOFF) extract $(LIBRARY) sky130_fd_sc_hd__inv_1
	$(PYTHON) -m unflipped_rows.characterise.compare --out doc/inv_1_beside_kit.rst
	$(COMPARE_LATCH)

# the latches alone, at one point, without the library's tables
compare-latch: extract
	$(COMPARE_LATCH)

signoff: liberty
	$(SIGNOFF_RUN)

test: venv
	$(TEST)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
