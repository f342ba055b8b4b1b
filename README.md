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

These figures come from CI's `make check` on commit 7fdc5c9 (`.ci/run` on a clean clone with an
empty HOME, 2026-12-21), which runs `signoff run signoff/core.toml` and then `signoff run
signoff/dpa.toml`. It exited 0. `signoff/core.toml` ends in SIGNOFF PASS. `signoff/dpa.toml`
ends in SIGNOFF OPEN: every row is met except `ratings_base_current`, which stands in
`signoff/pending` with its four recorded attempts ("ratings_base_current: attempts", doc/).
All four planted faults of `signoff/dpa.toml` and both layout faults of `signoff/core.toml`
were caught. `make check` took 2910 s of wall time on 8 cores, longer than the 25 minutes
aimed at, and the pending list says so. After that run one commit changed a bench: `vcc_ramp`
now steps at up to 5 ns, because it has no RF tone (beb8870). Its four corners were run again
with `signoff sim` on that tree and gave the same codes and currents to 0.1 uA in 338 to 418 s
a run, against 638 s at slow in CI. `signoff run --release` was not tried, because a row is
open.

The core (`dpa_core`: the four cells with Ca, the replica, the mirror reference with its
cascode and beta helper, and the CB divider) is drawn by `layout/dpa_core.py`.
`signoff/core.toml` passes it through DRC in the kit's deck, LVS and extraction with wire
resistance, so the DC drops of the ground return count, and holds the cells' current to eight
times the replica's and each cell to within 2 % of the four cells' mean:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Total cell current against eight times the replica current, extracted core | at least 0.97, at most 1.03 | 0.99731 |  | slow | 0.99731 | 0.99858 | core extracted with wire resistance | met |
| Largest departure of one cell's current from the mean of the four, extracted core | at most 2 | 0.13987 | % | fast | 0.11653 | 0.13987 | core extracted with wire resistance | met |

Every bench of `signoff/dpa.toml` that holds the core runs its capacitance-only extraction,
with the schematic lines, DAC, comparator and `vcc_ok` ("dpa core layout", doc/, gives the
reason). The Netlist column says which for each row, since signoff's own status calls a run
"on the schematic" while any block is still a schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| S21, least from 3 to 10 GHz, extracted cells | at least 8 | 10.301 | dB | slow | 10.301 | 13.244 | extracted core | met on the schematic |
| S22, greatest from 3 to 10 GHz, extracted cells | at most -7 | -8.3394 | dB | slow | -10.653 | -8.3394 | extracted core | met on the schematic |
| Gain compression at 8 dBm output and 6 GHz, extracted cells | at most 1 | 0.4676 | dB | slow_cold | 0.4559 | 0.4676 | extracted core | met on the schematic |
| Total cell quiescent current after calibration, whole IP on transistors | at least 22.56, at most 25.44 | 23.91 | mA | tt | 23.91 | 24.005 | extracted core | met on the schematic |
| Total cell quiescent current after calibration, DC bench, 20 mismatch samples | at least 22.56, at most 25.44 | 23.406 | mA | tt sample 6 | 23.406 | 24.44 | extracted core | met on the schematic |
| Calibration cycles of the 10 MHz clock after reset release | at most 64 | 48 | cycles | tt | 48 | 48 | extracted core | met on the schematic |
| DC power from both supplies after calibration | at most 150 | 79.359 | mW | tt | 79.359 | 79.359 | extracted core | met on the schematic |
| Model S21 against the extracted cells at 6 GHz, absolute difference | at most 1 | 0.27223 | dB | tt | 0.1196 | 0.27223 | model against extracted core | met on the schematic |
| Whole IP with its logic: power-up, calibration, then 6 GHz gain, typical | at least 8 | 12.206 | dB | tt | 12.206 | 12.206 | extracted core | met on the schematic |
| Whole IP with its logic: power-up, calibration, then 6 GHz gain | at least 8 | 11.112 | dB | slow | 11.112 | 13.557 | extracted core | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 50 GHz, calibrated bias | at least 1 | 1.0081 |  | fast | 1.0081 | 1.0121 | extracted core | met on the schematic |
| Calibration logic: self-checking bench and reset test failures | at most 0 | 0 |  | tt | 0 | 0 | RTL | met |
| Calibration logic after the OpenROAD flow: setup slack at the slow corner, 5 % derate | at least 0 | 78.587 | ns | tt | 78.587 | 78.587 | routed logic | met |
| Calibration logic after the OpenROAD flow: hold slack at the fast corner, 5 % derate | at least 0 | 0.1288 | ns | tt | 0.1288 | 0.1288 | routed logic | met |
| Calibration logic after the OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | routed logic | met |
| Total cell quiescent current before calibration (reset code) | no limit | 24.629 | mA | tt | 24.447 | 24.728 | extracted core | measured on the schematic (stretch) |
| Total cell quiescent current before calibration, 20 mismatch samples | no limit | 24.346 | mA | tt sample 1 | 23.894 | 25.376 | extracted core | measured on the schematic (stretch) |
| S11, greatest from 3 to 10 GHz, extracted cells | at most -10 | -13.615 | dB | tt | -13.615 | -13.615 | extracted core | met on the schematic (stretch) |
| Power-added efficiency at 8 dBm output and 6 GHz, both supplies | at least 6 | 7.135 | % | tt | 7.135 | 7.135 | extracted core | met on the schematic (stretch) |
| Total cell quiescent current, trimmed with VCC at 2.38 V and read at the corner's VCC | at least 22.56, at most 25.44 | 25.388 | mA | slow_cold | 24.151 | 25.388 | extracted core | met on the schematic |
| Total cell quiescent current, trimmed with VCC at 2.38 V and read at 2.70 V, 20 mismatch samples | at least 22.56, at most 25.44 | 24.706 | mA | tt sample 11 | 23.645 | 24.706 | extracted core | met on the schematic |
| Cell current at code 16 after the trim search against before it, same mismatch sample | at least -0.01, at most 0.01 | -0.00019319 | % | tt sample 15 | -0.00019319 | 0.00019074 | extracted core | met on the schematic |
| Edwards-Sinsky mu, least from 0.5 to 50 GHz, above the low band edge | at least 1 | 1.0139 |  | slow | 1.0139 | 1.0183 | extracted core | met on the schematic |
| Spread of S21's group delay from 3 to 10 GHz, greatest less least | no limit | 28.848 | ps | tt | 24.666 | 37.971 | extracted core | measured on the schematic (stretch) |
| Edwards-Sinsky mu, least from 0.1 to 50 GHz where S21 is above -20 dB | at least 1 | 1.012 |  | slow_cold | 1.012 | 1.0457 | extracted core | met on the schematic (stretch) |
| Least ratio of mean to quiescent base current of the CE and CB devices of cells 1 and 4 at 8 dBm output and 3 and 6 GHz, which avalanche lowers | at least 0.5 | 0.0729 |  | fast | 0.0729 | 0.0729 | extracted core | missed on the schematic |
| Largest peak Vcb of the CE and CB devices of cells 1 and 4 at 8 dBm output and 3 and 6 GHz, against the BVCBO minimum | at most 3.8 | 1.3223 | V | fast | 1.3223 | 1.3223 | extracted core | met on the schematic |
| Total cell quiescent current after calibration, VCC ramped from zero after reset release, whole IP on transistors | at least 22.56, at most 25.44 | 23.91 | mA | tt | 23.91 | 24.005 | extracted core | met on the schematic |
| Phase margin of the DAC's regulated IREF input loop, least of codes 0, 16 and 31 | at least 45 | 64.88 | deg | fast | 64.88 | 78.01 | schematic (DAC and bias) | met |
| Gain compression at 8 dBm output at 3 and 10 GHz, the larger of the two, extracted cells | at most 1 | 0.4633 | dB | slow | 0.3384 | 0.4633 | extracted core | met on the schematic |
| Output third-order intercept, equal tones at 5.8 and 6.2 GHz at -24, -19 and -14 dBm available each, extracted cells | no limit | 22.798 | dBm | tt | 21.793 | 23.718 | extracted core | measured on the schematic (stretch) |
| Slope of the third-order products against the drive behind the row oip3, 3 for a cubic law | no limit | 3.0537 |  | tt | 3.0441 | 3.1362 | extracted core | measured on the schematic (stretch) |
| Total cell quiescent current, trimmed at -40 C and read at 85 C, 20 mismatch samples | at least 22.56, at most 25.44 | 23.461 | mA | tt sample 6 | 23.461 | 24.429 | extracted core | met on the schematic |
| Total cell quiescent current, trimmed at 85 C and read at -40 C, 20 mismatch samples | at least 22.56, at most 25.44 | 23.347 | mA | tt sample 6 | 23.347 | 24.493 | extracted core | met on the schematic |
| Cell current read at 85 C against its value at -40 C, where it was trimmed | at least -3, at most 3 | 0.77271 | % | tt sample 14 | -0.33887 | 0.77271 | extracted core | met on the schematic (stretch) |
| Cell current read at -40 C against its value at 85 C, where it was trimmed | at least -3, at most 3 | -0.78942 | % | tt sample 14 | -0.78942 | 0.34003 | extracted core | met on the schematic (stretch) |
| LSB of the cell current against code, from the model's fit, as a share of the reset code's current | at most 1 | 0.97516 | % | fast | 0.96275 | 0.97516 | model against extracted core | met on the schematic |
| Model OIP3 against the extracted cells, tones at 5.8 and 6.2 GHz, fitted on tones at 5.6 and 6.4 GHz, absolute difference | at most 1 | 0.45719 | dB | tt | 0.45719 | 0.45719 | model against extracted core | met on the schematic |

The rows after the locked ones are this project's own:

| Row | What it holds |
|---|---|
| `icq_cal_low_supply`, `icq_cal_low_supply_mismatch` | a trim search with VCC at 2.38 V (just above the lowest `vcc_ok` trip), read at the corner's supply, at the corners and over the 20 samples; the search runs in one transient from a supply ramp |
| `icq_trim_repeat` | the current at code 16 read again after the search on the same mismatch sample |
| `stability_inner` | the least mu from 0.5 to 50 GHz, above the low edge where mu is only 1/\|S22\| |
| `group_delay_spread`, `stability_gain` | the spread of S21's group delay from 3 to 10 GHz, and the least mu where S21 is above -20 dB (printed) |
| `ratings_base_current`, `ratings_vcb_peak` | at 8 dBm output, 3 and 6 GHz, every probed device keeps half its quiescent base current against avalanche, and Vcb stays under BVCBO |
| `icq_cal_vcc_ramp` | calibration with VCC ramping from zero after reset release (bench `vcc_ramp`) |
| `iref_loop_margin` | phase margin of the DAC's regulated IREF input |
| `model_dac_lsb` | the LSB of the cell current against code, from the model's fit (bench `model_codes`), at most 1 % of the reset code's current |
| `compression_edges` | compression at 8 dBm output at 3 and 10 GHz, at both slow corners, at most 1 dB |
| `oip3`, `oip3_slope` | the two-tone OIP3 at 5.8 and 6.2 GHz on the transistors and the slope of its products (printed) |
| `model_oip3` | the model's OIP3 against the cells' at 5.8 and 6.2 GHz, within 1 dB at `tt` |
| `icq_cal_cold_read_hot`, `icq_cal_hot_read_cold` | over the 20 mismatch samples at `tt`, a trim search at -40 C read at 85 C, and at 85 C read at -40 C; stretch rows `icq_temp_drift_cold_to_hot` and `icq_temp_drift_hot_to_cold` hold the change to +-3 % |

`cell_to_replica` and `cell_spread` are the rows of `signoff/core.toml`.

Each run's wall time in the CI run above, the longest of each bench, with every core busy
(signoff stops a run after 30 minutes, or 10 for `model`):

| Bench | Runs | Longest run (s) | Where | CPU time of all runs (min) |
|---|---|---|---|---|
| `core` (core.toml) | 4 | 68 | slow | 2.8 |
| `sp` | 4 | 118 | slow_cold | 5.1 |
| `compression` | 3 | 244 | tt | 11.7 |
| `compression_edges` | 2 | 482 | slow | 14.2 |
| `twotone` | 4 | 289 | slow_cold | 13.1 |
| `icq` | 24 | 145 | slow_cold | 28.6 |
| `icq_low` | 24 | 149 | slow | 56.0 |
| `icq_temp` | 20 | 273 | tt sample 11 | 54.7 |
| `system` | 4 | 499 | slow | 28.4 |
| `vcc_ramp` | 4 | 638 (418 after beb8870) | slow | 35.8 |
| `ratings` | 1 | 309 | fast | 5.1 |
| `iref_loop` | 4 | 17 | fast | 1.0 |
| `model` | 4 | 123 | slow_cold | 5.4 |
| `model_codes` | 4 | 373 | slow_cold | 12.1 |
| `model_linearity` | 1 | 353 | tt | 5.9 |
| `logic` | 1 | 1 | | 0.0 |
| `flow` | 1 | 329 | | 5.5 |

The times are from each run folder's files (first to last written). The faults add 403 s of
wall time to `signoff/dpa.toml` and 68 s to `signoff/core.toml`.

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
