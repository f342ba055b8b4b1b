# dpa: 3 to 10 GHz distributed power amplifier on SG13G2

dpa is hard IP for the transmitter of a UWB radar and localization chip on IHP SG13G2. It is a
four-section traveling-wave amplifier with a tapered collector line and power-matched HBT
cascode cells, and it gives at least 8 dB of flat gain into 50 ohm from 3 to 10 GHz. At
power-up it calibrates its own quiescent current: a successive-approximation search trims a
5-bit current DAC until a replica cell draws 60 times the reference current.

```
            RFIN                                                       RFOUT
             |                                                           ^
   base line | Lb/2  Lb    Lb    Lb   Lb/2   rppd 50R                    | Cout (cmim)
             o--^^--o--^^--o--^^--o--^^--o---/\/\--GND      VCC--choke---o
             |Cb1   |Cb2   |Cb3   |Cb4                                   |
            [C1]   [C2]   [C3]   [C4]   four cascode cells (La, Ca)      |
             |      |      |      |                                      |
  coll. line o-Lc1--o-Lc2--o-Lc3--o-Lc4----------------------------------o
             |      |      |      |     each node: S22 absorber (rppd, cmim)
            200R   100R   67R    50R    segment impedances, open far end

  IREF --> [dac 5 bit] --> [mirror, divider] --> cell and replica bases
  CLK, RST_N --> [cal logic: SAR] <-- [comparator: preamp, level shift, StrongARM] <-- replica vs IREF
                  | code[4:0] to dac, CAL_DONE out; vcc_ok (dpa_vccok) lets the search start
```

## Results

These figures come from CI's `make check` on commit 0210d5b (`.ci/run` on a clean clone with an
empty HOME, 2026-12-21), which runs `signoff run signoff/core.toml` and then `signoff run
signoff/dpa.toml`. Both end in SIGNOFF PASS, and `signoff/pending` lists nothing. `make check`
took 1081 s of wall time on 8 cores. All three planted faults of `signoff/dpa.toml` and the
layout fault of `signoff/core.toml` were caught. A second clean-clone run on e98c4a7, which
added the datasheet's tables, also exited 0 with both verdicts SIGNOFF PASS and the same
figures (`make check` 905 s). So did a third on c8913fc, which merged the one-tone measurements
and the model's ngspice runs into one place each (`make check` 833 s, figures unchanged).

`signoff run signoff/dpa.toml --release` was tried once, on the same commit in the clean clone
after that CI run. It ended in SIGNOFF PASS with the release bars (report.json gives
`"release": true`), with every figure equal to the CI run's and the three faults caught.

The core (`dpa_core`: the four cells with Ca, the replica, the mirror reference with its
cascode and beta helper, and the CB divider) is drawn by `layout/dpa_core.py`.
`signoff/core.toml` passes it through DRC in the kit's deck, LVS and extraction with wire
resistance, so the DC drops of the ground return count. It holds the cells' current to eight
times the replica's at every corner (0.9973 to 0.9986 against 0.97 to 1.03 in the row
`cell_to_replica`) and each cell to within 2 % of the
four cells' mean (0.12 to 0.14 % in the row `cell_spread`), in `signoff run
signoff/core.toml` on this branch before merge. Every bench of `signoff/dpa.toml` that holds
the core runs its capacitance-only extraction,
with the schematic lines, DAC, comparator and `vcc_ok`. The Netlist column says which for each
row, since signoff's own status calls a run "on the schematic" while any block is still a
schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| S21, least from 3 to 10 GHz, extracted cells | at least 8 | 10.401 | dB | slow | 10.401 | 13.349 | extracted core | met on the schematic |
| S22, greatest from 3 to 10 GHz, extracted cells | at most -7 | -8.3008 | dB | slow | -10.496 | -8.3008 | extracted core | met on the schematic |
| Gain compression at 8 dBm output and 6 GHz, extracted cells | at most 1 | 0.4734 | dB | slow_cold | 0.46 | 0.4734 | extracted core | met on the schematic |
| Total cell quiescent current after calibration, whole IP on transistors | at least 22.56, at most 25.44 | 24.139 | mA | fast | 23.982 | 24.139 | extracted core | met on the schematic |
| Total cell quiescent current after calibration, DC bench, 20 mismatch samples | at least 22.56, at most 25.44 | 23.452 | mA | tt sample 13 | 23.452 | 24.474 | extracted core | met on the schematic |
| Calibration cycles of the 10 MHz clock after reset release | at most 64 | 48 | cycles | tt | 48 | 48 | extracted core | met on the schematic |
| DC power from both supplies after calibration | at most 150 | 79.183 | mW | tt | 79.183 | 79.183 | extracted core | met on the schematic |
| Model S21 against the extracted cells at 6 GHz, absolute difference | at most 1 | 0.30161 | dB | tt | 0.14778 | 0.30161 | model against extracted core | met on the schematic |
| Whole IP with its logic: power-up, calibration, then 6 GHz gain, typical | at least 8 | 12.279 | dB | tt | 12.279 | 12.279 | extracted core | met on the schematic |
| Whole IP with its logic: power-up, calibration, then 6 GHz gain | at least 8 | 11.161 | dB | slow | 11.161 | 13.636 | extracted core | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 50 GHz, calibrated bias | at least 1 | 1.0081 |  | fast | 1.0081 | 1.0121 | extracted core | met on the schematic |
| Calibration logic: self-checking bench and reset test failures | at most 0 | 0 |  | tt | 0 | 0 | RTL | met |
| Calibration logic after the OpenROAD flow: setup slack at the slow corner, 5 % derate | at least 0 | 78.587 | ns | tt | 78.587 | 78.587 | routed logic | met |
| Calibration logic after the OpenROAD flow: hold slack at the fast corner, 5 % derate | at least 0 | 0.1288 | ns | tt | 0.1288 | 0.1288 | routed logic | met |
| Calibration logic after the OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | routed logic | met |
| Total cell quiescent current before calibration (reset code) | no limit | 24.543 | mA | tt | 22.745 | 25.62 | extracted core | measured on the schematic (stretch) |
| Total cell quiescent current before calibration, 20 mismatch samples | no limit | 25.113 | mA | tt sample 1 | 23.663 | 25.266 | extracted core | measured on the schematic (stretch) |
| S11, greatest from 3 to 10 GHz, extracted cells | at most -10 | -13.563 | dB | tt | -13.563 | -13.563 | extracted core | met on the schematic (stretch) |
| Power-added efficiency at 8 dBm output and 6 GHz, both supplies | at least 6 | 7.156 | % | tt | 7.156 | 7.156 | extracted core | met on the schematic (stretch) |
| Total cell quiescent current, trimmed with VCC at 2.38 V and read at the corner's VCC | at least 22.56, at most 25.44 | 24.386 | mA | fast | 24.05 | 24.386 | extracted core | met on the schematic |
| Cell current at code 16 after the trim search against before it, same mismatch sample | at least -0.01, at most 0.01 | 0.0001933 | % | tt sample 3 | -0.00018776 | 0.0001933 | extracted core | met on the schematic |
| Edwards-Sinsky mu, least from 0.5 to 50 GHz, above the low band edge | at least 1 | 1.0139 |  | slow | 1.0139 | 1.0183 | extracted core | met on the schematic |
| Least mean base current of the CE and CB devices of cells 1 and 4 at 8 dBm output and 3 and 6 GHz, which avalanche must not reverse | at least 0 | 0.0308 | uA | fast | 0.0308 | 0.0308 | extracted core | met on the schematic |
| Largest peak Vcb of the CE and CB devices of cells 1 and 4 at 8 dBm output and 3 and 6 GHz, against the BVCBO minimum | at most 3.8 | 1.3209 | V | fast | 1.3209 | 1.3209 | extracted core | met on the schematic |
| Total cell quiescent current after calibration, VCC ramped from zero after reset release, whole IP on transistors | at least 22.56, at most 25.44 | 24.139 | mA | fast | 23.982 | 24.139 | extracted core | met on the schematic |
| Phase margin of the DAC's regulated IREF input loop, least of codes 0, 16 and 31 | at least 45 | 64.98 | deg | fast | 64.98 | 78.06 | schematic (DAC and bias) | met |
| LSB of the cell current against code, from the model's fit, as a share of the reset code's current | at most 1 | 0.96648 | % | slow_cold | 0.95756 | 0.96648 | model against extracted core | met on the schematic |

The rows after the locked ones are this project's own:

| Row | What it holds |
|---|---|
| `icq_cal_low_supply` | a trim search with VCC at 2.38 V (just above the lowest `vcc_ok` trip), read at the corner's supply |
| `icq_trim_repeat` | the current at code 16 read again after the search on the same mismatch sample |
| `stability_inner` | the least mu from 0.5 to 50 GHz, above the low edge where mu is only 1/\|S22\| |
| `ratings_base_current`, `ratings_vcb_peak` | at 8 dBm output, 3 and 6 GHz, no device's mean base current reverses and Vcb stays under BVCBO |
| `icq_cal_vcc_ramp` | calibration with VCC ramping from zero after reset release |
| `iref_loop_margin` | phase margin of the DAC's regulated IREF input |
| `model_dac_lsb` | the LSB of the cell current against code, from the model's fit, at most 1 % of the reset code's current |
| `compression_edges` | compression at 8 dBm output at 3 and 10 GHz, at both slow corners, at most 1 dB |
| `oip3`, `oip3_slope` | the two-tone OIP3 at 5.8 and 6.2 GHz on the transistors and the slope of its products (printed) |
| `model_oip3` | the model's OIP3 against the cells' at 5.8 and 6.2 GHz, within 1 dB at `tt` |
| `icq_cal_cold_read_hot`, `icq_cal_hot_read_cold` | over the 20 mismatch samples at `tt`, a trim search at -40 C read at 85 C, and at 85 C read at -40 C; stretch rows `icq_temp_drift_cold_to_hot` and `icq_temp_drift_hot_to_cold` hold the change to +-3 % |

The calibration's error split, with two further mismatch draws run outside CI, is described
in "Calibration accuracy under mismatch" (doc/), and the ratings, start-up and loop benches in
"Ratings under drive, start-up and the IREF loop". The crossings are in the design notes,
section "Crossings".

![Drawn core](doc/core_layout.png)

The drawn core, 324 by 150 um (`make layout-plot`, which renders `build/gds/dpa_core.gds`).
The line-side ports (in, ce, em, out of each cell) are on the top edge. "dpa core layout"
(doc/) describes the floorplan and the extracted wiring.

The datasheet ("dpa datasheet", doc/) gives the ports, the operating conditions, every figure
with its least, typical and greatest value, the plots (S-parameters, mu, group delay, gain and
PAE against output power, calibration, current against code, mismatch spread), the linearity
and 32-code calibration records on the model, the model's fitted parameters per corner and how
to use the model.

## Model, logic and flow

`model/dpa_amp.va` is a Verilog-A model of `dpa_top`, with the same ports, compiled by OpenVAF.
At every corner three benches fit it, each from its own short runs of the extracted core.
`model` fits the gain and band shape to the S-parameters and prints `s21_err_db` at 6 GHz, where
the fit left a gap. `model_codes` fits the bias to the current against code. `model_linearity`
fits the compression and the third-order term to one- and two-tone drives, and prints the
model's OIP3 against the cells' at tones the fit did not use. The `logic` bench runs the calibration logic's
self-checking testbench (the search against a behavioural bias loop) and its reset test in
Icarus. The `flow` bench takes the logic through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in `$FLOW_HOME`, ihp-sg13g2) and times it at the slow and fast Liberty
corners with a 5 % derate.

## Running it

The main job runs the whole IP (every analog block on transistors, the calibration logic in
ngspice's d_cosim) at the typical corner, from reset release through calibration to a 6 GHz
tone, and prints the gain, the quiescent current, the calibration cycles and the DC power:

    make sim

The tests, as CI runs them (build the logic, the measurement tests, then the whole sign-off):

    make check

The block benches (cell, lines, amplifier with bench bias, bias and DAC, comparator, logic
with the comparator) run at every corner with `make -j8 blocks`. CI does not run them.

Other targets, none of them run by CI:

| Target | What it does |
|---|---|
| `make model` | compiles the Verilog-A model into build/model/dpa_amp.osdi |
| `make logic`, `make flow` | the logic benches and the OpenROAD flow, as CI's benches run them |
| `make -j4 model-fits` | the three model benches at the four corners, leaving each corner's parameters in build/model/fit |
| `make p1db`, `make oip3`, `make cal32` | the P1dB and two-tone OIP3 sweeps and the 32-code calibration record on the model |
| `make datasheet-plots` | the benches behind the datasheet's plots, then the plots |
| `make split`, `make -j8 crossings` | the calibration error split and the crossings |

`signoff` is a tool this project needs; it is installed on the machine and is not part of the
repository. So are ngspice, Verilator, OpenVAF, Icarus Verilog, Magic, Netgen, KLayout, Yosys,
OpenROAD with OpenROAD-flow-scripts, and the IHP SG13G2 kit under `$PDK_ROOT`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

## Ports of dpa_top

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 0 V DC | 50 ohm input, DC level set by the base line's termination |
| RFOUT | output | AC coupled | 50 ohm output through the series blocking capacitor |
| VCC | supply | 2.55 to 2.85 V | RF and bias supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply: latch, calibration logic, DAC switches |
| GND | ground | | common ground and substrate |
| IREF | input | 0.3 V or less | 50 uA reference current into a low-impedance input |
| CLK | input | VDDL | 10 MHz calibration clock |
| cmp, vcc_ok | output | VDDL | comparator decision and supply flag, to the calibration logic |
| d4..d0 | input | VDDL | DAC code from the calibration logic |

The calibration logic (`rtl/dpa_cal.sv`) takes CLK, RST_N, cmp and vcc_ok and drives the code
and CAL_DONE. The benches place it beside `dpa_top` through d_cosim.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: dpa_ind, dpa_lines, dpa_cascode, dpa_replica, dpa_bias, dpa_core, dpa_dac, dpa_comp, dpa_vccok, dpa_top |
| layout/ | the klayout.db script that draws dpa_core |
| rtl/ | the calibration logic and its d_cosim wrapper |
| model/ | the Verilog-A model and its sweeps |
| flow/ | the OpenROAD flow's configuration, constraints and the flow bench |
| benches/ | ngspice decks and their post scripts, the model bench, the logic testbenches and their bench |
| dpa_measure/ | measurements on ngspice output (S-parameters and mu, group delay, tone power, compression, P1dB, PAE, intermodulation, the model's fit, cycle counts) and the ngspice runs of the model bench and sweeps |
| signoff/ | the sign-off configurations (dpa.toml, core.toml for the drawn core, crossings.toml outside CI), the locked limits and the list of open items |
| doc/ | the datasheet, design notes, the design review, the plots and the scripts that make them |
| tests/ | tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |

The Python packages are listed in requirements.txt. CI (`.ci/run`) installs them and runs
`make check`.
