# ------------------------------------------------------------------------------
# Makefile          benches, tests and sign-off of kurbel-tx
# ------------------------------------------------------------------------------

CONFIG  := signoff/kurbel_tx.toml
CORNER  ?= tt
WL      ?= 1
MODE    ?= near
DRIVER  ?= off
CORNERS := tt ss ff

# Python steps run in build/venv, which make creates from requirements.txt,
# and the benches that signoff starts as "python3 ..." find it first on PATH.
VENV         := build/venv
REQUIREMENTS := requirements.txt
RUNS         := build/signoff
SYSTEM_PATH  := $(PATH)
ifeq ($(filter $(abspath $(VENV))/bin,$(subst :, ,$(PATH))),)
export PATH  := $(abspath $(VENV))/bin:$(PATH)
endif
PYTHON       ?= $(abspath $(VENV))/bin/python3
SIMRUN        = $(PYTHON) benches/simrun.py

.PHONY: help lane loopback model wake zcomp zcal zloop logic reset flow layout-png budget channel ser84 driver ring \
        crossed margin-scan wireload2x datasheet model-binary test check signoff-run pending corner-ok mode-ok

help:
	@echo "make lane [CORNER=tt|ss|ff] [WL=1|2]    PRBS7 lane through the channel with the logic's codes (transistors)"
	@echo "make loopback MODE=near DRIVER=off|on   near-end serial loopback (transistors)"
	@echo "make loopback MODE=digital              digital loopback inside the logic (Verilator)"
	@echo "make model [CORNER=...] [WL=...] [SKEW=ps]  bring-up, calibration, FIR search and wake on the model, driver at its codes"
	@echo "make wake [CORNER=...] [WL=...]         wake from idle on the model alone, in word clocks"
	@echo "make zcomp [CORNER=...] [WL=...]        comparator offset after trim, 16 mismatch seeds"
	@echo "make zcal [CORNER=...] [WL=...]         replica on transistors, the logic's calibration on the model"
	@echo "make zloop [CORNER=...] [WL=...]        the logic's calibration closed on the transistor replica (d_cosim)"
	@echo "make logic | reset                      logic bench (Verilator) and reset test (Icarus)"
	@echo "make flow                               tx_logic through the stock OpenROAD flow (about 18 CPU minutes)"
	@echo "make layout-png                         doc/layout.png from the routed layout of make flow"
	@echo "make budget                             energy and signal budget (numpy)"
	@echo "make ser84 | driver | channel [CORNER=...]  block benches"
	@echo "make margin-scan [CORNER=...] [WL=...] [PRE=0..7]  pass/fail map of swing and post and the bathtub (model)"
	@echo "make wireload2x [BENCHES=\"model driver\"] [JOBS=4]  every bench at ss with doubled wire load, margin table"
	@echo "make ring | crossed                     slow-corner ring oscillator; block benches at crossed corners (about 2 CPU hours)"
	@echo "make datasheet [RUN=DIR] [RUN_NOTE=...] doc/datasheet.md and its plots from a sign-off run folder"
	@echo "make test                               unit tests"
	@echo "make venv                               Python environment build/venv from requirements.txt (every target makes it)"
	@echo "make check                              unit tests, whole sign-off run, pending list, CPU total"

# ------------------------------------------------------------------------------
# Argument checks
# ------------------------------------------------------------------------------

corner-ok:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac

mode-ok:
	@case "$(MODE)" in near|digital) ;; \
	  *) echo "unknown MODE '$(MODE)': use near or digital"; exit 2;; esac
	@case "$(DRIVER)" in on|off) ;; \
	  *) echo "unknown DRIVER '$(DRIVER)': use off or on"; exit 2;; esac

# ------------------------------------------------------------------------------
# Benches at one corner
# ------------------------------------------------------------------------------

# Each run has its own signoff folder, named by target, corner and wire load,
# and prints the decks' progress while it runs.

lane: corner-ok kit-ok model-binary
	$(SIMRUN) --out $(RUNS)/lane-$(CORNER)-wl$(WL) --answer lane -- \
	  signoff sim $(CONFIG) lane --corner $(CORNER) --at wl=$(WL)

loopback: corner-ok mode-ok
ifeq ($(MODE),digital)
	$(PYTHON) benches/logic.py --case digital_loopback --dir build/logic/digital
else
	LOOPBACK_DRIVER=$(DRIVER) $(SIMRUN) --out $(RUNS)/loopback-$(CORNER)-wl$(WL)-driver-$(DRIVER) \
	  --answer loopback -- signoff sim $(CONFIG) loopback --corner $(CORNER) --at wl=$(WL)
endif

# SKEW delays ck90 by that many ps in the decks behind the model, for design work.
model: corner-ok kit-ok model-binary
	$(if $(SKEW),LANE_SKEW_PS=$(SKEW)) $(SIMRUN) --out $(RUNS)/model-$(CORNER)-wl$(WL)$(if $(SKEW),-skew$(SKEW)) -- \
	  signoff sim $(CONFIG) model --corner $(CORNER) --at wl=$(WL)

wake: corner-ok kit-ok model-binary
	$(PYTHON) benches/wake.py --corner $(CORNER) --wl $(WL)

zcomp: corner-ok kit-ok
	$(SIMRUN) --out $(RUNS)/zcomp-$(CORNER)-wl$(WL) -- \
	  signoff sim $(CONFIG) zcomp --corner $(CORNER) --at wl=$(WL)

zcal: corner-ok kit-ok model-binary
	$(SIMRUN) --out $(RUNS)/zcal-$(CORNER)-wl$(WL) -- \
	  signoff sim $(CONFIG) zcal --corner $(CORNER) --at wl=$(WL)

zloop: corner-ok kit-ok
	$(SIMRUN) --out $(RUNS)/zloop-$(CORNER)-wl$(WL) -- \
	  signoff sim $(CONFIG) zloop --corner $(CORNER) --at wl=$(WL)

logic:
	$(SIMRUN) --out $(RUNS)/logic -- signoff sim $(CONFIG) logic --corner tt

reset:
	$(SIMRUN) --out $(RUNS)/reset -- signoff sim $(CONFIG) reset --corner tt

# The flow runs in build/flow and ends on one line of its figures.
FLOW_RUN := build/flow
FLOW_GDS := $(FLOW_RUN)/orfs/results/asap7/tx_logic/base/6_final.gds

flow:
	$(PYTHON) benches/flow.py --dir $(FLOW_RUN)

layout-png:
	@test -f $(FLOW_GDS) || { echo "no routed layout $(FLOW_GDS): run make flow first"; exit 2; }
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE names no Python with the klayout module"; exit 2; }
	$(PYTHON_EXE) benches/layoutpng.py --gds $(FLOW_GDS) --out doc/layout.png

budget:
	$(PYTHON) benches/budget.py

channel: kit-ok
	$(SIMRUN) --out $(RUNS)/channel -- signoff sim $(CONFIG) channel --corner tt

ser84: corner-ok kit-ok
	$(PYTHON) benches/ser84.py --corner $(CORNER) --wl $(WL)

driver: corner-ok kit-ok
	$(PYTHON) benches/driver.py --corner $(CORNER) --wl $(WL)

ring: kit-ok
	$(PYTHON) benches/ring.py

crossed: kit-ok
	$(PYTHON) benches/crossed.py

wireload2x: kit-ok
	$(PYTHON) benches/wireload2x.py --jobs $(or $(JOBS),4) $(foreach bench,$(BENCHES),--bench $(bench))

margin-scan: corner-ok kit-ok model-binary
	$(PYTHON) benches/marginscan.py --corner $(CORNER) --wl $(WL) $(if $(PRE),--pre $(PRE))

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

RUN      ?= build/signoff/kurbel_tx
RUN_NOTE ?=

datasheet: venv
	$(PYTHON) benches/datasheet.py --run $(RUN) --note "$(RUN_NOTE)"

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

model-binary: venv
	$(PYTHON) benches/model.py --prebuild

test: kit-ok model-binary
	$(PYTHON) -m pytest -q tests

check:
	@$(PYTHON) benches/cputime.py $(MAKE) --no-print-directory signoff-run

signoff-run: test
	signoff run $(CONFIG); status=$$?; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

.PHONY: venv kit-ok

ifeq ($(MODE),near)
loopback: kit-ok
endif
check: kit-ok venv
lane loopback model wake zcomp zcal zloop logic reset flow budget channel ser84 driver ring crossed wireload2x \
margin-scan test: venv

venv: $(VENV)/installed

# python3 from the PATH without build/venv creates it, because the python3
# of a half-made environment may not run.
$(VENV)/installed: $(REQUIREMENTS)
	@PATH='$(SYSTEM_PATH)' python3 benches/venvsetup.py $(VENV) $(REQUIREMENTS)

kit-ok:
	@python3 benches/kitcells.py
