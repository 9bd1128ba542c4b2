# kulna-biquad build, benches and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ota bias clkgen modectl sc_array testmux
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/kulna_biquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
# What the records say of the blocks they ran with.
EXTRACTED_NOTE := array, op-amps, bias, test mux, clock generator and mode logic extracted

.PHONY: all netlist layout extract layout-png test tone sim logic flow adc-connect crossings step-mismatch noise-check gain-budget \
	loop-mismatch leakage alias \
	model-response settle-swing loop-swing closed-loop extraction-compare count-search feedthrough thd-spectrum vin-window plots clean \
	loop-subset step-check step-check-record fast-mode modes droop

all: netlist layout extract

# NETLISTS
netlist: $(NETLISTS)

# xschem leaves the top cell's .subckt and its continuation lines commented out; restoring them
# lets a deck include the file directly.
# A missing ~/.xschem makes some batch runs exit 1 with no netlist, so it is made first.
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym cells/*.sch)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/netlist -N $*.raw.spice $<
	sed -e '/^\*\*\.subckt /{s/^\*\*//;:more' -e 'n;s/^\*+/+/;t more' -e '}' -e 's/^\*\*\.ends/.ends/' build/netlist/$*.raw.spice > $@
	rm -f build/netlist/$*.raw.spice
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# LAYOUT
# Magic draws every leaf block (the array, the op-amp, the bias, the test mux, the clock generator
# and the mode logic) from its schematic netlist; the GDS is built, never committed.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(CELLS:%=build/layout/%.gds)

build/layout/sc_array.gds: layout/sc_array.tcl layout/draw.tcl build/netlist/sc_array.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sc_array.tcl < /dev/null > build/layout/sc_array.log 2>&1 || { tail -20 build/layout/sc_array.log; exit 1; }
	@test -s $@ || { echo "no GDS from layout/sc_array.tcl"; exit 1; }

# The clock generator and the mode logic have every device one finger; signoff simulates Magic's
# own extraction of them (see signoff/clkgen.toml and signoff/modectl.toml).
build/layout/ota.gds build/layout/bias.gds build/layout/testmux.gds build/layout/clkgen.gds build/layout/modectl.gds: \
		build/layout/%.gds: layout/%.tcl layout/draw.tcl build/netlist/%.spice
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no GDS from layout/$*.tcl"; exit 1; }

# The pictures of the drawn blocks in doc/, from KLayout's Python module.
PYTHON_EXE ?= python3
layout-png: $(CELLS:%=build/layout/%.gds)
	$(PYTHON_EXE) tools/layout_png.py build/layout/sc_array.gds doc/sc_array_layout.png 700
	$(PYTHON_EXE) tools/layout_png.py build/layout/ota.gds doc/ota_layout.png 700
	$(PYTHON_EXE) tools/layout_png.py build/layout/bias.gds doc/bias_layout.png 500
	$(PYTHON_EXE) tools/layout_png.py build/layout/testmux.gds doc/testmux_layout.png 700
	$(PYTHON_EXE) tools/layout_png.py build/layout/clkgen.gds doc/clkgen_layout.png 700
	$(PYTHON_EXE) tools/layout_png.py build/layout/modectl.gds doc/modectl_layout.png 700

# EXTRACTION
# Magic's extraction of the drawn op-amp, bias and test mux (signoff extract on
# benches/extract.toml), then each with its parallel MOS fingers merged into one device as the
# schematic draws them (tools/merge_fingers.tcl); the configurations simulate the merged files,
# which keep every extracted capacitance and junction area.
DRAWN := ota bias testmux
extract: $(DRAWN:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/layout/%.gds build/netlist/%.spice tools/merge_fingers.tcl
	@mkdir -p build/extracted
	signoff extract benches/extract.toml $* > build/extracted/$*.extract.log 2>&1 || { cat build/extracted/$*.extract.log; exit 1; }
	tclsh tools/merge_fingers.tcl build/extracted/$*.spice $@

# TESTS
# The filter's configuration runs beside the others, which run one after another; each run's
# output goes to build/test/NAME.log, and all are printed in order once both streams end.
BIG_CONFIG := signoff/kulna_biquad.toml
test: netlist layout extract
	tclsh tests/all.tcl
	@mkdir -p build/test
	@signoff run $(BIG_CONFIG) > build/test/kulna_biquad.log 2>&1 & big=$$!; \
	status=0; \
	for config in $(filter-out $(BIG_CONFIG),$(CONFIGS)); do \
		signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$big || status=1; \
	for config in $(CONFIGS); do cat build/test/$$(basename $$config .toml).log; done; \
	exit $$status

# LOGIC
# The sequencer's Icarus benches and its run through the stock OpenROAD flow, as signoff runs them.
logic:
	tclsh tcl/logic.tcl build/logic

flow:
	tclsh flow/run.tcl build/flow

# BENCHES
tone: netlist layout extract
	signoff sim $(CONFIG) tone --corner $(CORNER)

sim: netlist layout extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Each block's shortest bench at the crossings of the ranges, outside CI; the log is kept in
# doc/. tgate_ron runs on the schematic, since the drawn array's extraction has no switch cells.
CROSSINGS := ff_hot_low,ss_cold_passives_low,ff_hot_passives_high
CROSSING_BENCHES := ota_op ota_ac clkgen_tr edges testmux_tr settle step loop_states
crossings: netlist layout extract
	@mkdir -p build
	{ for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 || true; \
	done; \
	signoff sim benches/crossings.toml tgate_ron --corner $(CROSSINGS) --samples 0 --schematic || true; } \
		2>&1 | tee build/crossings.log

# The step bench under 20 fixed-seed mismatch samples at every corner, outside CI, once with
# every device's mismatch and once with the MIM units' held off; the record is kept in doc/.
step-mismatch: netlist layout extract
	@mkdir -p build
	{ signoff sim signoff/kulna_biquad.toml step --samples 20 --corner tt,ss_cold,ff_hot; \
	  echo "== MIM mismatch held off (sw_mm_cmim = 0)"; \
	  signoff sim benches/transistor_mismatch.toml step --samples 20 --corner tt,ss_cold,ff_hot; } 2>&1 | tee build/step_mismatch.log

# The count search at the op-amp gains the corners really give (ota_op: 60.4 dB at ff_hot,
# 59.8 dB at ff_hot and 1.7 V), against the 66 dB it assumed; the record is kept in doc/.
GAINS := 66 60.4 59.8
gain-budget:
	@mkdir -p build
	for gain in $(GAINS); do \
		echo "== A0 = $$gain dB: the drawn counts, then the search's best three"; \
		tclsh tcl/sizing.tcl evaluate -a0_db $$gain; \
		tclsh tcl/sizing.tcl -a0_db $$gain -keep 3; \
	done 2>&1 | tee build/gain_budget.log

# The noise estimate's transient cross-check at tt and ff_hot, outside CI (about an hour);
# the record is kept in doc/.
noise-check: netlist layout extract
	@mkdir -p build
	NOISE_CHECK_MS=2 signoff sim benches/noise_check.toml noise_check --corner tt,ff_hot --samples 0 2>&1 | tee build/noise_check.log

# MODEL AND DATASHEET RECORDS
# Outside CI; each record is kept in doc/records/ with the run that made it. The model's
# parameters and the transistor benches' tones come from the last make test.
SPEC_RUNS := build/signoff/kulna_biquad/spec
MODEL_RUNS := $(SPEC_RUNS)/model

# The model's gain from 1 kHz to 995 kHz at each corner's parameters (about 2 minutes).
model-response:
	tclsh tcl/response.tcl doc/records/model_response.txt tt $(MODEL_RUNS)/tt/model_parameters.txt \
		ss_cold $(MODEL_RUNS)/ss_cold/model_parameters.txt ff_hot $(MODEL_RUNS)/ff_hot/model_parameters.txt

# Each integrator's settling over its output range at the largest input step, three corners.
settle-swing: netlist layout extract
	{ echo "# Written by make settle-swing on $$(date -u +%F): signoff sim of settle_int1 and settle_int2, array, op-amps, bias and test mux extracted"; \
	  signoff sim $(CONFIG) settle_int1 --corner tt,ss_cold,ff_hot; \
	  signoff sim $(CONFIG) settle_int2 --corner tt,ss_cold,ff_hot; } 2>&1 | tee doc/records/settle_swing.txt

# Phase margin with each op-amp's output held at 0.5 V and at 1.3 V, every state, three corners.
loop-swing: netlist layout extract
	signoff sim $(CONFIG) loop_states --corner tt,ss_cold,ff_hot --samples 0 --at level=0.5,1.3 > build/loop_swing.log 2>&1
	{ echo "# Written by make loop-swing on $$(date -u +%F): bench loop_states at three corners; $(EXTRACTED_NOTE)"; \
	  tclsh tcl/loop_swing.tcl build/signoff/kulna_biquad.sim.loop_states/spec/loop_states; } | tee doc/records/loop_swing.txt

# Both loop benches under the same 20 mismatch samples at each corner, the worst states alone and
# all sixteen, compared sample by sample (about 40 CPU minutes).
loop-subset: netlist layout extract
	signoff sim benches/loop_subset.toml loop loop_states --samples 20 --corner tt,ss_cold,ff_hot -j 2 \
		--out build/signoff/loop_subset > build/loop_subset.log 2>&1
	{ echo "# Written by make loop-subset on $$(date -u +%F): benches loop and loop_states, 20 samples at three corners; $(EXTRACTED_NOTE)"; \
	  tclsh tcl/loop_subset.tcl build/signoff/loop_subset/spec; } | tee doc/records/loop_subset.txt

# The stability rows' bench on the worst states under 100 fixed-seed mismatch samples at ff_hot,
# the corner with the least margin, outside CI (review item W6, about 25 CPU minutes): every
# sample's margin, then the least and the count under the rows' 60 degrees.
loop-mismatch: netlist layout extract
	signoff sim $(CONFIG) loop --samples 100 --corner ff_hot -j 2 --out build/signoff/loop_mismatch \
		> build/loop_mismatch.log 2>&1 || true
	{ echo "# Written by make loop-mismatch on $$(date -u +%F) (tcl/records.tcl): bench loop, 100 mismatch samples at ff_hot,"; \
	  echo "# the worst states of each op-amp as signoff/kulna_biquad.toml lists them; $(EXTRACTED_NOTE)"; \
	  tclsh tcl/records.tcl build/signoff/loop_mismatch/spec loop pm1_deg pm2_deg > build/loop_mismatch.txt || exit 1; \
	  cat build/loop_mismatch.txt; \
	  awk 'NR > 1 { n++; for (i = 2; i <= 3; i++) { if (!(i in low) || $$i < low[i]) low[i] = $$i; if ($$i < 60) miss[i]++ } } \
	    END { printf "# %d samples; least A1 %.3f deg, A2 %.3f deg; under 60 deg: A1 %d, A2 %d\n", n, low[2], low[3], miss[2], miss[3] }' \
		build/loop_mismatch.txt; } | tee doc/records/loop_mismatch.txt

# The clock stopped in each phase at ff_hot (1.9 V, 85 C) with VIN at either end of the swing
# (review item W1): each held output's drift and the current into each virtual ground.
leakage: netlist layout extract
	signoff sim $(CONFIG) leakage --corner ff_hot --samples 0 --at hold=0,1 --at level=0.5,1.3 -j 2 \
		--out build/signoff/leakage > build/leakage.log 2>&1
	{ echo "# Written by make leakage on $$(date -u +%F) (tcl/records.tcl): bench leakage at ff_hot; hold 0 stops the clock"; \
	  echo "# low (P2: A1 holds V1), hold 1 high (P1: A2 holds VOUT); drifts in uV/us, currents in pA; $(EXTRACTED_NOTE)"; \
	  tclsh tcl/records.tcl build/signoff/leakage/spec leakage v1_v vout_v v1_drift_uv_per_us vout_drift_uv_per_us \
		i_vg1_pa i_vg2_pa c_vg1_v1_pf c_vg2_vout_pf; } | tee doc/records/leakage.txt

# When the ADC's sampling capacitor may connect to VOUT: C3's VG1-side switch opening after CLK's
# fall at three corners (bench edges); the tone bench at tt with the capacitor held at VSS while
# open, connecting at CLK's fall (the early failing case), 25 ns after it (as the rows run it) and
# 25 ns before CLK's rise (the late failing case); and the tone bench at three corners connecting
# 75 ns after the fall (175 ns before the rise, the latest time the datasheet allows) and at three
# later times, 100 to 150 ns after the fall, for the margin.
adc-connect: netlist layout extract
	signoff sim $(CONFIG) edges --corner tt,ss_cold,ff_hot --samples 0 -j 2 \
		--out build/signoff/adc_connect_edges > build/adc_connect.log 2>&1
	# signoff sim exits 1 when a row is missed, as the failing cases are; a run that printed no
	# figure fails records.tcl below.
	-signoff sim $(CONFIG) tone --corner tt --samples 0 --at adc_connect=0,25e-9,225e-9 -j 3 \
		--out build/signoff/adc_connect_tone >> build/adc_connect.log 2>&1
	-signoff sim $(CONFIG) tone --corner tt,ss_cold,ff_hot --samples 0 \
		--at adc_connect=75e-9,100e-9,125e-9,150e-9 -j 8 \
		--out build/signoff/adc_connect_late >> build/adc_connect.log 2>&1
	# Written to the file and then shown, so a table that failed fails the rule.
	{ echo "# Written by make adc-connect on $$(date -u +%F) (tcl/records.tcl): C3 leaves VOUT when L1E falls and L1E_B"; \
	  echo "# rises, in ns from CLK's fall at half swing (bench edges); THD and gain at 7.8125 kHz with VOUT's 2 pF"; \
	  echo "# held at VSS while open, connected adc_connect s after CLK's fall and opened at its rise, 2 MHz clock,"; \
	  echo "# so connected 250 ns - adc_connect before the rise (bench tone); $(EXTRACTED_NOTE)"; \
	  echo "== edges"; tclsh tcl/records.tcl build/signoff/adc_connect_edges/spec edges c3_off_l1e_ns c3_off_l1e_b_ns && \
	  echo "== tone at tt: at CLK's fall, 25 ns after it and 25 ns before its rise" && \
	  tclsh tcl/records.tcl build/signoff/adc_connect_tone/spec tone thd_db gain_db && \
	  echo "== tone at three corners: 75 ns after CLK's fall (the latest allowed) and later" && \
	  tclsh tcl/records.tcl build/signoff/adc_connect_late/spec tone thd_db gain_db; } \
		> doc/records/adc_connect.txt; status=$$?; cat doc/records/adc_connect.txt; exit $$status

# A blocker at fclk - 20 kHz and fclk - 50 kHz through the 1 kOhm source, read where it folds, at
# tt and each of the three clocks (review item W7).
alias: netlist layout extract
	signoff sim $(CONFIG) alias --corner tt --samples 0 --at fold=20e3,50e3 -j 2 \
		--out build/signoff/alias_2m > build/alias.log 2>&1
	signoff sim $(CONFIG) alias_1m --corner tt --samples 0 --at period=1e-6 --at fold=20e3,50e3 -j 2 \
		--out build/signoff/alias_1m >> build/alias.log 2>&1
	signoff sim $(CONFIG) alias_500k --corner tt --samples 0 --at period=2e-6 --at fold=20e3,50e3 -j 2 \
		--out build/signoff/alias_500k >> build/alias.log 2>&1
	{ echo "# Written by make alias on $$(date -u +%F) (tcl/records.tcl): gain of a 0.4 V blocker at fclk - fold into the"; \
	  echo "# channel at the fold, VOUT read once a clock at the end of P2, tt; $(EXTRACTED_NOTE)"; \
	  echo "== alias (2 MHz)"; tclsh tcl/records.tcl build/signoff/alias_2m/spec alias fold_khz gain_db && \
	  echo "== alias_1m" && tclsh tcl/records.tcl build/signoff/alias_1m/spec alias_1m fold_khz gain_db && \
	  echo "== alias_500k" && tclsh tcl/records.tcl build/signoff/alias_500k/spec alias_500k fold_khz gain_db; } \
		| tee doc/records/alias.txt

# Each transient bench over a ladder of maximum steps, each against the finest; the record names
# the largest step kept for each, and whether the two finest steps agree (review item W2).
# - corner50, function, startup and supply at tt, and the step bench at three corners;
# - each corner bench at its own clock at tt (80 ns and up for 1 MHz and 500 kHz);
# - each tone bench at ss_cold and ff_hot, where THD moves most: a converged reference first, two
#   steps at reltol 1e-4 with as many points a clock at every clock (1.25 and 2.5 ns at 2 MHz,
#   2.5 and 5 ns at 1 MHz, 5 and 10 ns at 500 kHz), which the README and datasheet quote beside
#   CI's figure; then the ladder at ngspice's default reltol of 1e-3, as CI runs it, each step
#   judged against the reference's finest.
# About 10 CPU hours. Each run target runs two decks at once, and `make -j4 step-check` runs four
# targets at once; step-check-record writes the record from their run folders.
STEP_BENCHES := corner50 function startup supply
STEP_SIZES := 2.5e-9,5e-9,10e-9,20e-9,40e-9
STEP_MODE_SIZES := 5e-9,10e-9,20e-9,40e-9,80e-9
TONE_CORNERS := ss_cold,ff_hot
STEP_RUNS := build/signoff
STEP_CHECK_RUNS := step-check-benches step-check-step step-check-corner-1m step-check-corner-500k \
	step-check-tone step-check-tone-1m step-check-tone-500k step-check-tone-ref step-check-tone-1m-ref \
	step-check-tone-500k-ref
.PHONY: $(STEP_CHECK_RUNS)
step-check: $(STEP_CHECK_RUNS)
	$(MAKE) step-check-record
step-check-benches: netlist layout extract
	signoff sim $(CONFIG) $(STEP_BENCHES) --corner tt --samples 0 --at maxstep=$(STEP_SIZES) -j 2 \
		--out $(STEP_RUNS)/step_check > build/step_check.log 2>&1
step-check-step: netlist layout extract
	signoff sim $(CONFIG) step --corner tt,ss_cold,ff_hot --samples 0 --at maxstep=$(STEP_SIZES) -j 2 \
		--out $(STEP_RUNS)/step_check_step > build/step_check_step.log 2>&1
step-check-corner-1m: netlist layout extract
	signoff sim $(CONFIG) corner_1m --corner tt --samples 0 --at period=1e-6 --at read=40 \
		--at maxstep=$(STEP_MODE_SIZES) -j 2 --out $(STEP_RUNS)/step_check_corner_1m > build/step_check_corner_1m.log 2>&1
step-check-corner-500k: netlist layout extract
	signoff sim $(CONFIG) corner_500k --corner tt --samples 0 --at period=2e-6 --at read=40 \
		--at maxstep=$(STEP_MODE_SIZES) -j 2 --out $(STEP_RUNS)/step_check_modes_corner > build/step_check_modes_corner.log 2>&1
step-check-tone: netlist layout extract
	signoff sim $(CONFIG) tone --corner $(TONE_CORNERS) --samples 0 --at maxstep=2.5e-9,5e-9,10e-9,20e-9 \
		-j 2 --out $(STEP_RUNS)/step_check_tone > build/step_check_tone.log 2>&1
step-check-tone-1m: netlist layout extract
	signoff sim $(CONFIG) tone_1m --corner $(TONE_CORNERS) --samples 0 --at period=1e-6 \
		--at maxstep=5e-9,10e-9,20e-9,40e-9 -j 2 --out $(STEP_RUNS)/step_check_tone_1m > build/step_check_tone_1m.log 2>&1
step-check-tone-500k: netlist layout extract
	signoff sim $(CONFIG) tone_500k --corner $(TONE_CORNERS) --samples 0 --at period=2e-6 \
		--at maxstep=10e-9,20e-9,40e-9,80e-9 -j 2 --out $(STEP_RUNS)/step_check_tone_500k > build/step_check_tone_500k.log 2>&1
step-check-tone-ref: netlist layout extract
	signoff sim $(CONFIG) tone --corner $(TONE_CORNERS) --samples 0 --at maxstep=1.25e-9,2.5e-9 --at reltol=1e-4 \
		-j 2 --out $(STEP_RUNS)/step_check_tone_ref > build/step_check_tone_ref.log 2>&1
step-check-tone-1m-ref: netlist layout extract
	signoff sim $(CONFIG) tone_1m --corner $(TONE_CORNERS) --samples 0 --at period=1e-6 --at maxstep=2.5e-9,5e-9 \
		--at reltol=1e-4 -j 2 --out $(STEP_RUNS)/step_check_tone_1m_ref > build/step_check_tone_1m_ref.log 2>&1
step-check-tone-500k-ref: netlist layout extract
	signoff sim $(CONFIG) tone_500k --corner $(TONE_CORNERS) --samples 0 --at period=2e-6 --at maxstep=5e-9,10e-9 \
		--at reltol=1e-4 -j 2 --out $(STEP_RUNS)/step_check_tone_500k_ref > build/step_check_tone_500k_ref.log 2>&1
step-check-record:
	{ echo "# Written by make step-check on $$(date -u +%F); $(EXTRACTED_NOTE)"; \
	  tclsh tcl/step_check.tcl $(STEP_RUNS)/step_check/spec $(STEP_BENCHES) && \
	  tclsh tcl/step_check.tcl $(STEP_RUNS)/step_check_step/spec step && \
	  tclsh tcl/step_check.tcl $(STEP_RUNS)/step_check_corner_1m/spec corner_1m && \
	  tclsh tcl/step_check.tcl $(STEP_RUNS)/step_check_modes_corner/spec corner_500k && \
	  echo "# The tone benches' ladders at reltol 1e-3 against their converged references at reltol 1e-4" && \
	  { tclsh tcl/step_check.tcl -reference $(STEP_RUNS)/step_check_tone_ref/spec $(STEP_RUNS)/step_check_tone/spec tone; \
	  tclsh tcl/step_check.tcl -reference $(STEP_RUNS)/step_check_tone_1m_ref/spec $(STEP_RUNS)/step_check_tone_1m/spec tone_1m; \
	  tclsh tcl/step_check.tcl -reference $(STEP_RUNS)/step_check_tone_500k_ref/spec \
		$(STEP_RUNS)/step_check_tone_500k/spec tone_500k; }; } | tee doc/records/step_check.txt

# The mode rows' benches at three corners, for the README's and datasheet's modes table.
MODE_BENCHES := corner_1m tone_1m corner_500k tone_500k
modes: netlist layout extract
	signoff sim $(CONFIG) $(MODE_BENCHES) noise --corner tt,ss_cold,ff_hot --samples 0 -j 2 \
		--out build/signoff/modes > build/modes.log 2>&1
	{ echo "# Written by make modes on $$(date -u +%F) (tcl/records.tcl): the clock modes' benches, array, op-amps, bias and test mux extracted"; \
	  for bench in corner_1m corner_500k; do echo "== $$bench"; \
		tclsh tcl/records.tcl build/signoff/modes/spec $$bench gain_db || exit 1; done; \
	  for bench in tone_1m tone_500k; do echo "== $$bench"; \
		tclsh tcl/records.tcl build/signoff/modes/spec $$bench gain_db thd_db vout_min vout_max || exit 1; done; \
	  echo "== noise"; tclsh tcl/records.tcl build/signoff/modes/spec noise band_khz noise_uv dr_db; } \
		| tee doc/records/modes.txt

# The held outputs' droop at a 500 kHz clock at ff_hot, at the two finest steps of the check, and
# the gain at a 40th of the clock against the 2 MHz bench at the same corner and step.
droop: netlist layout extract
	signoff sim $(CONFIG) droop_500k --corner ff_hot --samples 0 --at period=2e-6 --at read=40 \
		--at maxstep=2.5e-9,5e-9 -j 2 --out build/signoff/droop > build/droop.log 2>&1
	signoff sim $(CONFIG) corner50 --corner ff_hot --samples 0 --at maxstep=5e-9 -j 1 \
		--out build/signoff/droop_2m >> build/droop.log 2>&1
	{ echo "# Written by make droop on $$(date -u +%F) (tcl/records.tcl): ff_hot, array, op-amps, bias and test mux extracted"; \
	  echo "== droop_500k: gain at 12.5 kHz, and the held outputs' change from 200 ns into the hold to its end"; \
	  tclsh tcl/records.tcl build/signoff/droop/spec droop_500k gain_db droop_v1_mean_uv droop_v1_worst_uv \
		droop_v1_slope_ppm droop_v2_mean_uv droop_v2_worst_uv droop_v2_slope_ppm && \
	  echo "== corner50: gain at 50 kHz, 2 MHz clock" && \
	  tclsh tcl/records.tcl build/signoff/droop_2m/spec corner50 gain_db; } | tee doc/records/droop.txt

# A 4 MHz clock (100 kHz corner) with IREF at 10 and 20 uA, three corners, misses included; the
# filter decks' maximum step is halved with the period, and the settle decks take scale = 0.5.
FAST_RUNS := build/signoff/fast_mode
fast-mode: netlist layout extract
	-signoff sim benches/fast_mode.toml corner_4m supply_4m --corner tt,ss_cold,ff_hot --samples 0 \
		--at period=250e-9 --at maxstep=20e-9 --at bias_current=10e-6,20e-6 -j 2 \
		--out $(FAST_RUNS)/filter > build/fast_mode.log 2>&1
	-signoff sim benches/fast_mode.toml settle_int1_4m settle_int2_4m --corner tt,ss_cold,ff_hot --samples 0 \
		--at scale=0.5 --at bias_current=10e-6,20e-6 -j 2 --out $(FAST_RUNS)/settle >> build/fast_mode.log 2>&1
	{ echo "# Written by make fast-mode on $$(date -u +%F) (tcl/records.tcl): 4 MHz clock, array, op-amps, bias and test mux extracted"; \
	  echo "== corner_4m: gain at 100 kHz"; tclsh tcl/records.tcl $(FAST_RUNS)/filter/spec corner_4m gain_db; \
	  echo "== settle_int1_4m: integrator 1's residual against a 1 MHz clock"; \
	  tclsh tcl/records.tcl $(FAST_RUNS)/settle/spec settle_int1_4m residual_pct residual_worst_pct out_low out_high; \
	  echo "== settle_int2_4m: integrator 2's residual against a 1 MHz clock"; \
	  tclsh tcl/records.tcl $(FAST_RUNS)/settle/spec settle_int2_4m residual_pct residual_worst_pct out_low out_high; \
	  echo "== supply_4m: supply current"; tclsh tcl/records.tcl $(FAST_RUNS)/filter/spec supply_4m idd_ma; } \
		2>&1 | tee doc/records/fast_mode.txt
	@! grep -q '^Error' doc/records/fast_mode.txt

# The count search at the virtual-ground parasitic of the drawn array and of bench ratios.
count-search:
	@mkdir -p build
	{ echo "# Written by make count-search (tcl/sizing.tcl) on $$(date -u +%F)"; \
	for parasitic in 60 360 440; do \
		echo "== $$parasitic fF at each virtual ground: the drawn counts, then the search's best three"; \
		tclsh tcl/sizing.tcl evaluate -cp_ff $$parasitic; \
		tclsh tcl/sizing.tcl -cp_ff $$parasitic -keep 3; \
	done; } 2>&1 | tee doc/records/count_search_parasitic.txt

# VIN to VOUT past the sampling, through the drawn array's couplings, at three corners.
feedthrough: netlist layout extract
	{ echo "# Written by make feedthrough on $$(date -u +%F): signoff sim of bench feedthrough, array, op-amps, bias and test mux extracted"; \
	  signoff sim $(CONFIG) feedthrough --corner tt,ss_cold,ff_hot; } 2>&1 | tee doc/records/feedthrough.txt

# The tester's third window on the transistors at three corners (sequencer in the loop): gain at
# 7.8125 kHz over one coherent period and at 50 kHz over two; the logic bench's pass limits for
# the model come from this record (about 10 CPU minutes a corner).
closed-loop: netlist layout extract
	{ echo "# Written by make closed-loop on $$(date -u +%F): signoff sim of bench closed_loop, array, op-amps, bias and test mux extracted"; \
	  signoff sim $(CONFIG) closed_loop --corner tt,ss_cold,ff_hot; } 2>&1 | tee doc/records/closed_loop.txt

# Each row's figure with every block on its schematic and with the drawn blocks extracted, side by
# side, nominal devices at three corners (about two hours of CPU over both runs; make -j3 runs
# three benches at once); a move of more than a tenth of a row's margin is marked for its cause.
ROW_BENCHES := function tone corner50 step startup supply loop loop_states noise model tone_1m corner_1m tone_500k corner_500k
COMPARE := build/compare
extraction-compare: $(ROW_BENCHES:%=$(COMPARE)/%.extracted.csv)
	{ echo "# Written by make extraction-compare (tools/side_by_side.tcl) on $$(date -u +%F): signoff sim of the row benches,"; \
	  echo "# --schematic against the drawn blocks extracted, nominal devices. The mismatch rows phase_margin_1 and"; \
	  echo "# phase_margin_2 give no figure without samples; bench loop_states gives every state's nominal margin"; \
	  tclsh tools/side_by_side.tcl "signoff/kulna_biquad.limits.toml $(CONFIG)" \
		"$(ROW_BENCHES:%=$(COMPARE)/%.schematic.csv)" "$(ROW_BENCHES:%=$(COMPARE)/%.extracted.csv)"; } \
		| tee doc/records/schematic_vs_extracted.txt

# One bench's two runs share its run folder, so they follow each other. A row may be missed on
# the schematic, which the record shows (the stability subset is chosen for the extracted
# op-amps); any other end of that run, and any miss with the blocks extracted, stops the record.
$(COMPARE)/%.extracted.csv: netlist layout extract
	@mkdir -p $(COMPARE)
	signoff sim $(CONFIG) $* --corner tt,ss_cold,ff_hot --samples 0 --schematic > $(COMPARE)/$*.schematic.log 2>&1 \
		|| { tail -1 $(COMPARE)/$*.schematic.log | grep -q '^Not a sign-off' \
		&& grep -q '^row .*, missed on the schematic' $(COMPARE)/$*.schematic.log \
		&& ! grep '^row ' $(COMPARE)/$*.schematic.log | grep -qv ', \(met\|missed\) on the schematic'; } \
		|| { tail -5 $(COMPARE)/$*.schematic.log; exit 1; }
	cp build/signoff/kulna_biquad.sim.$*/spec/values.csv $(COMPARE)/$*.schematic.csv
	signoff sim $(CONFIG) $* --corner tt,ss_cold,ff_hot --samples 0 > $(COMPARE)/$*.extracted.log 2>&1
	cp build/signoff/kulna_biquad.sim.$*/spec/values.csv $@

# The share of a VIN step that C1 takes, by the step's time about CLK's rise, at three corners.
vin-window: netlist layout extract
	{ echo "# Written by make vin-window on $$(date -u +%F): signoff sim of bench vin_window (benches/vin_window.toml), array, op-amps, bias and test mux extracted"; \
	  for corner in tt ss_cold ff_hot; do signoff sim benches/vin_window.toml vin_window --corner $$corner; done; } \
		2>&1 | tee doc/records/vin_window.txt

# The THD bench's spectrum at its worst corner, for the datasheet.
thd-spectrum:
	tclsh tools/spectrum.tcl $(SPEC_RUNS)/tone/ss_cold/tone.txt > doc/records/thd_spectrum_ss_cold.txt

# The datasheet's curves from the records above and the last make test.
plots:
	@mkdir -p build/plots
	tclsh tcl/logic.tcl build/plots > /dev/null
	vvp -n build/plots/seq_tb.vvp +trace=build/plots/tester_trace.txt > /dev/null
	tclsh tools/transistor_points.tcl $(SPEC_RUNS) > build/plots/transistor_points.txt
	gnuplot -e "response='doc/records/model_response.txt'; points='build/plots/transistor_points.txt'; spectrum='doc/records/thd_spectrum_ss_cold.txt'; trace='build/plots/tester_trace.txt'; folder='doc'" tools/plots.gp

clean:
	rm -rf build
