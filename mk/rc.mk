# The drawn core with its wiring's resistance (design review R10, R23, R26, R27): recorded runs outside CI
# on Magic's RC extraction beside sign-off's C-only one, through sweeps/rc.toml (-D ext=c for C only;
# make checks that its benches equal signoff/slodrive.toml's). Records committed in doc/runs/, each with
# its generating line; a missed target is recorded first, then the target fails.
#
#   make rc-extraction   doc/runs/rc_extraction.txt (about 45 minutes at JOBS=2 on the layout of d9ebd76:
#                        the RC compress 28 minutes for both corners side by side, CI's compress 9, the
#                        C-only short one 4, the rest 2; run it without make's -j, so that no more than
#                        JOBS ngspice runs go at once; on the redrawn core of 762e2cd, 17,946
#                        resistors, the RC compress took 2603 s): wireres (python3 -m slodrive.wireres) on the
#                        RC netlist; sparam at the five corners, zbias at tt and ss_hot, both extractions; compress on a shorter
#                        staircase (RC_FIRST_DBM, RC_NSTEPS) on both at tt and ss_hot, and CI's full
#                        staircase on C only beside it (signoff/slodrive.toml's own compress bench); the
#                        core's area from the GDS; the targets (python3 -m slodrive.rcrecord)
#   make stability-60g   doc/runs/stability_60g.txt: K, load-plane mu and |S22| from 10 MHz to 60 GHz at
#                        five corners on both extractions (about 75 s)
#
# Each signoff sim run is a file build/rc/KIND.BENCH.log (KIND c or rc), remade when the layout, the
# netlists, the deck, sweeps/rc.toml or the staircase (RC_FIRST_DBM, RC_NSTEPS) change; `rm -rf build/rc`
# runs everything again. A log ends with the run's exit status and wall time, and with the md5 of the
# layout and netlists at its start and end.
RC_CONFIG := sweeps/rc.toml
RC_FIVE := tt,ss_cold,ss_hot,ff_cold,ff_hot
RC_TWO := tt,ss_hot
# The shortened staircase: 1 dB steps from RC_FIRST_DBM, RC_NSTEPS of them, of the deck's length (12 ns
# since make staircase-study; the record of 94a811a ran steps of 20 ns against CI's 29 from -25 dBm; CI's
# staircase is now 24 steps from -20 dBm).
# IP1dB lies near -7 to -8 dBm (C only) and -8 to -9.5 dBm (RC, layout of d9ebd76): the three steps that
# give the small-signal gain sit 13 dB or more below it, the last step 7 dB or more above (440 ns). On C only
# (layout of d9ebd76) this staircase reads OP1dB 0.11 dB (tt) and 0.08 dB (ss_hot) above CI's full one,
# 18 steps from -18 dBm 0.24 and 0.22 dB (both on steps of 20 ns): the record prints the cost each time.
RC_FIRST_DBM := -21
RC_NSTEPS := 21
RC_STAIR := --at first_dbm=$(RC_FIRST_DBM) --at nsteps=$(RC_NSTEPS)
RC_INPUTS := build/layout/slodrive_core.gds $(NETLISTS) $(RC_CONFIG) spice/slodrive.spice benches/supply.inc
RC_FP = cat build/layout/slodrive_core.gds build/netlist/*.spice | md5sum | cut -c1-12
RC_NET = build/signoff/rc_extraction.rc.zbias/spec/zbias/tt/cells.spice

.PHONY: rc-extraction stability-60g rc-check
rc-check: venv
	@$(PYTHON) -m slodrive.sidebyside check $(RC_CONFIG) signoff/slodrive.toml slodrive_core sparam compress zbias --except parasitics,extracted

# one signoff sim run: $(1) kind (c, rc), $(2) bench, $(3) corners, $(4) more arguments, $(5) configuration
define rc_run
	@mkdir -p build/rc
	@t0=$$(date +%s); fp0=$$($(RC_FP)); \
	signoff sim $(5) $(2) $(if $(filter $(5),$(RC_CONFIG)),-D ext=$(1)) -j $(JOBS) --samples 0 --corner $(3) $(4) \
	  --out build/signoff/rc_extraction.$(1).$(2) > $@.part 2>&1; st=$$?; \
	echo "-- signoff sim $(5) $(2) $(if $(filter $(5),$(RC_CONFIG)),-D ext=$(1) )-j $(JOBS) --samples 0 --corner $(3) $(4):" \
	  "exit $$st, $$(( $$(date +%s) - t0 )) s wall; layout and netlists md5 $$fp0, then $$($(RC_FP))" >> $@.part; \
	mv $@.part $@
endef

build/rc/c.sparam.log build/rc/rc.sparam.log: build/rc/%.sparam.log: $(RC_INPUTS) benches/sparam.sp | rc-check
	$(call rc_run,$*,sparam,$(RC_FIVE),,$(RC_CONFIG))
build/rc/c.zbias.log build/rc/rc.zbias.log: build/rc/%.zbias.log: $(RC_INPUTS) benches/zbias.sp | rc-check
	$(call rc_run,$*,zbias,$(RC_TWO),,$(RC_CONFIG))
# the staircase's arguments as a file that changes only when they do (make rc-extraction RC_FIRST_DBM=...)
build/rc/stair.txt: FORCE
	@mkdir -p build/rc; echo '$(RC_STAIR)' | cmp -s - $@ || echo '$(RC_STAIR)' > $@
.PHONY: FORCE
FORCE:
build/rc/c.compress_short.log build/rc/rc.compress_short.log: build/rc/%.compress_short.log: $(RC_INPUTS) benches/compress.sp build/rc/stair.txt | rc-check
	$(call rc_run,$*,compress_short,$(RC_TWO),$(RC_STAIR),$(RC_CONFIG))
# CI's own compress bench, full staircase, C only: what the shortening costs
build/rc/ci.compress.log: $(RC_INPUTS) benches/compress.sp signoff/slodrive.toml | rc-check
	$(call rc_run,ci,compress,$(RC_TWO),,signoff/slodrive.toml)
build/rc/c.stability_60g.log build/rc/rc.stability_60g.log: build/rc/%.stability_60g.log: $(RC_INPUTS) benches/sparam.sp | rc-check
	$(call rc_run,$*,stability_60g,$(RC_FIVE),--at fstop=60e9,$(RC_CONFIG))

RC_LOGS := $(foreach k,c rc,build/rc/$(k).sparam.log build/rc/$(k).zbias.log build/rc/$(k).compress_short.log) build/rc/ci.compress.log

rc-extraction: netlist layout venv $(RC_LOGS)
	@mkdir -p doc/runs
	@out=doc/runs/rc_extraction.txt; commit=$$(git describe --always --dirty); n=$(RC_NET); \
	{ echo "# Generated by 'make rc-extraction' on $$(date -u +%F) (extracted core, commit $$commit): do not edit."; \
	  echo "# The drawn core (layout/slodrive_core.tcl) simulated from two extractions of one layout: resistance and"; \
	  echo "# capacitance (RC) and C only, as sign-off does, both through $(RC_CONFIG) (-D ext=rc, ext=c; its benches"; \
	  echo "# equal signoff/slodrive.toml's, checked first). Coils and matching stay schematic. Kit models, ngspice's KLU"; \
	  echo "# solver on both. Each run's line, exit, wall time and md5 of build/layout/slodrive_core.gds and build/netlist/*.spice"; \
	  echo "# are under Runs at the end (the md5 must be one value throughout)."; \
	  echo "# compress on the RC extraction: CI's 29 steps from -25 dBm (600 ns) ran past 120 minutes a corner on"; \
	  echo "# ngspice's default solver (design review R27), so this record runs the compress deck on a shorter staircase,"; \
	  echo "# $(RC_NSTEPS) steps of 1 dB from $(RC_FIRST_DBM) dBm ($$(( 20 + 20 * $(RC_NSTEPS) )) ns; bench compress_short), on both extractions, and"; \
	  echo "# CI's full staircase on C only beside it (signoff/slodrive.toml's compress bench): the C-only short against"; \
	  echo "# the C-only full run is what the shortening costs. No element of the RC network is reduced or dropped."; \
	  echo "# Extracted core netlists: C only $$(grep -c '^C' build/signoff/rc_extraction.c.zbias/spec/zbias/tt/cells.spice) capacitors," \
	    "RC $$(grep -c '^C' $$n) capacitors and $$(grep -c '^R' $$n) resistors (in cells.spice, the coils' included)."; \
	  echo; echo "== Wiring resistance (python3 -m slodrive.wireres on the RC netlist of the zbias run at tt)"; \
	  $(PYTHON) -m slodrive.wireres $$n 2>&1 | tee build/rc/wireres.txt; \
	  echo; echo "== Core area (the GDS's bounding box, KLayout)"; \
	  $(or $(PYTHON_EXE),python3) -c "import klayout.db as db; l = db.Layout(); l.read('build/layout/slodrive_core.gds'); \
	    b = l.top_cell().dbbox(); print(f'{l.top_cell().name}: {b.width():.1f} x {b.height():.1f} um = {b.width() * b.height():,.0f} um^2 (plan 150,000 um^2)')" 2>&1; \
	  echo; echo "== Figures, C only against RC (python3 -m slodrive.sidebyside)"; \
	  for b in sparam zbias compress_short; do $(PYTHON) -m slodrive.sidebyside table build/rc $$b 2>&1 \
	    || { echo "== FAILED: $$b is void on one extraction; the last lines of each run:"; \
	         for x in c rc; do tail -4 build/rc/$$x.$$b.log | sed "s/^/$$x: /"; done; }; echo; done; \
	  echo "== CI's full staircase, C only (signoff/slodrive.toml compress: 29 steps from -25 dBm, 600 ns)"; \
	  grep '^compress ' build/rc/ci.compress.log || { echo "== FAILED: CI's compress gave no figures"; tail -4 build/rc/ci.compress.log; }; \
	  echo; echo "== What the shortening costs, C only: the short staircase against CI's full one (python3 -m slodrive.rcrecord shortening)"; \
	  $(PYTHON) -m slodrive.rcrecord shortening build/rc 2>&1 || echo "== FAILED: the shortening's cost not known"; \
	  echo; echo "== Targets (python3 -m slodrive.rcrecord targets build/rc)"; \
	  $(PYTHON) -m slodrive.rcrecord targets build/rc 2>&1 || echo "== FAILED: a target missed or not judged"; \
	  echo; echo "== Rows as signoff judged them"; \
	  for f in $(RC_LOGS); do sed -n "s/^row /$$(basename $$f .log): row /p" $$f; done; \
	  echo; echo "== Runs"; for f in $(RC_LOGS); do echo "$$(basename $$f .log): $$(tail -1 $$f | sed 's/^-- //')"; done; \
	} > $$out; \
	for f in $(RC_LOGS); do \
	  if grep -q 'not measured' $$f || ! { tail -1 $$f | grep -q ': exit 0,' || grep -q '^row .*, missed' $$f; }; then \
	    echo "== FAILED: a run was void (no figure, or a non-zero exit with no row missed): $$f" >> $$out; fi; \
	  tail -1 $$f | grep -Eq 'md5 ([0-9a-f]+), then \1$$' || echo "== FAILED: the layout or netlists changed during $$f" >> $$out; done; \
	fps=$$(for f in $(RC_LOGS); do tail -1 $$f | sed 's/.*md5 //'; done | sort -u | wc -l); \
	[ $$fps = 1 ] || echo "== FAILED: the runs were made on different layouts or netlists (rm -rf build/rc and run again)" >> $$out; \
	cat $$out; \
	if grep -q '^== FAILED' $$out; then exit 1; fi; \
	if grep -q '^[a-z._]*: row .*, missed' $$out; then echo "== a row missed: see $$out"; exit 1; fi

stability-60g: netlist layout venv build/rc/c.stability_60g.log build/rc/rc.stability_60g.log
	@mkdir -p doc/runs
	@out=doc/runs/stability_60g.txt; commit=$$(git describe --always --dirty); \
	{ echo "# Generated by 'make stability-60g' on $$(date -u +%F) (extracted core, commit $$commit): do not edit."; \
	  echo "# Two-port stability from 10 MHz to 60 GHz (design review R23): the sparam deck with --at fstop=60e9 (200"; \
	  echo "# points a decade, as CI's 10 GHz sweep; its last point 59.57 GHz), bench stability_60g of $(RC_CONFIG), at the five corners, on the"; \
	  echo "# drawn core's C-only extraction (sign-off's) and its RC extraction. Coils and matching stay schematic."; \
	  echo "# K: Rollett's, from Y in double precision. mu: Edwards-Sinsky's load-plane mu, (1 - |S11|^2) /"; \
	  echo "# (|S22 - delta conj(S11)| + |S12 S21|), the distance from the centre of the load's Smith chart to the"; \
	  echo "# nearest load that makes |Gamma_in| reach 1 (mu > 1: no passive load does). Below about 1 GHz the DC"; \
	  echo "# blocks leave both ports nearly open, so mu and K tend to their limits there; mu above 1 GHz beside it."; \
	  echo "# The kit's MOS models carry no gate resistance and the C-only extraction none of the poly's: above"; \
	  echo "# about 20 GHz the C-only netlist is pessimistic and the RC extraction the fairer test."; \
	  echo; $(PYTHON) -m slodrive.stability table build/signoff/rc_extraction.c.stability_60g/spec/stability_60g \
	    build/signoff/rc_extraction.rc.stability_60g/spec/stability_60g --corners $(RC_FIVE) --names "C only" RC 2>&1 \
	    || echo "== FAILED: a run gave no figures"; \
	  echo; echo "== Runs"; for f in build/rc/c.stability_60g.log build/rc/rc.stability_60g.log; do \
	    echo "$$(basename $$f .log): $$(tail -1 $$f | sed 's/^-- //')"; done; } > $$out; \
	for f in build/rc/c.stability_60g.log build/rc/rc.stability_60g.log; do \
	  tail -1 $$f | grep -q ': exit 0,' || echo "== FAILED: a run was void: $$f" >> $$out; done; \
	cat $$out; if grep -q '^== FAILED' $$out; then exit 1; fi
