PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/zarza_tune.toml

.PHONY: all setup tune test unit signoff pending arrays layout layout-png cpu-time results reference-level levels match dropout lock-plot crossings crossings-table clean

all: tune

setup:
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

# main job: the whole channel locking to a 2 kHz reference at tt, one run that prints its figures;
# rows that miss are the verdict of make test, so only a run that gave no figures fails here
tune: layout
	@mkdir -p build
	@signoff sim $(MAIN) tune --corner tt --at fref=2000 --samples 0 --out build/tune | tee build/tune.txt
	@grep -q "^tune tt.* settled=" build/tune.txt

# the open list is printed whatever the verdict, and the verdict decides the exit status
test: unit
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

arrays:
	$(PYTHON) tools/gen_arrays.py

# the drawn core, from the kit's device generators; Magic leaves a failed script at its prompt and
# exits 0, so the last line that the script prints is what tells a finished run
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1; \
	grep "^core drawn" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@

# the layout's picture for the README, with the kit's layer colours (KLayout's Python module)
PYTHON_EXE ?= python3
layout-png: build/layout/core.gds
	$(PYTHON_EXE) tools/layout_png.py build/layout/core.gds doc/core_layout.png

# points, Newton iterations and CPU time of one tune run at tt, 2 kHz, on one ngspice thread
cpu-time: layout
	@mkdir -p build
	signoff sim $(MAIN) tune --corner tt --at fref=2000 --samples 0 --out build/cpu-time > build/cpu-time.txt || true
	$(PYTHON) tools/cpu_time.py build/cpu-time/spec/tune/tt_fref_*/run.log

# the README's results table from the last signoff run of each configuration
results:
	$(PYTHON) tools/results_table.py $(CONFIGS)

# tuned f0 at 20 and 40 mV of reference, tt (a record, not a CI gate)
reference-level: layout
	signoff sim $(MAIN) tune --corner tt --at fref=2000 --at vref=0.02 --samples 0 --out build/reference-level-20
	signoff sim $(MAIN) tune --corner tt --at fref=2000 --at vref=0.04 --samples 0 --out build/reference-level-40

# level plan: slave levels, fine range, drive and THD, with the noise bench, at every corner (a record)
LEVEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
levels: layout
	@mkdir -p build/levels
	@for corner in $(LEVEL_CORNERS); do \
	  signoff sim $(MAIN) levels --corner $$corner --samples 0 --out build/levels/levels_$$corner | tee build/levels/levels_$$corner.txt; \
	  signoff sim $(MAIN) noise --corner $$corner --samples 0 --out build/levels/noise_$$corner | tee build/levels/noise_$$corner.txt; \
	done

# relock after a 10 ms reference dropout at ss_hot, 3 kHz, 20 mV of reference (a record, not a CI gate);
# SAMPLES=5 adds that many mismatch samples, two runs at a time
SAMPLES ?= 0
dropout: layout
	@mkdir -p build
	@signoff sim $(MAIN) tune -j 2 --corner ss_hot --at fref=3000 --at vref=0.02 --at tdrop=0.01 \
	  --samples $(SAMPLES) --out build/dropout | tee build/dropout.txt
	@grep -H -E "^(lock_ms|relocked|relock_ms|drop_dvs_mv|drop_dvs_pct|drop_dvm_mv|settled|f0_error_pct) = " \
	  build/dropout/spec/tune/*/post.log
	@grep -q "^relocked = " build/dropout/spec/tune/*/post.log

# master against slave f0 at a frozen vcf, tt: plain, then eight fixed seeds two runs at a time
match: layout
	@mkdir -p build
	signoff sim $(MAIN) match --corner tt --samples 0 --out build/match > build/match.txt; status=$$?; cat build/match.txt; exit $$status
	$(PYTHON) tools/match_spread.py build/match/spec/match/tt/run.sp build/match/seeds --seeds 8 --jobs 2 > build/match_spread.txt; \
	status=$$?; cat build/match_spread.txt; exit $$status

lock-plot:
	$(PYTHON) tools/plot_lock.py $(RUN) doc/lock_transient.png --title "tune bench, tt, 2 kHz reference, schematic"

# each block's shortest bench once at the crossings of the specification's ranges, two runs at a time
# (a record, not a CI gate); the set starts afresh so that its table never mixes two revisions
CROSSING_CORNERS := ss_cold_vmax ff_hot_vmin ff_rc_high ss_rc_low
CROSSING_BENCHES := bias biquad core pd startup integrator noise psrr stability
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)-$(corner).txt))

crossings: layout
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@$(MAKE) --no-print-directory -j2 $(CROSSING_RUNS)

build/crossings/%.txt:
	@bench=$(firstword $(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); \
	config=benches/crossings.toml; [ $$bench = core ] && config=benches/crossings_core.toml; \
	echo "== $$bench at $$corner"; start=$$(date +%s); \
	signoff sim $$config $$bench --corner $$corner --samples 0 --out build/crossings/$* > $@.part 2>&1; \
	echo "exit $$? after $$(( $$(date +%s) - start )) s" >> $@.part; mv $@.part $@

crossings-table:
	@$(PYTHON) tools/crossings_table.py --config benches/crossings.toml --config benches/crossings_core.toml \
	  $(CROSSING_CORNERS:%=--corner %) \
	  $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),$(corner)=build/crossings/$(bench)-$(corner)/spec))

clean:
	rm -rf build spec
