PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/zarza_tune.toml

.PHONY: all setup tune test unit signoff pending arrays cpu-time results reference-level levels match lock-plot clean

all: tune

setup:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

# main job: the whole channel locking to a 2 kHz reference at tt, one run that prints its figures;
# rows that miss are the verdict of make test, so only a run that gave no figures fails here
tune:
	@mkdir -p build
	@signoff sim $(MAIN) tune --corner tt --at fref=2000 --samples 0 --out build/tune | tee build/tune.txt
	@grep -q "^tune tt.* settled=" build/tune.txt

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

# points, Newton iterations and CPU time of one tune run at tt, 2 kHz, on one ngspice thread
cpu-time:
	@mkdir -p build
	signoff sim $(MAIN) tune --corner tt --at fref=2000 --samples 0 --out build/cpu-time > build/cpu-time.txt || true
	$(PYTHON) tools/cpu_time.py build/cpu-time/spec/tune/tt_fref_*/run.log

# the README's results table from the last signoff run of the main configuration
results:
	$(PYTHON) tools/results_table.py $(MAIN)

# tuned f0 at 20 and 40 mV of reference, tt (a record, not a CI gate)
reference-level:
	signoff sim $(MAIN) tune --corner tt --at fref=2000 --at vref=0.02 --samples 0 --out build/reference-level-20
	signoff sim $(MAIN) tune --corner tt --at fref=2000 --at vref=0.04 --samples 0 --out build/reference-level-40

# level plan: slave levels, fine range, drive and THD, with the noise bench, at every corner (a record)
LEVEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
levels:
	@mkdir -p build/levels
	@for corner in $(LEVEL_CORNERS); do \
	  signoff sim $(MAIN) levels --corner $$corner --samples 0 --out build/levels/levels_$$corner | tee build/levels/levels_$$corner.txt; \
	  signoff sim $(MAIN) noise --corner $$corner --samples 0 --out build/levels/noise_$$corner | tee build/levels/noise_$$corner.txt; \
	done

# master against slave f0 at a frozen vcf, tt: plain, then eight fixed seeds two runs at a time
match:
	@mkdir -p build
	signoff sim $(MAIN) match --corner tt --samples 0 --out build/match > build/match.txt; status=$$?; cat build/match.txt; exit $$status
	$(PYTHON) tools/match_spread.py build/match/spec/match/tt/run.sp build/match/seeds --seeds 8 --jobs 2 > build/match_spread.txt; \
	status=$$?; cat build/match_spread.txt; exit $$status

lock-plot:
	$(PYTHON) tools/plot_lock.py $(RUN) doc/lock_transient.png --title "tune bench, tt, 2 kHz reference, schematic"

clean:
	rm -rf build spec
