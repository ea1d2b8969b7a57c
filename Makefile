# ------------------------------------------------------------------------------
# Makefile          benches, tests and sign-off of kurbel-tx
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/kurbel_tx.toml
CORNER  ?= tt
MODE    ?= near
DRIVER  ?= off
CORNERS := tt ss ff

.PHONY: help lane loopback model wake zcomp zcal logic reset budget channel ser84 driver ring crossed \
        margin-scan wireload2x datasheet model-binary test check signoff-run pending corner-ok mode-ok

help:
	@echo "make lane [CORNER=tt|ss|ff]             PRBS7 lane through the channel with the logic's codes (transistors)"
	@echo "make loopback MODE=near DRIVER=off|on   near-end serial loopback (transistors)"
	@echo "make loopback MODE=digital              digital loopback inside the logic (Verilator)"
	@echo "make model [CORNER=...]                 bring-up, calibration, FIR search and wake on the model"
	@echo "make wake [CORNER=...]                  wake from idle on the model, in word clocks"
	@echo "make zcomp [CORNER=...]                 comparator offset after trim, 16 mismatch seeds"
	@echo "make zcal [CORNER=...]                  replica on transistors, the logic's calibration on the model"
	@echo "make logic | reset                      logic bench (Verilator) and reset test (Icarus)"
	@echo "make budget                             energy and signal budget (numpy)"
	@echo "make ser84 | driver | channel [CORNER=...]  block benches"
	@echo "make wireload2x [BENCHES=\"model driver\"] [JOBS=4]  every bench at ss with doubled wire load, margin table"
	@echo "make ring | crossed                     slow-corner ring oscillator; block benches at crossed corners (about 2 CPU hours)"
	@echo "make test                               unit tests"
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

lane: corner-ok model-binary
	signoff sim $(CONFIG) lane --corner $(CORNER) --at wl=1

loopback: corner-ok mode-ok
ifeq ($(MODE),digital)
	$(PYTHON) benches/logic.py --case digital_loopback --dir build/logic/digital
else
	LOOPBACK_DRIVER=$(DRIVER) signoff sim $(CONFIG) loopback --corner $(CORNER) --at wl=1
endif

model: corner-ok model-binary
	signoff sim $(CONFIG) model --corner $(CORNER)

wake: corner-ok model-binary
	@mkdir -p build; signoff sim $(CONFIG) model --corner $(CORNER) > build/wake.log; status=$$?; \
	grep -E "wake_cycles|row wake_time|pre =|post =|zcode_p" build/wake.log; exit $$status

zcomp: corner-ok
	signoff sim $(CONFIG) zcomp --corner $(CORNER)

zcal: corner-ok model-binary
	signoff sim $(CONFIG) zcal --corner $(CORNER)

logic:
	signoff sim $(CONFIG) logic --corner tt

reset:
	signoff sim $(CONFIG) reset --corner tt

budget:
	$(PYTHON) benches/budget.py

channel:
	signoff sim $(CONFIG) channel --corner tt

ser84: corner-ok
	$(PYTHON) benches/ser84.py --corner $(CORNER) --wl $(or $(WL),1)

driver: corner-ok
	$(PYTHON) benches/driver.py --corner $(CORNER) --wl $(or $(WL),1)

ring:
	$(PYTHON) benches/ring.py

crossed:
	$(PYTHON) benches/crossed.py

wireload2x:
	$(PYTHON) benches/wireload2x.py --jobs $(or $(JOBS),4) $(foreach bench,$(BENCHES),--bench $(bench))

margin-scan datasheet:
	@echo "make $@ is not built yet (see signoff/pending)"; exit 2

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

model-binary:
	$(PYTHON) benches/model.py --prebuild

test: model-binary
	$(PYTHON) -m pytest -q tests

check:
	@$(PYTHON) benches/cputime.py $(MAKE) --no-print-directory signoff-run

signoff-run: test
	signoff run $(CONFIG); status=$$?; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending
