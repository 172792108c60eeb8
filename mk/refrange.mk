# make reference-range: the device voltage and OP1dB over the reference current's range (design review
# R24), a recorded run outside CI, its record doc/runs/reference_range.txt committed (written first,
# failures too; then the target fails if a run is void or a row missed). One `signoff sim` of the compress
# bench at tt, ss_hot and ff_cold with iref at 80, 100 and 120 uA (the IP accepts 100 uA +- 20 %) on the
# drawn core's C-only extraction, as sign-off simulates it; then the compress post again on each run's
# compress.raw with --vlimit 1.95, which adds the absolute-maximum input: the greatest 1 dB step whose
# device voltage, and every lower step's, stays within 1.95 V (pin_vlimit_dbm, vmax_vlimit_v). Nine
# compress runs of about 8 minutes each: about 20 minutes at JOBS=5.
REFRANGE_OUT := build/signoff/refrange
REFRANGE_POST := --f0 2.45e9 --t0 20e-9 --step 12e-9 --window 8.163265306e-9 --first-dbm -20 --vlimit 1.95

.PHONY: reference-range
reference-range: netlist layout venv
	@mkdir -p doc/runs
	@out=doc/runs/reference_range.txt; o=$(REFRANGE_OUT); echo "$(RECORD_HEAD)" > $$out; \
	sim="signoff sim signoff/slodrive.toml compress -j $(JOBS) --samples 0 --corner tt,ss_hot,ff_cold --at iref=80u,100u,120u --out $$o"; \
	echo "== $$sim" | tee -a $$out; t0=$$(date +%s); \
	$$sim 2>&1 | tee -a $$out; rc=$${PIPESTATUS[0]}; \
	echo "-- signoff sim: exit $$rc, $$(( $$(date +%s) - t0 )) s" | tee -a $$out; \
	echo "== the absolute-maximum input: python3 -m slodrive.post --dir RUN compress $(REFRANGE_POST)" | tee -a $$out; \
	st=0; for d in $$o/spec/compress/*/; do \
	  r=$$(basename $$d); echo "-- $$r" | tee -a $$out; \
	  res=$$($(PYTHON) -m slodrive.post --dir $$d compress $(REFRANGE_POST) 2>&1); ps=$$?; \
	  echo "$$res" | grep -E '^(op1db_dbm|vmax_v|pin_vlimit_dbm|vmax_vlimit_v) = |slodrive' | tee -a $$out; \
	  if [ $$ps != 0 ]; then \
	    if echo "$$res" | grep -q 'does not reach the limit'; then \
	      echo "   (within 1.95 V to the deck's last step, +3 dBm available: the absolute maximum is at least that)" | tee -a $$out; \
	    else st=1; fi; \
	  fi; \
	done; \
	if [ $$rc != 0 ] || [ $$st != 0 ]; then echo "== FAILED: a run void, a row missed or a post failed" | tee -a $$out; exit 1; fi; \
	echo "== every run measured" | tee -a $$out
