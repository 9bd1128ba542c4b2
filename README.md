# kulna-biquad

kulna-biquad is a second-order Butterworth switched-capacitor low-pass filter for SKY130, built at transistor level. It has a 50 kHz corner at a 2 MHz clock and serves as the channel-select filter after the mixer of a sub-GHz low-IF receiver, where it is judged first on distortion and noise over a 0.8 Vpp output swing. Two stray-insensitive integrators run in a loop, and every capacitor is a whole number of one square 200 fF cap_mim_m3_1 unit. The counts come from a search over whole counts that includes the op-amps' finite gain and the parasitic at each virtual ground. A test mode lets a tester step each integrator alone. The supply is 1.7 to 1.9 V and the temperature range -40 to 85 C.

```
            SG 0.9 V        VB 0.6 V       IREF 10 uA
              |               |               |
 VIN --[C1]--+-- A1 (CA) -- V1 --[C2]-- A2 (CB) -- V2 = VOUT --> ADC 2 pF
             ^    ^  damping C4          |                |
             |    +----------------------+                +--> testmux --> TOUT
             +-------------[C3]  <-------- V2
 CLK --> clkgen --> modectl <-- MODE1 MODE0 IRST
```

## Results

Every figure below is from the schematic (the leaf cells' xschem netlists with junction areas and the estimated wire loads of `spice/kulna_wires.spice`), made by `signoff run signoff/kulna_biquad.toml` on 2026-12-24. The worst value over the corners tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C) is given, with the corner in parentheses. No block is drawn yet, so nothing here is from an extracted layout.

| row | limit | figure | status | run |
|---|---|---|---|---|
| function_tt: selectivity 15.625 vs 125 kHz, tt | at least 14 dB | 15.83 dB | met | bench function |
| function: the same at every corner | at least 14 dB | 15.82 dB (ss_cold) | met | bench function |
| gain_7k8 | -0.25 to 0.25 dB | -0.011 dB (ff_hot) | met | bench tone |
| gain_50k | -3.35 to -2.65 dB | -2.984 dB (ss_cold; -3.002 dB at ff_hot) | met on the schematic; the extracted array is not drawn yet | bench corner50 |
| model_agreement | at most 0.2 dB | none | pending: no model yet | none |
| thd at 0.8 Vpp, 7.8125 kHz | at most -60 dB | -79.8 dB (ff_hot) | met | bench tone |
| thd_stretch | at most -70 dB | -79.8 dB (ff_hot) | met (stretch) | bench tone |
| dynamic_range (estimate) | at least 66 dB | 66.7 dB (ff_hot) | met | bench noise |
| dynamic_range_stretch (estimate) | at least 72 dB | 66.7 dB (ff_hot) | missed (stretch, gates nothing) | bench noise |
| phase_margin_1, 20 mismatch samples a corner | at least 60 deg | 67.8 deg (ff_hot) | met | bench loop |
| phase_margin_2, 20 mismatch samples a corner | at least 60 deg | 68.1 deg (ff_hot) | met | bench loop |
| startup | at most 40 us | 7.2 us (ss_cold) | met | bench startup |
| step_int1 | -1 to 1 % | -0.09 % (ff_hot) | met | bench step |
| step_int2 | -1 to 1 % | -0.20 % (ff_hot) | met | bench step |
| supply_current at tt | at most 1 mA | 0.468 mA | met | bench supply |
| sequencer rows (5) | see the limits file | none | pending: no sequencer yet | none |

The dynamic range is an estimate, because ngspice has no periodic noise analysis: per-phase `.noise` of each op-amp, folded into the band, plus 2 kT/C for each sampling capacitor, each carried to VOUT through the filter's own transfer (`tcl/noise.tcl` gives the method). Open items stand in `signoff/pending`, which CI prints.

## Use

The filter's main job, the tone bench at the typical corner (it makes the netlists first and prints gain and THD):

```
make tone
```

The tests (tcltest, then `signoff run` on each configuration in `signoff/`), as CI runs them:

```
make test
```

Both need the project's one outside tool, `signoff`, which judges what the project builds. Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN. They also need the sky130A kit under `$PDK_ROOT`, ngspice 45, xschem, tclsh 8.6 and make. `.ci/run` installs the Debian packages and checks that the rest is there.

`make sim BENCH=step CORNER=ss_cold` runs any one bench at one corner.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| VIN | input | from the mixer's 1 kOhm output, centred on SG |
| VOUT | output | to the ADC, 2 pF |
| SG | input | 0.9 V signal ground |
| VB | input | 0.6 V op-amp input bias |
| IREF | input | 10 uA drawn out of the pin |
| CLK | input | 2 MHz, 50 % duty, full swing |
| MODE1, MODE0 | input | 00 filter, 01 first integrator alone, 10 second integrator alone, 11 filter with VOUT on TOUT |
| IRST | input | shorts CA and CB while high |
| TOUT | output | test pin, 10 pF tester load |

VOUT is valid at the end of P2 (the clock's rising edge) and held through P1.

## Capacitor counts

`tclsh tcl/sizing.tcl` searches whole counts and the unit for the least error in f0 and Q, with the op-amps' gain at its 66 dB floor and 60 fF at each virtual ground, within 120 units, every sampling capacitor at least 0.8 pF and C2/CB within 25 % of 0.111 (equal swing at V1 and V2). It printed:

```
 C1  C2  C3  C4  CA  CB side_um unit_fF units f0_err_%  Q_err_%  C2/CB  gain_7k8  gain_50k
  4   4   4   4  16  36    9.85   200.0    68    0.314   -0.249  0.111   -0.0075    -2.991
  5   5   5   5  20  45    8.80   160.2    85    0.314   -0.249  0.111   -0.0075    -2.991
  6   6   6   6  24  54    8.02   133.5   102    0.314   -0.249  0.111   -0.0075    -2.991
  7   7   7   7  28  63    7.41   114.3   119    0.314   -0.249  0.111   -0.0075    -2.991
  6   7   6   7  28  54    8.02   133.5   108    0.318   -0.236  0.130   -0.0082    -2.991
  7   6   7   7  28  54    8.02   133.5   109    0.314   -0.249  0.111   -0.0075    -2.991
  5   6   5   6  24  45    8.80   160.2    91    0.319   -0.234  0.133   -0.0083    -2.990
  6   5   6   6  24  45    8.80   160.2    92    0.314   -0.249  0.111   -0.0075    -2.991
  5   4   5   6  24  30    9.85   200.0    74    0.319   -0.234  0.133   -0.0083    -2.990
  5   4   5   5  20  36    9.85   200.0    75    0.314   -0.249  0.111   -0.0075    -2.991
```

The first row is drawn: 68 units of 9.85 um (200.0 fF at tt). C4/CA cannot come nearer its target of 0.2488 than 1/4 within 120 units, which leaves about 0.4 % of combined error in f0 and Q. `tools/gen_sc_array.tcl` writes `cells/sc_array.sch` from that row.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | xschem schematics and symbols of the leaf cells (ota, bias, clkgen, modectl, sc_array, testmux) and their subcells |
| `spice/` | the filter `kulna_biquad` above the leaf cells, and its estimated wire loads |
| `benches/` | ngspice decks of the filter; `benches/blocks/` those of single blocks |
| `tcl/` | measurements, the noise estimate and the count search |
| `tests/` | tcltest cases; inputs written by the project in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the design review and the design failures |
