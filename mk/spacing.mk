# make spacing: a recorded sweep outside CI (design review R9, R16): the model's IMD3 upper and lower over
# tone spacing, 100 kHz to 20 MHz, at every corner (bench model_sweep, mk/model.mk), with the transistor
# runs beside it. The asymmetry deck (bench
# twotone_spacing, with the 100 ns of settling that sign-off uses; doc/runs/twotone_settling.txt) on the
# drawn core's C-only extraction: 1 and 10 MHz spacing at tt and ss_hot, 5 and 20 MHz at tt. The 1 MHz
# runs settle for 1 us (--at tsettle=1e-6): 100 ns leaves them 0.0085 dB high (design note N25). Record:
# doc/runs/spacing.txt, every figure and each run's time, committed. A void run fails the target once
# the record is written. 6530 s at JOBS=2 (2026-12-23, up to six other ngspice runs beside it):
# a 1 MHz run (2 us of transient at 2.5 ps) about 4700 s, a 20 MHz one 256 s, the model at five corners
# 924 s.
# More runs go above the verdict line (the last one).
SPACING_CONFIG ?= signoff/slodrive.toml
SPACING_RECORD := doc/runs/spacing.txt
# BENCH:CORNER[:DF], the longest first
SPACING_RUNS := twotone_spacing:tt:1e6:1e-6 twotone_spacing:ss_hot:1e6:1e-6 twotone_spacing:tt:5e6 \
  twotone_spacing:tt:10e6 twotone_spacing:ss_hot:10e6 twotone_spacing:tt:20e6

# $(call SWEEP,RECORD,CONFIG,RUNS): each run BENCH:CORNER[:DF[:TSETTLE]] once through `signoff sim CONFIG
# BENCH --corner CORNER --at df=DF [--at tsettle=TSETTLE] --samples 0`, JOBS at once; each run's output and time kept in
# build/sweeps/NAME/ and appended to RECORD in the listed order when all have ended. A run is void
# (a line "== VOID" in the record) if signoff exits non-zero or prints no line of figures for it.
SWEEP = export d=build/sweeps/$(basename $(notdir $(1))) o=build/signoff/$(basename $(notdir $(1))); \
  rm -rf $$d; mkdir -p $$d; \
  printf '%s\n' $(3) | xargs -P $(JOBS) -I{} bash -c 'IFS=: read b c f ts <<< "{}"; n=$$b.$$c$${f:+.$$f}; \
    t0=$$(date +%s); signoff sim $(2) $$b -j 1 --samples 0 --corner $$c $${f:+--at df=$$f} $${ts:+--at tsettle=$$ts} --out $$o.$$n \
      > $$d/$$n.log 2>&1; echo "$$? $$(( $$(date +%s) - t0 ))" > $$d/$$n.status; \
    echo "-- {}: exit $$(cut -d" " -f1 $$d/$$n.status), $$(cut -d" " -f2 $$d/$$n.status) s"'; \
  for r in $(3); do IFS=: read b c f ts <<< "$$r"; n=$$b.$$c$${f:+.$$f}; read rc s < $$d/$$n.status; \
    { echo "== $$b at $$c$${f:+, df = $$f Hz}$${ts:+, tsettle = $$ts s}: signoff sim $(2) $$b -j 1 --samples 0 --corner $$c$${f:+ --at df=$$f}$${ts:+ --at tsettle=$$ts}"; \
      cat $$d/$$n.log; echo "-- $$b $$c$${f:+ $$f}: exit $$rc, $$s s"; \
      if [ $$rc != 0 ] || ! grep -Eq "^$$b $$c[^:]*: [a-z0-9_]+=[-+.0-9e]+" $$d/$$n.log; then \
        echo "== VOID: $$b $$c$${f:+ $$f}"; fi; } >> $(1); \
  done

# $(call SWEEP_VERDICT,RECORD): print the record; fail if a run in it was void
SWEEP_VERDICT = cat $(1); if grep -q '^== VOID' $(1); then echo "== FAILED: a void run, recorded in $(1)"; exit 1; fi

.PHONY: spacing
spacing: netlist layout venv
	@mkdir -p doc/runs; echo "$(RECORD_HEAD)" > $(SPACING_RECORD)
	@$(call SWEEP,$(SPACING_RECORD),$(SPACING_CONFIG),$(SPACING_RUNS))
	@$(call MODEL_SWEEP,$(SPACING_RECORD),spacing.model,$(MODEL_CORNERS))
	@{ echo; echo "== The model against spacing at every corner, the transistor runs above beside it"; \
	  echo "== (python3 -m slodrive.model.report spacing)"; \
	  $(PYTHON) -m slodrive.model.report spacing build/signoff/spacing.model/spec build/signoff/spacing.twotone_spacing.*/spec \
	    || echo "== VOID: the spacing report"; } >> $(SPACING_RECORD) 2>&1
	@$(call SWEEP_VERDICT,$(SPACING_RECORD))
