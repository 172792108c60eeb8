# make staircase-study: a shorter compress staircase for CI (issue 13, section 6: CI runs both
# products' configurations within about 30 minutes), a recorded study outside CI, its record
# doc/runs/staircase_study.txt committed (written first, failures too; the target then fails if a run is
# void, a check fails or a figure moved). CI's staircase starts at -20 dBm, where the model's comparison
# with the transistors starts (model_gain), with 24 steps to +3 dBm as before; the study shows that its
# steps of 12 ns (3.8 ns of settling after each 0.5 ns ramp, then the 20-cycle window) give the figures
# of steps of 20 ns. The compress deck (benches/compress.sp) on both staircases at the five sign-off
# corners and at ff_cold with iref 120 uA (the row device_voltage_iref), on the drawn core's C-only
# extraction as sign-off simulates it; python3 -m slodrive.staircase judges each figure within a
# tolerance fixed before the study was run (slodrive/staircase.py). It then prints, unjudged, what the
# start at -20 dBm moved against the old staircase of 29 steps from -25 dBm (STAIR_OLD, a committed
# record of the same netlists: make datasheet-plots at 0edd2b6; the cells and layout script are
# unchanged since). Twelve compress runs of 4-7 minutes: about 25 minutes at JOBS=4.
STAIR_SHORT := --at first_dbm=-20 --at nsteps=24 --at ts=12e-9
STAIR_LONG := --at first_dbm=-20 --at nsteps=24 --at ts=20e-9
STAIR_OLD := doc/runs/datasheet_plots.txt
STAIR_OUT := build/signoff/staircase

.PHONY: staircase-study
staircase-study: netlist layout venv
	@mkdir -p doc/runs build/staircase
	@out=doc/runs/staircase_study.txt; o=$(STAIR_OUT); echo "$(RECORD_HEAD)" > $$out; st=0; \
	echo "== python3 -m slodrive.sidebyside check sweeps/staircase.toml signoff/slodrive.toml slodrive_core --except parasitics,extracted" | tee -a $$out; \
	$(PYTHON) -m slodrive.sidebyside check sweeps/staircase.toml signoff/slodrive.toml slodrive_core --except parasitics,extracted 2>&1 | tee -a $$out; \
	[ $${PIPESTATUS[0]} = 0 ] || st=1; \
	for s in short long; do \
	  : > build/staircase/$$s.log; \
	  if [ $$s = short ]; then at="$(STAIR_SHORT)"; else at="$(STAIR_LONG)"; fi; \
	  sim="signoff sim sweeps/staircase.toml compress_stair -j $(JOBS) --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot $$at --out $$o.$$s"; \
	  simi="signoff sim sweeps/staircase.toml compress_stair -j $(JOBS) --samples 0 --corner ff_cold --at iref=120u $$at --out $$o.$$s.iref"; \
	  for c in "$$sim" "$$simi"; do \
	    echo "== $$c" | tee -a $$out; t0=$$(date +%s); \
	    $$c 2>&1 | tee -a $$out build/staircase/$$s.log; rc=$${PIPESTATUS[0]}; \
	    echo "-- signoff sim: exit $$rc, $$(( $$(date +%s) - t0 )) s" | tee -a $$out; [ $$rc = 0 ] || st=1; \
	  done; \
	done; \
	echo "== steps of 12 ns against 20 ns: python3 -m slodrive.staircase compare short.log long.log" | tee -a $$out; \
	$(PYTHON) -m slodrive.staircase compare build/staircase/short.log build/staircase/long.log 2>&1 | tee -a $$out; \
	[ $${PIPESTATUS[0]} = 0 ] || st=1; \
	echo "== unjudged, what the start at -20 dBm moved: python3 -m slodrive.staircase compare long.log $(STAIR_OLD) --bench compress --report" | tee -a $$out; \
	$(PYTHON) -m slodrive.staircase compare build/staircase/long.log $(STAIR_OLD) --bench compress --report 2>&1 | tee -a $$out; \
	[ $${PIPESTATUS[0]} = 0 ] || st=1; \
	if [ $$st != 0 ]; then echo "== FAILED: a run void, a check failed or a figure moved" | tee -a $$out; exit 1; fi; \
	echo "== steps of 12 ns give the figures of steps of 20 ns within tolerance" | tee -a $$out
