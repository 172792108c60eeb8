# A recorded run outside CI: the datasheet's transistor-level plots. One `signoff sim` of the sparam,
# zbias and compress benches at the five sign-off corners on the drawn core's C-only extraction (about
# 25 minutes at JOBS=2: the five compress runs take 7-8 minutes each), then doc/plots.py draws
#   doc/plot_sparam.png    |S21|, |S11|, |S22|, 2.0-3.0 GHz
#   doc/plot_k.png         Rollett K and |delta|, 10 MHz-10 GHz
#   doc/plot_zbias.png     the gate-bias impedance at g, 1 kHz-20 MHz
#   doc/plot_compress.png  output power and gain against input power, OP1dB marked
# and prints each corner's figures. The log, committed: doc/runs/datasheet_plots.txt. A void run or a
# missing input fails the target after the log is written.
# The zbias plot needs the bench's sweep written as zbias.raw (frequency, zg): PLOTS_ZBIAS names a bench
# that writes it, and PLOTS_CONFIG the configuration that holds that bench.
PLOTS_CONFIG ?= signoff/slodrive.toml
PLOTS_ZBIAS ?= zbias
PLOTS_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
PLOTS_OUT := build/signoff/plots

.PHONY: datasheet-plots
datasheet-plots: netlist layout venv
	@mkdir -p doc/runs
	@out=doc/runs/datasheet_plots.txt; o=$(PLOTS_OUT); commit=$$(git describe --always --dirty); \
	echo "$(RECORD_HEAD)" > $$out; \
	sim="signoff sim $(PLOTS_CONFIG) sparam $(PLOTS_ZBIAS) compress -j $(JOBS) --samples 0 --corner $(PLOTS_CORNERS) --out $$o"; \
	gen="$(PYTHON) doc/plots.py --sparam $$o/spec/sparam --zbias $$o/spec/$(PLOTS_ZBIAS) --compress $$o/spec/compress --corners $(PLOTS_CORNERS) --commit $$commit --out doc"; \
	echo "== $$sim" | tee -a $$out; t0=$$(date +%s); \
	$$sim 2>&1 | tee -a $$out; rc=$${PIPESTATUS[0]}; \
	echo "-- signoff sim: exit $$rc, $$(( $$(date +%s) - t0 )) s" | tee -a $$out; \
	echo "(signoff words a row 'met on the schematic' while any cell of the bench, here the coils', has no layout;" \
	  "the core in every run is its C-only extraction, as each run's cells.spice shows and doc/plots.py reads)" | tee -a $$out; \
	echo "== $$gen" | tee -a $$out; t0=$$(date +%s); \
	$$gen 2>&1 | tee -a $$out; st=$${PIPESTATUS[0]}; \
	echo "-- doc/plots.py: exit $$st, $$(( $$(date +%s) - t0 )) s" | tee -a $$out; \
	if [ $$rc != 0 ] || [ $$st != 0 ]; then echo "== FAILED: a run void, a row missed or a plot not written" | tee -a $$out; exit 1; fi; \
	echo "== the four plots written from the run" | tee -a $$out
