PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/zarza_tune.toml

.PHONY: all setup tune test unit signoff pending arrays reference-level lock-plot clean

all: tune

setup:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check numpy pytest

# main job: the whole channel locking to a 2 kHz reference at tt
tune:
	signoff sim $(MAIN) tune --corner tt --at fref=2000

# the open list is printed whatever the verdict, and the verdict decides the exit status
test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

arrays:
	$(PYTHON) tools/gen_arrays.py

# tuned f0 at 20 and 40 mV of reference, tt (a record, not a CI gate)
reference-level:
	signoff sim $(MAIN) tune --corner tt --at fref=2000 --at vref=0.02
	signoff sim $(MAIN) tune --corner tt --at fref=2000 --at vref=0.04

lock-plot:
	$(PYTHON) tools/plot_lock.py $(RUN) doc/lock_transient.png --title "tune bench, tt, 2 kHz reference, schematic"

clean:
	rm -rf build spec
