# Slodrive HV's bench decks (signoff/slodrive_hv.toml runs them), derived from the product's decks by
# python3 -m slodrive.derive, never copied by hand, so that a bench changes once for both products:
# the product's cell names as the variant's, each relative .include re-rooted from benches/ to
# build/hv/, a generated title line naming the deck, and the few defaults that the variant's higher
# compression point needs (HV_DERIVE_BENCH). The compress and startup decks also include the .save
# lines of every MOS net of the variant (build/hv/BENCH.devices.save, written with its device table
# BENCH.devices.tsv by python3 -m slodrive.devices from the deck and the leaf netlists), which their
# posts read for the thin and 5 V device voltages (design review HV1). Both tools use Python's
# standard library alone, so `make netlist` needs no venv. Part of `make netlist`.
HV_BENCHES := function sparam compress twotone asymmetry zbias loop startup startup_rf
HV_DEVICE_BENCHES := compress startup startup_rf
HV_CELL_NETLISTS := $(HV_LEAVES:%=build/netlist/%.spice) build/netlist/slodrive_coil.spice
HV_DECKS := $(HV_BENCHES:%=build/hv/%.sp) $(HV_DEVICE_BENCHES:%=build/hv/%.devices.save)
# The compress staircase's first step: the product's IP1dB is near -7 dBm at tt (its staircase starts
# at -20 dBm); the variant's is near -4 dBm (schematic runs at tt, design note NA4), so its staircase
# starts 2 dB higher and its 24 steps reach +5 dBm, 8 dB past it. The post's --first-dbm in
# signoff/slodrive_hv.toml must name the same level (the rule below checks it). The two-tone levels
# move by 7 dB (the asymmetry deck's tones stay near OP1dB - 6 dB: the variant's OP1dB is some 7 dB
# above the product's).
HV_FIRST_DBM := -18
HV_TONE_SHIFT_DB := 7
HV_DERIVE_compress := --param first_dbm=$(HV_FIRST_DBM) --saves compress.devices.save
HV_DERIVE_startup := --saves startup.devices.save
# The switch-on deck with RF: the variant states no absolute-maximum input yet; +6 dBm is the level
# of design review HV7 (the product's deck holds its datasheet's -6 dBm).
HV_DERIVE_startup_rf := --param pin_dbm=6 --saves startup_rf.devices.save
HV_DERIVE_twotone := --shift ptone=$(HV_TONE_SHIFT_DB)
HV_DERIVE_asymmetry := --shift ptone=$(HV_TONE_SHIFT_DB)

netlist: $(HV_DECKS)

build/hv/%.sp: benches/%.sp slodrive/derive.py mk/hv.mk
	@mkdir -p build/hv
	python3 -m slodrive.derive $< -o $@ $(HV_DERIVE_$*)
	@if [ $* = compress ] && ! grep -q -- '--first-dbm $(HV_FIRST_DBM) ' signoff/slodrive_hv.toml; then \
	  echo "signoff/slodrive_hv.toml: the compress post's --first-dbm is not $(HV_FIRST_DBM), the deck's first_dbm"; \
	  rm -f $@; exit 1; fi

build/hv/%.devices.save: build/hv/%.sp $(HV_CELL_NETLISTS) spice/slodrive_hv.spice spice/slodrive_hv_core.spice slodrive/devices.py
	python3 -m slodrive.devices saves $< $(HV_CELL_NETLISTS) --kinds thin,5v -o $@ --table build/hv/$*.devices.tsv
