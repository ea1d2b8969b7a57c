# ------------------------------------------------------------------------------
# Makefile          benches, tests and sign-off of kurbel-tx
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/kurbel_tx.toml
CORNER  ?= tt
MODE    ?= near
DRIVER  ?= off
CORNERS := tt ss ff

.PHONY: lane loopback ser84 driver channel test check pending help

help:
	@echo "make lane [CORNER=tt|ss|ff]            PRBS7 lane through the channel (transistors)"
	@echo "make loopback MODE=near DRIVER=off     near-end serial loopback, driver off (transistors)"
	@echo "make ser84 | driver | channel [CORNER=...]  block benches"
	@echo "make test                              unit tests"
	@echo "make check                             unit tests, whole sign-off run, pending list"

# ------------------------------------------------------------------------------
# Argument checks
# ------------------------------------------------------------------------------

corner-ok:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER '$(CORNER)': use one of $(CORNERS)"; exit 2;; esac

mode-ok:
	@case "$(MODE)" in \
	  near) ;; \
	  digital) echo "MODE=digital runs inside the logic, which is not built yet (see signoff/pending)"; exit 2;; \
	  *) echo "unknown MODE '$(MODE)': use near or digital"; exit 2;; esac
	@case "$(DRIVER)" in \
	  off) ;; \
	  *) echo "unknown DRIVER '$(DRIVER)': near-end loopback runs with DRIVER=off"; exit 2;; esac

# ------------------------------------------------------------------------------
# Benches at one corner
# ------------------------------------------------------------------------------

lane: corner-ok
	signoff sim $(CONFIG) lane --corner $(CORNER) --at wl=1

loopback: corner-ok mode-ok
	signoff sim $(CONFIG) loopback --corner $(CORNER) --at wl=1

channel:
	signoff sim $(CONFIG) channel --corner tt

ser84: corner-ok
	$(PYTHON) benches/ser84.py --corner $(CORNER) --wl $(or $(WL),1)

driver: corner-ok
	$(PYTHON) benches/driver.py --corner $(CORNER) --wl $(or $(WL),1)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG); status=$$?; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending
