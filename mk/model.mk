# make linearity: a recorded sweep outside CI, the model's AM/AM, AM/PM and gain against available input
# power at every corner (bench model_sweep: the block simulations and the fit at the corner, the drawn
# core's C-only extraction), with the transistors' compress curve at tt beside the model's (bench
# compress). Record: doc/runs/linearity.txt, committed; written first, then a void run fails the target.
# make model-plots: the datasheet's model plots from the last linearity, spacing and follower-ab runs
# (doc/plot_model.py): doc/plot_linearity.png and doc/plot_spacing.png.
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
LIN_RECORD := doc/runs/linearity.txt

# $(call MODEL_SWEEP,RECORD,OUT,CORNERS,AT): the model_sweep bench at CORNERS (--at AT where given) into
# build/signoff/OUT, its output and time appended to RECORD; a void run adds a line '== VOID'.
MODEL_SWEEP = t0=$$(date +%s); cmd="signoff sim signoff/slodrive.toml model_sweep -j $(JOBS) --samples 0 --corner $(3) $(if $(4),--at $(4)) --out build/signoff/$(2)"; \
  $$cmd > build/$(2).log 2>&1; rc=$$?; \
  { echo "== $$cmd"; cat build/$(2).log; echo "-- model_sweep $(3) $(4): exit $$rc, $$(( $$(date +%s) - t0 )) s"; \
    [ $$rc = 0 ] || echo "== VOID: model_sweep $(3) $(4)"; } >> $(1)

.PHONY: linearity model-plots
linearity: netlist layout venv
	@mkdir -p doc/runs; out=$(LIN_RECORD); o=build/signoff/linearity; echo "$(RECORD_HEAD)" > $$out; \
	{ echo "# The model's steady-tone AM/AM and AM/PM at each corner (python3 -m slodrive.model sweep; its"; \
	  echo "# parameters from block simulations at the corner, never from the compress run), and the"; \
	  echo "# transistors' compress bench at tt beside it (python3 -m slodrive.model.report linearity)."; } >> $$out; \
	t0=$$(date +%s); signoff sim signoff/slodrive.toml model_sweep -j $(JOBS) --samples 0 --corner $(MODEL_CORNERS) --out $$o.model \
	  > build/linearity.model.log 2>&1; rm=$$?; t1=$$(date +%s); \
	signoff sim signoff/slodrive.toml compress -j 1 --samples 0 --corner tt --out $$o.compress \
	  > build/linearity.compress.log 2>&1; rc=$$?; t2=$$(date +%s); \
	{ echo "== signoff sim signoff/slodrive.toml model_sweep -j $(JOBS) --corner $(MODEL_CORNERS): exit $$rm, $$((t1 - t0)) s"; \
	  cat build/linearity.model.log; \
	  echo "== signoff sim signoff/slodrive.toml compress --corner tt: exit $$rc, $$((t2 - t1)) s"; \
	  cat build/linearity.compress.log; echo; \
	  $(PYTHON) -m slodrive.model.report linearity $$o.model/spec $$o.compress/spec/compress/tt 2>&1; rr=$$?; \
	  [ $$rm = 0 ] && [ $$rc = 0 ] && [ $$rr = 0 ] || echo "== FAILED: a run is void or the report could not be made"; \
	} >> $$out; cat $$out; ! grep -q '^== FAILED' $$out

model-plots: venv
	$(PYTHON) doc/plot_model.py --linearity build/signoff/linearity.model/spec \
	  --compress build/signoff/linearity.compress/spec/compress/tt \
	  --spacing build/signoff/spacing.model/spec --spacing-transistors build/signoff/spacing.twotone_spacing \
	  --ab-model build/signoff/follower_ab.model/spec build/signoff/follower_ab.model_rfeed/spec \
	  --ab-transistors build/signoff/follower_ab --commit $$(git describe --always --dirty) --out doc
