# make follower-ab: a recorded A/B outside CI (design review R9, R16): what the follower buys, on the
# transistors and on the model (bench model_sweep at tt, with --at rfeed=1 for the resistive feed). The IMD3 asymmetry at 1 and 20 MHz tone spacing at tt with the product's gate-bias
# feed (bench twotone_spacing) and with the bench variant spice/slodrive_rfeed.spice, where Lg's cold
# end takes the bias from vb through 2 kohm with 30 pF (bench asymmetry_rfeed; never a product
# configuration), and the gate-bias impedance of each (benches zbias, zbias_rfeed), all on the drawn
# core's C-only extraction. Record: doc/runs/follower_ab.txt, every figure, each run's time and a
# side-by-side table, committed. A void run fails the target once the record is written. About 5760 s
# at JOBS=2 (2026-12-23, up to six other ngspice runs beside it; each 1 MHz run about 4800 s).
# SWEEP and SWEEP_VERDICT: mk/spacing.mk.
# More runs go above the table and verdict lines (the last two).
AB_CONFIG ?= signoff/slodrive.toml
AB_RECORD := doc/runs/follower_ab.txt
# BENCH:CORNER[:DF], the longest first
AB_RUNS := twotone_spacing:tt:1e6:1e-6 asymmetry_rfeed:tt:1e6:1e-6 twotone_spacing:tt:20e6 asymmetry_rfeed:tt:20e6 \
  zbias:tt zbias_rfeed:tt

# The side-by-side table, from the figure lines in the record (awk)
AB_TABLE = { echo; echo "== Side by side at tt (the figures above): follower = vbf joined to vb, the product;"; \
  echo "== 2k+30p = Lg fed from vb through 2 kohm with 30 pF (spice/slodrive_rfeed.spice, a bench variant)"; \
  awk 'function fig(k) { return match($$0, k "=[-+.0-9e]+") ? substr($$0, RSTART + length(k) + 1, RLENGTH - length(k) - 1) : "-" } \
    BEGIN { printf "%-12s %-9s %16s %16s %12s\n", "spacing_mhz", "feed", "imd3_upper_dbc", "imd3_lower_dbc", "asym_db" } \
    /^(twotone_spacing|asymmetry_rfeed) tt df=[^:]*: / { a = fig("imd3_asym_db"); if (a == "-") a = fig("imd3_asym_20mhz_db"); \
      printf "%-12g %-9s %16s %16s %12s\n", fig("df") / 1e6, ($$1 == "twotone_spacing" ? "follower" : "2k+30p"), \
        fig("imd3_upper_hi_dbc"), fig("imd3_lower_hi_dbc"), a } \
    /^zbias(_rfeed)? tt: / { z[$$1] = fig("zmax_ohm") } \
    END { printf "zbias zmax_ohm, 1 kHz-20 MHz: follower %s, 2k+30p %s\n", \
      ("zbias" in z ? z["zbias"] : "-"), ("zbias_rfeed" in z ? z["zbias_rfeed"] : "-") }' $(AB_RECORD); } >> $(AB_RECORD)

.PHONY: follower-ab
follower-ab: netlist layout venv
	@mkdir -p doc/runs; echo "$(RECORD_HEAD)" > $(AB_RECORD)
	@$(call SWEEP,$(AB_RECORD),$(AB_CONFIG),$(AB_RUNS))
	@$(AB_TABLE)
	@$(call MODEL_SWEEP,$(AB_RECORD),follower_ab.model,tt)
	@$(call MODEL_SWEEP,$(AB_RECORD),follower_ab.model_rfeed,tt,rfeed=1)
	@{ echo; echo "== The model at tt across 100 kHz-20 MHz with each feed (python3 -m slodrive.model.report spacing)"; \
	  echo "== the product's feed (follower):"; \
	  $(PYTHON) -m slodrive.model.report spacing build/signoff/follower_ab.model/spec build/signoff/follower_ab.twotone_spacing.*/spec \
	    || echo "== VOID: the model report (follower)"; \
	  echo "== the resistive feed (Lg's cold end through 2 kohm with 30 pF; feed_rfeed.inc):"; \
	  $(PYTHON) -m slodrive.model.report spacing build/signoff/follower_ab.model_rfeed/spec build/signoff/follower_ab.asymmetry_rfeed.*/spec \
	    || echo "== VOID: the model report (resistive feed)"; } >> $(AB_RECORD) 2>&1
	@$(call SWEEP_VERDICT,$(AB_RECORD))
