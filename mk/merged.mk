# The drawn core's extraction with its fingers merged, and its recorded side-by-side.
#
#   make merged             build/extracted/slodrive_core_merged.spice: Magic's C-only extraction (signoff
#                           extract on signoff/slodrive_core.toml, which keeps Magic's own netlist) with each
#                           group of equal MOS fingers written as one device of nf fingers (python3 -m
#                           slodrive.merge); signoff/slodrive.toml signs off on it through `extracted`
#   make merged-sidebyside  doc/runs/merged_sidebyside.txt: every bench that a row of signoff/slodrive.toml
#                           names, at tt and ss_hot, on Magic's netlist (sweeps/fingers.toml, checked first to
#                           repeat signoff/slodrive.toml, `extracted` apart) and on the merged one
#                           (signoff/slodrive.toml itself); one line a bench, corner and figure, with the rows
#                           that judge it at their own corners. A row met on one netlist and missed on the other
#                           (CROSSED), a void run (no figures at a corner, or a row's figure missing at its own
#                           corner) or a changed input fails the target once the record is written. signoff sim's
#                           --corner judges every row at both corners: its verdicts at a row's other corners (and
#                           its 'not measured' there, as model_gain's at ss_hot) are listed, not judged. Mismatch-
#                           sample rows are not in it; device_voltage_iref and device_voltage_switchon_iref are, at their own corner
#                           and iref (SBS_AT_RUNS).
#
# Each run is a file build/sbs/KIND.BENCH.log (KIND fingers or merged; both corners in one signoff sim,
# side by side), remade when the layout, the netlists, the merged netlist, the deck, the configuration or
# the measurement code change; `rm -rf build/sbs` runs everything again. SBS_JOBS runs go at once, each
# on two cores, so SBS_JOBS=2 uses four (the longest, Magic's startup_rf, about 20 minutes a corner, first). A log ends with the
# run's exit status, wall time, and the md5 of the layout and netlists at its start and end.
MERGED := build/extracted/slodrive_core_merged.spice
SBS_FINGERS := sweeps/fingers.toml
SBS_CONFIG := signoff/slodrive.toml
SBS_BENCHES := startup_rf model compress asymmetry twotone startup loop function sparam zbias
# (SBS_AT_RUNS below: startup_rf_iref, compress_iref)
SBS_CORNERS := tt,ss_hot
SBS_JOBS ?= 2
SBS_RECORD := doc/runs/merged_sidebyside.txt
SBS_PY := $(filter-out slodrive/sidebyside.py slodrive/results.py slodrive/merge.py,$(wildcard slodrive/*.py slodrive/model/*.py))
SBS_INPUTS := build/layout/slodrive_core.gds $(NETLISTS) spice/slodrive.spice benches/supply.inc $(SBS_PY)
SBS_FP = cat build/layout/slodrive_core.gds build/netlist/*.spice | md5sum | cut -c1-12

.PHONY: merged merged-sidebyside sbs-check sbs-logs
merged: $(MERGED)

# signoff extract writes build/extracted/slodrive_core.spice: Magic's own netlist from a configuration
# without `extracted` (from signoff/slodrive.toml it would write the merged copy back), merged at once.
$(MERGED): build/layout/slodrive_core.gds build/netlist/slodrive_core.spice signoff/slodrive_core.toml slodrive/merge.py $(VENV)/installed
	@mkdir -p build/extracted
	@signoff extract signoff/slodrive_core.toml slodrive_core > build/extracted/extract.log 2>&1 \
	  || { cat build/extracted/extract.log; echo "make merged: signoff extract failed"; exit 1; }
	@head -1 build/extracted/slodrive_core.spice | grep -q 'extracted by Magic' \
	  || { echo "make merged: build/extracted/slodrive_core.spice is not Magic's extraction"; exit 1; }
	$(PYTHON) -m slodrive.merge build/extracted/slodrive_core.spice $@

# Every recorded run on signoff/slodrive.toml (or a configuration that includes it) needs it too.
sim signoff crossings mismatch twotone-spacing twotone-settling follower-ab linearity datasheet-plots \
  reference-range spacing stress replica-lod staircase-study: $(MERGED)

sbs-check: venv
	@$(PYTHON) -m slodrive.sidebyside check $(SBS_FINGERS) $(SBS_CONFIG) slodrive_core $(SBS_BENCHES) --except extracted --rows

# Runs at a row's `at` values, beside the benches at SBS_CORNERS: NAME's bench, corner and values
# (device_voltage_iref: compress with iref 120 uA at ff_cold, its own corner)
SBS_AT_RUNS := startup_rf_iref compress_iref
SBS_BENCH_startup_rf_iref := startup_rf
SBS_CORNERS_startup_rf_iref := ff_cold
SBS_AT_startup_rf_iref := iref=120u
SBS_BENCH_compress_iref := compress
SBS_CORNERS_compress_iref := ff_cold
SBS_AT_compress_iref := iref=120u
sbs_bench = $(or $(SBS_BENCH_$(1)),$(1))
sbs_corners = $(or $(SBS_CORNERS_$(1)),$(SBS_CORNERS))

# one signoff sim run of run $* (a bench, or one of SBS_AT_RUNS): $(1) configuration, $(2) kind
define sbs_run
	@mkdir -p build/sbs
	@t0=$$(date +%s); fp0=$$($(SBS_FP)); \
	cmd="signoff sim $(1) $(call sbs_bench,$*) -j 2 --samples 0 --corner $(call sbs_corners,$*)$(if $(SBS_AT_$*), --at $(SBS_AT_$*))"; \
	$$cmd --out build/signoff/sbs.$(2).$* > $@.part 2>&1; st=$$?; \
	echo "-- $$cmd: exit $$st, $$(( $$(date +%s) - t0 )) s wall;" \
	  "layout and netlists md5 $$fp0, then $$($(SBS_FP))" >> $@.part; \
	mv $@.part $@; echo "-- $(2) $*: exit $$st, $$(( $$(date +%s) - t0 )) s"
endef

build/sbs/fingers.%.log: $(SBS_INPUTS) $(SBS_FINGERS) | sbs-check
	$(call sbs_run,$(SBS_FINGERS),fingers)
build/sbs/merged.%.log: $(SBS_INPUTS) $(SBS_CONFIG) $(MERGED) | sbs-check
	$(call sbs_run,$(SBS_CONFIG),merged)
SBS_NAMES := $(SBS_BENCHES) $(SBS_AT_RUNS)
$(foreach n,$(SBS_NAMES),$(eval build/sbs/fingers.$(n).log build/sbs/merged.$(n).log: $(wildcard benches/$(call sbs_bench,$(n)).sp)))
SBS_LOGS := $(foreach n,$(SBS_NAMES),build/sbs/fingers.$(n).log build/sbs/merged.$(n).log)
# the shell lines that fail the record where a run printed no figures at one of its corners
SBS_VOID = $(foreach n,$(SBS_NAMES),$(foreach c,$(subst $(comma), ,$(call sbs_corners,$(n))),$(foreach k,fingers merged,\
  grep -Eq "^$(call sbs_bench,$(n)) $(c)$(if $(SBS_AT_$(n)), $(SBS_AT_$(n))): [a-z0-9_]+=" build/sbs/$(k).$(n).log \
  || echo "== FAILED: a run was void (no figures of $(call sbs_bench,$(n)) at $(c)$(if $(SBS_AT_$(n)), $(SBS_AT_$(n)))): build/sbs/$(k).$(n).log" >> $$out;)))

sbs-logs: $(SBS_LOGS)

merged-sidebyside: netlist layout venv $(MERGED) sbs-check
	@$(MAKE) --no-print-directory -j $(SBS_JOBS) sbs-logs
	@mkdir -p doc/runs
	@out=$(SBS_RECORD); \
	{ echo "$(RECORD_HEAD)"; \
	  echo "# The drawn core (layout/slodrive_core.tcl) simulated from two netlists of one C-only extraction: Magic's own,"; \
	  echo "# one device a finger (sweeps/fingers.toml), and the merged one that sign-off simulates (signoff/slodrive.toml,"; \
	  echo "# extracted = \"$(MERGED)\"), where each group of equal MOS fingers is one device of nf fingers"; \
	  echo "# with w, ad, as, pd, ps summed (python3 -m slodrive.merge): $$(grep -o '[0-9]* fingers in [0-9]* devices' $(MERGED))."; \
	  echo "# Every bench that a row of $(SBS_CONFIG) names, at $(SBS_CORNERS), --samples 0, each signoff sim on two cores."; \
	  echo "# Coils and matching stay schematic. Each line: Magic's figure, the merged one, what moved (merged - Magic),"; \
	  echo "# and the rows that judge the figure at that corner (CROSSED: met on one netlist, missed on the other)."; \
	  echo; echo "== python3 -m slodrive.sidebyside check $(SBS_FINGERS) $(SBS_CONFIG) slodrive_core BENCHES --except extracted --rows: passed"; \
	  for b in $(SBS_BENCHES) $(foreach n,$(SBS_AT_RUNS),$(n):$(call sbs_bench,$(n))); do echo; \
	    $(PYTHON) -m slodrive.sidebyside table build/sbs $$b --runs fingers,merged --names Magic,merged --config $(SBS_CONFIG) 2>&1; \
	    [ $$? = 0 ] || { echo "== FAILED: $$b: a row crossed, or a run void; the last lines of each run:"; \
	      for x in fingers merged; do tail -3 build/sbs/$$x.$${b%%:*}.log | sed "s/^/$$x: /"; done; }; done; \
	  echo; echo "== Rows as signoff sim judged them (--corner sets both corners for every row: unjudged above outside a row's own)"; \
	  for f in $(SBS_LOGS); do sed -n "s/^row /$$(basename $$f .log): row /p" $$f; done; \
	  echo; echo "== Runs"; for f in $(SBS_LOGS); do echo "$$(basename $$f .log): $$(tail -1 $$f | sed 's/^-- //')"; done; \
	} > $$out; \
	$(SBS_VOID) \
	for f in $(SBS_LOGS); do \
	  tail -1 $$f | grep -Eq 'md5 ([0-9a-f]+), then \1$$' || echo "== FAILED: the layout or netlists changed during $$f" >> $$out; done; \
	fps=$$(for f in $(SBS_LOGS); do tail -1 $$f | sed 's/.*md5 //'; done | sort -u | wc -l); \
	[ $$fps = 1 ] || echo "== FAILED: the runs were made on different layouts or netlists (rm -rf build/sbs and run again)" >> $$out; \
	if grep -q '^CROSSED' $$out; then echo "== FAILED: a row met on one netlist and missed on the other: the merge is rejected" >> $$out; \
	elif ! grep -q '^== FAILED' $$out; then echo "== no row crosses its limit between the two netlists" >> $$out; fi; \
	cat $$out; ! grep -q '^== FAILED' $$out
