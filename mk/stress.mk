# make stress: a recorded sweep outside CI (issue item: stability into a 2:1 VSWR load at eight phases,
# and recovery after overdrive), on the drawn core's C-only extraction as sign-off simulates it. Its
# record doc/runs/stress.txt is committed; it is written first, failures too, and then the target
# fails if a run is void or a criterion is missed.
#   VSWR       the sparam deck at every corner (bench stress_vswr, post python3 -m slodrive.vswr):
#              |Gamma_in| < 1 and mu_load > 1 over 10 MHz-10 GHz with port 2 closed by |GammaL| = 1/3
#              at 0, 45, ... 315 deg at 2.45 GHz: 100 ohm (and 25 ohm) behind a lossless 50 ohm line,
#              and a frequency-flat load beside it
#   overdrive  compress at STRESS_OD_CORNERS for each corner's IP1dB, then the stress_overdrive deck at
#              IP1dB + STRESS_OD_DB for 200 ns, the corners side by side (one ngspice run each):
#              the gain must be back within 0.1 dB, and stay there, within STRESS_LIMIT_NS of the step down
# About 22 minutes at JOBS=2 (VSWR 15 s; compress 6.5 minutes; the overdrive transient 14.5 minutes a
# corner, the two side by side; extracted core, 2026-12-23).
# STRESS_CONFIG is the configuration that holds the two stress benches (it includes the sign-off one).
STRESS_CONFIG ?= signoff/slodrive.toml
STRESS_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
STRESS_OD_CORNERS := tt ss_hot
STRESS_OD_DB := 4
STRESS_LIMIT_NS := 1000

.PHONY: stress
stress: netlist layout venv
	@for b in stress_vswr stress_overdrive; do grep -q "^name = \"$$b\"" $(STRESS_CONFIG) 2>/dev/null \
	  || { echo "make stress: $(STRESS_CONFIG) has no bench $$b (set STRESS_CONFIG)"; exit 1; }; done
	@mkdir -p doc/runs build/stress
	@out=doc/runs/stress.txt; s=build/signoff/stress; failed=""; rm -f build/stress/*.log build/stress/*.time; \
	echo "$(RECORD_HEAD)" > $$out; \
	{ echo "# Stability into a 2:1 VSWR load at eight phases at every corner, and recovery after overdrive at"; \
	  echo "# $(STRESS_OD_CORNERS), through signoff sim $(STRESS_CONFIG). Coils and matching stay schematic."; \
	  echo "# VSWR: the sparam deck's S and Y (10 MHz-10 GHz, 200 points a decade, and 2.40-2.50 GHz), port 2"; \
	  echo "# closed by |GammaL| = 1/3 at 0, 45, ... 315 deg at 2.45 GHz: 100 ohm behind a lossless 50 ohm line"; \
	  echo "# of the shortest length that gives the phase, so that GammaL rotates with frequency as a mismatched"; \
	  echo "# lead does (also 25 ohm behind its line, and a frequency-flat GammaL). Gamma_in = S11 + S12 S21 GammaL"; \
	  echo "# / (1 - S22 GammaL) with the 50 ohm source; mu_load = Edwards-Sinsky's load-plane mu with port 2's"; \
	  echo "# reference moved to the load (1 - |Gamma_in|^2 over |S22' - delta' conj(S11')| + |S12' S21'|)."; \
	  echo "# Criterion: |Gamma_in| < 1 and mu_load > 1 at every frequency, load and corner. Below about 1 GHz the"; \
	  echo "# DC blocks leave both ports nearly open and lossless, so both tend to 1 from the safe side at 10 MHz"; \
	  echo "# whatever the load; the 1-10 GHz rows show the margins away from them."; \
	  echo "# Overdrive: a 2.45 GHz tone from 50 ohm at -20 dBm available, stepped to the corner's IP1dB (from"; \
	  echo "# the compress bench) + $(STRESS_OD_DB) dB for 200 ns, then -20 dBm for 1.2 us, 0.5 ns ramps; gain over windows"; \
	  echo "# of 2 cycles (0.82 ns). Criterion: back within 0.1 dB of the gain before, and staying there, within $(STRESS_LIMIT_NS) ns."; \
	  echo; } >> $$out; \
	t0=$$(date +%s); echo "== VSWR 2:1 (signoff sim $(STRESS_CONFIG) stress_vswr --corner $(STRESS_CORNERS))" | tee -a $$out; \
	signoff sim $(STRESS_CONFIG) stress_vswr -j $(JOBS) --samples 0 --corner $(STRESS_CORNERS) --out $$s.vswr \
	  > build/stress/vswr.log 2>&1; rc=$$?; \
	$(PYTHON) -m slodrive.vswr table --corners $(STRESS_CORNERS) $$s.vswr/spec/stress_vswr 2>&1 | tee -a $$out; \
	rt=$${PIPESTATUS[0]}; \
	echo "-- stress_vswr: exit $$rc, $$(( $$(date +%s) - t0 )) s" | tee -a $$out; \
	[ $$rc = 0 ] || { failed="$$failed stress_vswr(void)"; tail -5 build/stress/vswr.log | tee -a $$out; }; \
	[ $$rt = 0 ] || failed="$$failed VSWR"; \
	echo | tee -a $$out; \
	odc=$$(echo $(STRESS_OD_CORNERS) | tr ' ' ','); t0=$$(date +%s); \
	echo "== IP1dB for the overdrive (signoff sim $(STRESS_CONFIG) compress --corner $$odc)" | tee -a $$out; \
	signoff sim $(STRESS_CONFIG) compress -j $(JOBS) --samples 0 --corner $$odc --out $$s.compress 2>&1 \
	  | tee build/stress/compress.log | tee -a $$out; rc=$${PIPESTATUS[0]}; \
	echo "-- compress: exit $$rc, $$(( $$(date +%s) - t0 )) s" | tee -a $$out; \
	[ $$rc = 0 ] || failed="$$failed compress"; \
	echo | tee -a $$out; \
	echo "== Recovery after overdrive (signoff sim $(STRESS_CONFIG) stress_overdrive --corner C --at pod=IP1dB+$(STRESS_OD_DB))" | tee -a $$out; \
	pids=""; folders=""; \
	for c in $(STRESS_OD_CORNERS); do \
	  ip=$$(sed -n 's/^ip1db_dbm = //p' $$s.compress/spec/compress/$$c/post.log 2>/dev/null); \
	  if [ -z "$$ip" ]; then echo "$$c: no IP1dB from compress: the overdrive run is void" | tee -a $$out; \
	    failed="$$failed stress_overdrive($$c,void)"; continue; fi; \
	  pod=$$(awk -v x="$$ip" 'BEGIN { printf "%.2f", x + $(STRESS_OD_DB) }'); \
	  echo "$$c: IP1dB $$ip dBm, overdrive pod = $$pod dBm" | tee -a $$out; \
	  ( t1=$$(date +%s); signoff sim $(STRESS_CONFIG) stress_overdrive -j 1 --samples 0 --corner $$c --at pod=$$pod \
	      --out $$s.overdrive.$$c > build/stress/overdrive.$$c.log 2>&1; r=$$?; \
	    echo "-- stress_overdrive $$c: exit $$r, $$(( $$(date +%s) - t1 )) s" > build/stress/overdrive.$$c.time; exit $$r ) & \
	  pids="$$pids $$!:$$c"; folders="$$folders $$s.overdrive.$$c/spec/stress_overdrive"; \
	done; \
	for p in $$pids; do wait $${p%%:*} || failed="$$failed stress_overdrive($${p#*:},void)"; done; \
	for c in $(STRESS_OD_CORNERS); do [ -f build/stress/overdrive.$$c.log ] && \
	  grep -v '^Not a sign-off' build/stress/overdrive.$$c.log | tail -3 | tee -a $$out; done; \
	$(PYTHON) -m slodrive.recovery table --limit-ns $(STRESS_LIMIT_NS) --corners $$odc $$folders 2>&1 | tee -a $$out; \
	[ $${PIPESTATUS[0]} = 0 ] || failed="$$failed recovery"; \
	cat build/stress/overdrive.*.time 2>/dev/null | tee -a $$out; \
	echo | tee -a $$out; \
	if [ -n "$$failed" ]; then echo "== FAILED: a run void or a criterion missed in:$$failed" | tee -a $$out; exit 1; fi; \
	echo "== every stress criterion met: stable into 2:1 VSWR at every phase and corner; recovered within $(STRESS_LIMIT_NS) ns" | tee -a $$out
