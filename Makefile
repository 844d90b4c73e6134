# odslice: `make all` sets up and runs the main job; `make test` runs the tests (what CI runs).
PYTHON ?= python3.11
VENV   := .venv
BIN    := $(VENV)/bin
JOBS   ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python

.PHONY: all venv build lef verilog pex func drc lvs char char-ff char-150 levelshifters temperature sweep block datasheets kit-compare crowbar drivers drivers-ff drivers-150 driver-lib padslice orfs-platform orfs readme test clean

# the main job: every committed view and report regenerated (git status stays clean when nothing changed)
all: venv build lef drc lvs pex func char char-ff char-150 levelshifters verilog block datasheets kit-compare temperature crowbar drivers driver-lib

venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip "setuptools>=70.1"
	$(BIN)/pip install -q -e .
	touch $@

build: venv
	$(BIN)/odslice tech check
	$(BIN)/odslice build --all --jobs $(JOBS)

lef: build
	$(BIN)/python -c "from odslice.views import lef; lef.write_lef(); lef.write_driver_lef()"

verilog: char
	$(BIN)/python -m odslice.views.verilog

pex: build
	$(BIN)/python -m odslice.verify.pex --jobs $(JOBS)

func: pex
	$(BIN)/python -m odslice.verify.function --jobs $(JOBS)

drc: build
	$(BIN)/odslice drc --batch --jobs $(JOBS)

lvs: build
	$(BIN)/odslice lvs --all --jobs $(JOBS)

char: pex
	$(BIN)/odslice char --corner tt_27 --corner ss_125 --jobs $(JOBS)

char-ff: pex
	$(BIN)/odslice char --corner ff_m40 --jobs $(JOBS)

char-150: pex
	$(BIN)/odslice char --corner ss_150 --jobs $(JOBS)

# level shifters: function at the stress corners, VDD min, DCD, power sequencing -> reports/levelshifters.{md,json}
levelshifters: pex
	$(BIN)/python -m odslice.reports.levelshifters --jobs $(JOBS)

temperature: pex
	$(BIN)/python -m odslice.reports.temperature --jobs $(JOBS)

sweep: pex
	$(BIN)/odslice sweep NOR3_X1 --temps=-40,27,125,150

block: build
	$(BIN)/odslice block demo_predrv

# OpenROAD-flow-scripts: the platform folder (build/orfs/platform), and one small design through ORFS to its final
# GDS, then the kit DRC and LVS of that GDS (build/orfs/runs/gate_row/)
orfs-platform: build
	$(BIN)/odslice orfs-platform

orfs: build
	$(BIN)/odslice orfs-run tests/cases/rtl/gate_row.v --period 5

datasheets: pex levelshifters
	$(BIN)/python -m odslice.views.datasheet

kit-compare: char
	$(BIN)/python -m odslice.reports.kitcompare

crowbar: pex
	$(BIN)/python -m odslice.char.crowbar

drivers: pex
	$(BIN)/python -m odslice.char.driverbench

driver-lib: pex
	$(BIN)/python -m odslice.char.driverlib --jobs $(JOBS)

# the pad slice: INVDRV_X8 below PREDRV_X8, one pad pitch wide, routed; DRC, LVS, STA (build/padslice/)
padslice: lef
	$(BIN)/python -m odslice.block.padslice

drivers-ff: pex
	$(BIN)/python -m odslice.char.driverbench --corner ff_m40 --out build/drivers/drivers_ff_m40.md

drivers-150: pex
	$(BIN)/python -m odslice.char.driverbench --corner ss_150 --out build/drivers/drivers_ss_150.md

readme: venv
	$(BIN)/python -c "from odslice.views import readme; readme.main()"
	$(BIN)/python -m odslice.reports.budget

test: venv
	$(BIN)/python -m pytest -x -q -p no:cacheprovider --durations=25 tests

clean:
	rm -rf build
