# dpa: 3 to 10 GHz distributed power amplifier on SG13G2

dpa is hard IP for the transmitter of a UWB radar and localization chip on IHP SG13G2. It is a
four-section traveling-wave amplifier with a tapered collector line and power-matched HBT
cascode cells, and it gives at least 8 dB of flat gain into 50 ohm from 3 to 10 GHz. At
power-up it calibrates its own quiescent current: a successive-approximation search trims a
5-bit current DAC until a replica cell draws 60 times the reference current. EN powers it down
between transmit bursts, it wakes on its held code without a clock, and CAL_REQ runs the search
again without a reset.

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
  CLK, RST_N, CAL_REQ --> [cal logic: SAR] <-- [comparator: preamp, level shift, StrongARM] <-- replica vs IREF
                  | code[4:0] to dac, CAL_DONE out; vcc_ok (dpa_vccok) and EN let the search start
  EN --> [dpa_enable: level shift, bias header] --> power-down switches of every analog block
```

## Results

These figures come from CI's `make check` on commit 480d9a2 (`.ci/run` on a clean clone with an
empty HOME, 2026-12-22), which runs `signoff run signoff/core.toml` and then `signoff run
signoff/dpa.toml`. It exited 0. Its 55 rows and the datasheet's table of power-down, wake-up
and request figures are the same to the last digit as in CI's run of bd1884b (2026-12-21),
whose circuits, benches and rows 480d9a2 leaves unchanged; the datasheet and the design notes
call that run CI RUN.
`signoff/core.toml` ends in SIGNOFF PASS. `signoff/dpa.toml` ends in SIGNOFF OPEN: every row
that has a verdict is met except `ratings_base_current`, which is marked out of reach with
three recorded attempts, and three mismatch rows (`icq_cal_low_supply_mismatch`,
`icq_cal_cold_read_hot`, `icq_cal_hot_read_cold`) have no verdict, because one sample run of
each stopped with "timestep too small" in an HBT. All four stand in `signoff/pending` with
their reasons, and the samples that ran are all inside the window ("dpa datasheet", section
Figures). All six planted faults of `signoff/dpa.toml` and both layout faults of
`signoff/core.toml` were caught, and no operating point fell back to ngspice's transient one.
`signoff run --release` was not tried.

`make check` took 915 s of wall time on 8 cores, with nothing else running on the machine,
within the 25 minutes aimed at (the time table below gives each bench). The same benches took
2012 s in CI's run of bd1884b, so `ci_time` stays in `signoff/pending`; "Run time and
convergence" (doc/) says why.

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
| S21, least from 3 to 10 GHz, extracted cells | at least 8 | 10.306 | dB | slow | 10.306 | 13.247 | extracted core | met on the schematic |
| S22, greatest from 3 to 10 GHz, extracted cells | at most -7 | -8.342 | dB | slow | -10.654 | -8.342 | extracted core | met on the schematic |
| Gain compression at 8 dBm output and 6 GHz, extracted cells | at most 1 | 0.4734 | dB | slow_cold | 0.4615 | 0.4734 | extracted core | met on the schematic |
| Total cell quiescent current after calibration, whole IP on transistors | at least 22.56, at most 25.44 | 24.087 | mA | slow | 23.95 | 24.087 | extracted core | met on the schematic |
| Total cell quiescent current after calibration, DC bench, 20 mismatch samples | at least 22.56, at most 25.44 | 23.41 | mA | tt sample 5 | 23.41 | 24.475 | extracted core | met on the schematic |
| Calibration cycles of the 10 MHz clock after reset release | at most 64 | 48 | cycles | tt | 48 | 48 | extracted core | met on the schematic |
| DC power from both supplies after calibration | at most 150 | 79.457 | mW | tt | 79.457 | 79.457 | extracted core | met on the schematic |
| Model S21 against the extracted cells at 6 GHz, absolute difference | at most 1 | 0.27228 | dB | tt | 0.11944 | 0.27228 | model against extracted core | met on the schematic |
| Whole IP with its logic: power-up, calibration, then 6 GHz gain, typical | at least 8 | 12.209 | dB | tt | 12.209 | 12.209 | extracted core | met on the schematic |
| Whole IP with its logic: power-up, calibration, then 6 GHz gain | at least 8 | 11.118 | dB | slow | 11.118 | 13.559 | extracted core | met on the schematic |
| Edwards-Sinsky mu, least from 0.1 to 50 GHz, calibrated bias | at least 1 | 1.0081 |  | fast | 1.0081 | 1.0121 | extracted core | met on the schematic |
| Calibration logic: self-checking bench and reset test failures | at most 0 | 0 |  | tt | 0 | 0 | RTL | met |
| Calibration logic after the OpenROAD flow: setup slack at the slow corner, 5 % derate | at least 0 | 78.188 | ns | tt | 78.188 | 78.188 | routed logic | met |
| Calibration logic after the OpenROAD flow: hold slack at the fast corner, 5 % derate | at least 0 | 0.1356 | ns | tt | 0.1356 | 0.1356 | routed logic | met |
| Calibration logic after the OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | routed logic | met |
| Total cell quiescent current before calibration (reset code) | no limit | 24.671 | mA | tt | 24.534 | 24.759 | extracted core | measured on the schematic (stretch) |
| Total cell quiescent current before calibration, 20 mismatch samples | no limit | 24.124 | mA | tt sample 1 | 23.853 | 25.139 | extracted core | measured on the schematic (stretch) |
| S11, greatest from 3 to 10 GHz, extracted cells | at most -10 | -13.614 | dB | tt | -13.614 | -13.614 | extracted core | met on the schematic (stretch) |
| Power-added efficiency at 8 dBm output and 6 GHz, both supplies | at least 6 | 7.092 | % | tt | 7.092 | 7.092 | extracted core | met on the schematic (stretch) |
| EN rise to the cells' current within 1 % of its calibrated value, clock stopped, whole IP on transistors | at most 1 | 0.3622 | us | slow | 0.3166 | 0.3622 | extracted core | met on the schematic |
| The same wake-up against the 200 ns goal | at most 0.2 | 0.3622 | us | slow | 0.3166 | 0.3622 | extracted core | missed on the schematic (stretch) |
| Clock cycles from a CAL_REQ rise to CAL_DONE, after a reset search and a power-down | at most 64 | 48 | cycles | tt | 48 | 48 | extracted core | met on the schematic |
| Code the request's search finds less the code of the reset search | at least 0, at most 0 | 0 | LSB | tt | 0 | 0 | extracted core | met on the schematic |
| Model OIP3 against the extracted cells, worst absolute difference of tones at 3.8 and 4.2, 5.8 and 6.2, and 8.8 and 9.2 GHz, fitted on tones at 3.0 and 3.4 and at 9.8 and 10.2 GHz | at most 1 | 0.41765 | dB | tt | 0.41765 | 0.41765 | model against extracted core | met on the schematic |
| LSB of the cell current against code, from the model's fit, as a share of the reset code's current | at most 1 | 0.97582 | % | fast | 0.97268 | 0.97582 | model against extracted core | met on the schematic |
| Model VCC plus VDDL current with EN low and IREF applied against the extracted cells, absolute difference | at most 0.2 | 5e-08 | uA | slow | 6e-09 | 5e-08 | model against extracted core | met on the schematic (stretch) |
| Model S21 with EN low against the extracted cells, worst absolute difference from 3 to 10 GHz | at most 2 | 0.82214 | dB | slow | 0.57553 | 0.82214 | model against extracted core | met on the schematic (stretch) |
| Model time from EN rise to its current within 1 % of its value before power-down, against the extracted cells' time at code 16, clock stopped, absolute difference | at most 10 | 0.10664 | ns | fast | 0.018651 | 0.10664 | model against extracted core | met on the schematic (stretch) |
| Least ratio of mean to quiescent base current of the CE and CB devices of cells 1 and 4 at 8 dBm output and 3 and 6 GHz, which avalanche lowers | at least 0.5 | 0.0564 |  | fast | 0.0564 | 0.0564 | extracted core | missed on the schematic |
| Largest peak Vcb of the CE and CB devices of cells 1 and 4 at 8 dBm output and 3 and 6 GHz, against the BVCBO minimum | at most 3.8 | 1.3257 | V | fast | 1.3257 | 1.3257 | extracted core | met on the schematic |
| Least ratio of mean to quiescent base current of the same devices over a 3 GHz drive sweep from 8 dBm output in eight 0.5 dB steps of drive, below zero where a base current reverses | at least 0 | 0.0278 |  | fast | 0.0278 | 0.0278 | extracted core | met on the schematic (stretch) |
| Total cell quiescent current after calibration, VCC ramped from zero after reset release, whole IP on transistors | at least 22.56, at most 25.44 | 24.087 | mA | slow | 23.95 | 24.087 | extracted core | met on the schematic |
| Gain compression at 8 dBm output at 3 and 10 GHz, the larger of the two, step of 40 points a period of each tone, extracted cells | at most 1 | 0.4622 | dB | slow | 0.3355 | 0.4622 | extracted core | met on the schematic |
| Output third-order intercept, equal tones at 5.8 and 6.2 GHz at -24, -19 and -14 dBm available each, step of 80 points a period of 6.6 GHz, extracted cells | no limit | 22.916 | dBm | tt | 21.91 | 23.836 | extracted core | measured on the schematic (stretch) |
| Slope of the third-order products against the drive behind the row oip3, 3 for a cubic law | no limit | 3.1013 |  | tt | 3.0746 | 3.1404 | extracted core | measured on the schematic (stretch) |
| Total cell quiescent current, trimmed at -40 C and read at 85 C, 20 mismatch samples | at least 22.56, at most 25.44 |  | mA |  |  |  | extracted core | not measured |
| Total cell quiescent current, trimmed at 85 C and read at -40 C, 20 mismatch samples | at least 22.56, at most 25.44 |  | mA |  |  |  | extracted core | not measured |
| Cell current read at 85 C against its value at -40 C, where it was trimmed | at least -3, at most 3 |  | % |  |  |  | extracted core | not measured (stretch) |
| Cell current read at -40 C against its value at 85 C, where it was trimmed | at least -3, at most 3 |  | % |  |  |  | extracted core | not measured (stretch) |
| Phase margin of the DAC's regulated IREF input loop, least of codes 0, 16 and 31 | at least 45 | 64.76 | deg | fast | 64.76 | 77.91 | schematic | met on the schematic |
| Total cell quiescent current, trimmed with VCC at 2.38 V and read at the corner's VCC | at least 22.56, at most 25.44 | 24.295 | mA | slow_cold | 24.089 | 24.295 | extracted core | met on the schematic |
| Total cell quiescent current, trimmed with VCC at 2.38 V and read at the corner's VCC, 20 mismatch samples | at least 22.56, at most 25.44 |  | mA |  |  |  | extracted core | not measured |
| Cell current at code 16 after the trim search against before it, same mismatch sample | at least -0.01, at most 0.01 | 0.00019087 | % | tt sample 5 | -0.00013684 | 0.00019087 | extracted core | met on the schematic |
| Edwards-Sinsky mu, least from 0.5 to 50 GHz, above the low band edge | at least 1 | 1.0139 |  | slow | 1.0139 | 1.0183 | extracted core | met on the schematic |
| Spread of S21's group delay from 3 to 10 GHz, greatest less least | no limit | 28.859 | ps | tt | 24.687 | 37.974 | extracted core | measured on the schematic (stretch) |
| Edwards-Sinsky mu, least from 0.1 to 50 GHz where S21 is above -20 dB | at least 1 | 1.012 |  | slow_cold | 1.012 | 1.0452 | extracted core | met on the schematic (stretch) |
| VCC plus VDDL current with EN low and IREF applied | at most 10 | 0.051048 | uA | slow | 0.024562 | 0.051048 | extracted core | met on the schematic |
| VCC plus VDDL current with EN low and IREF applied, at 85 C | at most 10 | 0.12879 | uA | fast temp=85 | 0.051048 | 0.12879 | extracted core | met on the schematic |
| VCC current with EN low against the 2 uA goal | at most 2 | 0.056745 | uA | slow | 0.027234 | 0.056745 | extracted core | met on the schematic (stretch) |
| IREF pin voltage with EN low and IREF applied | at most 0.3 | 0.063224 | V | slow | 0.024828 | 0.063224 | extracted core | met on the schematic |
| S21 with EN low, greatest from 3 to 10 GHz | at most -20 | -34.325 | dB | slow | -35.406 | -34.325 | extracted core | met on the schematic |
| The same S21 against the -30 dB goal | at most -30 | -34.325 | dB | slow | -35.406 | -34.325 | extracted core | met on the schematic (stretch) |
| S22 with EN low, greatest from 3 to 10 GHz, what the antenna side sees | no limit | -7.6075 | dB | tt | -9.1499 | -6.4284 | extracted core | measured on the schematic (stretch) |

The rows after the locked ones are this project's own:

| Row | What it holds |
|---|---|
| `wake_time`, `wake_time_goal` | EN rising to the cells' current within 1 % of its calibrated value with the clock held, at most 1 us, and against the 200 ns goal (stretch); whole IP with its logic (bench `system`) |
| `cal_request`, `cal_request_code` | clock cycles from a CAL_REQ rise to CAL_DONE after a reset search and a power-down, at most 64, and the request's code against the reset search's, which must be the same (bench `system`) |
| `pd_current`, `pd_current_hot`, `pd_vcc_current_goal`, `pd_iref_pin` | VCC plus VDDL current with EN low and IREF applied, at most 10 uA at every corner and again at 85 C; VCC alone against the 2 uA goal (stretch); the IREF pin at most 0.3 V (bench `pd`) |
| `pd_isolation`, `pd_isolation_goal`, `pd_s22` | S21 with EN low from 3 to 10 GHz, at most -20 dB, and against the -30 dB goal (stretch); S22 with EN low, printed |
| `model_pd_current`, `model_pd_s21`, `model_wake` | the model's power-down current, S21 with EN low and 1 % wake time against the transistors' (stretch, bench `model_modes`) |
| `model_oip3`, `model_dac_lsb` | the model's OIP3 against the cells' at three tone pairs near 4, 6 and 9 GHz that its fit did not use, within 1 dB at `tt` (bench `model_linearity`); the LSB of the cell current against code, from the model's fit (bench `model_codes`), at most 1 % of the reset code's current |
| `ratings_base_current`, `ratings_vcb_peak` | at 8 dBm output, 3 and 6 GHz, every probed device keeps half its quiescent base current against avalanche, and Vcb stays under BVCBO |
| `ratings_sweep_ratio` | the least of the same ratio over a 3 GHz drive sweep in eight 0.5 dB steps past 8 dBm, with the output power of the first reversal printed if one occurs (stretch) |
| `icq_cal_vcc_ramp` | calibration with VCC ramping from zero after reset release (bench `vcc_ramp`) |
| `compression_edges` | compression at 8 dBm output at 3 and 10 GHz, at both slow corners, at most 1 dB |
| `oip3`, `oip3_slope` | the two-tone OIP3 at 5.8 and 6.2 GHz on the transistors and the slope of its products (printed) |
| `icq_cal_cold_read_hot`, `icq_cal_hot_read_cold` | over the 20 mismatch samples at `tt`, a trim search at -40 C read at 85 C, and at 85 C read at -40 C; stretch rows `icq_temp_drift_cold_to_hot` and `icq_temp_drift_hot_to_cold` hold the change to +-3 % |
| `iref_loop_margin` | phase margin of the DAC's regulated IREF input |
| `icq_cal_low_supply`, `icq_cal_low_supply_mismatch` | a trim search with VCC at 2.38 V (the lowest `vcc_ok` trip, at `fast`), read at the corner's supply, at the corners and over the 20 samples at `tt` and `slow_cold`; the search runs in one transient from a supply ramp |
| `icq_trim_repeat` | the current at code 16 read again after the search on the same mismatch sample |
| `stability_inner` | the least mu from 0.5 to 50 GHz, above the low edge where mu is only 1/\|S22\| |
| `group_delay_spread`, `stability_gain` | the spread of S21's group delay from 3 to 10 GHz, and the least mu where S21 is above -20 dB (printed) |

`cell_to_replica` and `cell_spread` are the rows of `signoff/core.toml`. The `vcc_ok` trip lies
at 2.383 V (`fast`), 2.404 V (`slow_cold`), 2.413 V (`tt`) and 2.448 V (`slow`), from the
`bias` bench on commit 8559b3f, whose trip circuit is unchanged since; the power-down switch
at the top of its divider raised each by 6 to 9 mV.

Each run's wall time in the CI run above (480d9a2), the longest of each bench, with every core
busy (signoff stops a run after 30 minutes, or 10 for `model`). signoff starts the runs in the
order of the rows, so the project's rows are listed with the longest runs first:

| Bench | Runs | Longest run (s) | Where | CPU time of all runs (min) |
|---|---|---|---|---|
| `core` (core.toml) | 4 | 26 | slow | 1.0 |
| `system` | 4 | 188 | tt | 11.7 |
| `icq_low` | 44 | 20 | slow_cold sample 10 | 12.3 |
| `icq_temp` | 20 | 73 | tt sample 9 | 14.1 |
| `vcc_ramp` | 4 | 215 | slow | 10.2 |
| `icq` | 24 | 20 | slow_cold | 6.4 |
| `model_codes` | 4 | 126 | slow_cold | 5.3 |
| `compression` | 3 | 61 | tt | 2.9 |
| `twotone` | 4 | 67 | tt | 4.1 |
| `compression_edges` | 2 | 105 | slow | 3.2 |
| `ratings` | 1 | 190 | fast | 3.2 |
| `flow` | 1 | 177 | | 3.0 |
| `model_linearity` | 1 | 124 | tt | 2.1 |
| `sp` | 4 | 20 | slow | 1.2 |
| `pd` | 7 | 13 | slow_cold | 1.3 |
| `model` | 4 | 22 | slow_cold | 1.3 |
| `model_modes` | 4 | 14 | tt | 0.8 |
| `iref_loop` | 4 | 7 | slow_cold | 0.4 |
| `logic` | 1 | 0 | | 0.0 |

The times are from each run folder's files (first to last written). The rows of
`signoff/dpa.toml` took 632 s of wall time and 83 CPU-minutes, its faults 215 s, and
`signoff/core.toml` about 70 s. "Run time and convergence" (doc/) says where the time goes and
how the trim benches were cut.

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
At every corner four benches fit it, each from its own short runs of the extracted core.
`model` fits the gain and band shape to the S-parameters and prints `s21_err_db` at 6 GHz, where
the fit left a gap. `model_codes` fits the bias to the current against code. `model_linearity`
fits the compression and the third-order term to one- and two-tone drives, and prints the
model's OIP3 against the cells' at tones the fit did not use. `model_modes` fits what EN does:
the off currents, the ports and feed-through with EN low, and the wake-up as a first-order
lag. The `logic` bench runs the calibration logic's
self-checking testbench (the search against a behavioural bias loop) and its reset test in
Icarus. The `flow` bench takes the logic through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in `$FLOW_HOME`, ihp-sg13g2) and times it at the slow and fast Liberty
corners with a 5 % derate.

## Running it

The tools come with the machine image and are not installed by the project: `signoff`,
ngspice, Verilator, OpenVAF, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with
OpenROAD-flow-scripts, and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages are
installed once with

    python3 -m pip install -r requirements.txt

The main job runs the whole IP (every analog block on transistors, the calibration logic in
ngspice's d_cosim) at the typical corner, from reset release through calibration, a
power-down with the clock held, the wake-up and a calibration request to a 6 GHz tone, and
prints the gain, the quiescent current, the calibration cycles, the DC power, the wake time
and the request's cycles and code:

    make sim

It builds the logic for d_cosim and the core's GDS first, then runs `signoff sim
signoff/dpa.toml system --corner tt` on one core, which takes three to ten minutes by the
machine (317 s alone on commit 7c599da with the first power-down switches, 545 s in CI's run
of bd1884b and 188 s in CI's run of 480d9a2, with every core busy). Its last line starts with "Not a
sign-off": `signoff sim` only runs benches and reports their rows, and checks nothing else (no
DRC, LVS, lock or faults). The line also names
the blocks that ran as schematics (the lines, the DAC, the comparator and `vcc_ok`, which are
not drawn) and the run folder, `build/signoff/dpa/spec`. Each run has its own folder there,
`system/tt/`, with the deck (`run.sp`), ngspice's log (`run.log`) and the post script's output
(`post.log`).

The tests, as CI runs them (build the logic, the measurement tests, then the whole sign-off):

    make check

It took 915 s on 8 cores in CI's run of 480d9a2 (the time table under Results) and 2012 s in
CI's run of bd1884b; before the power-down work, 1404 s and 1501 s in CI's runs of 982ee8d and
a16c0f0.

The block benches (cell, lines, amplifier with bench bias, bias and DAC, comparator, logic
with the comparator) run at every corner with `make -j8 blocks`. CI does not run them. Nor does
it run `signoff sim signoff/dpa.toml dac_headroom --corner slow_cold`, which prints the DAC's
output current into the core against VCC from the lowest `vcc_ok` trip to 2.85 V.

Other targets, none of them run by CI:

| Target | What it does |
|---|---|
| `make model` | compiles the Verilog-A model into build/model/dpa_amp.osdi |
| `make logic`, `make flow` | the logic benches and the OpenROAD flow, as CI's benches run them |
| `make -j4 model-fits` | the four model benches at the four corners, leaving each corner's parameters in build/model/fit |
| `make p1db`, `make oip3`, `make cal32` | the P1dB and two-tone OIP3 sweeps and the 32-code calibration record on the model |
| `make datasheet-plots` | the benches behind the datasheet's plots, then the plots |
| `make split`, `make -j8 crossings` | the calibration error split and the crossings |

`signoff` is a tool this project needs; it is installed on the machine and is not part of the
repository. The last line of `signoff run` is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Ports of dpa_top

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 0 V DC | 50 ohm input, DC level set by the base line's termination |
| RFOUT | output | AC coupled | 50 ohm output through the series blocking capacitor |
| VCC | supply | 2.55 to 2.85 V | RF and bias supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply: latch, calibration logic, DAC switches |
| GND | ground | | common ground and substrate |
| IREF | input | near 0.12 V in operation; rises toward VCC for about 90 ns at power-up and at each wake-up | 50 uA reference current into a low-impedance input, from a source whose output can rise to VCC; it may stay applied in power-down |
| EN | input | VDDL | high: amplifier on; low: power-down. It acts on the analog blocks directly, so wake-up needs no clock |
| CLK | input | VDDL | 10 MHz calibration clock |
| cmp, vcc_ok | output | VDDL | comparator decision and supply flag, to the calibration logic |
| d4..d0 | input | VDDL | DAC code from the calibration logic |

The calibration logic (`rtl/dpa_cal.sv`) takes CLK, RST_N, cmp, vcc_ok, EN and CAL_REQ and
drives the code and CAL_DONE. The benches place it beside `dpa_top` through d_cosim.

| Port of dpa_cal | Direction | Level | Function |
|---|---|---|---|
| RST_N | input | VDDL | active-low reset; the search starts when it is released and EN and vcc_ok are high |
| EN | input | VDDL | the same pin as dpa_top's. A fall during a search restarts it; after CAL_DONE the code and CAL_DONE are held, with the clock stopped if need be |
| CAL_REQ | input | VDDL | a rising edge with EN high and CAL_DONE high starts a new search without a reset; ignored during a search or with EN low |
| CAL_DONE | output | VDDL | high once the code is final, until the next reset or request |

A `vcc_ok` fall after CAL_DONE keeps the code and CAL_DONE, because `vcc_ok` reads low in
power-down and the code belongs to the die. The datasheet ("dpa datasheet", doc/, section
"Power-down and calibration on request") gives each case.

## Files

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: dpa_ind, dpa_lines, dpa_cascode, dpa_replica, dpa_bias, dpa_core, dpa_dac, dpa_comp, dpa_vccok, dpa_enable, dpa_top |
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
