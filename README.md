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
                  | code[4:0] to dac, CAL_DONE out; vcc_ok (dpa_vccok) holds the search
```

## Results

These figures come from CI's `make check` on commit CIHASH (`.ci/run` on a clean clone with an
empty HOME, 2026-12-20), which runs `signoff run signoff/core.toml` and then `signoff run
signoff/dpa.toml`. `make check` took CITIME s of wall time on 8 cores. The rows that stand
open, and why, are listed in `signoff/pending`.

The core (`dpa_core`: the four cells with Ca, the replica, the mirror reference and the CB
divider) is drawn by `layout/dpa_core.py`. `signoff/core.toml` passes it through DRC in the
kit's deck, LVS and extraction (capacitance only), and holds the cells' current to eight
times the replica's at every corner (CORECI). Every bench of `signoff/dpa.toml` then runs the
extracted core with the schematic lines, DAC, comparator and `vcc_ok`. The Netlist column
says so for each row, since signoff's own status calls a run "on the schematic" while any
block is still a schematic.

TABLE

The rows after the locked ones are this project's own:

| Row | What it holds |
|---|---|
| `icq_cal_low_supply` | a trim search with VCC at 2.38 V (just above the lowest `vcc_ok` trip), read at the corner's supply |
| `icq_trim_repeat` | the current at code 16 read again after the search on the same mismatch sample |
| `stability_inner` | the least mu from 0.5 to 50 GHz, above the low edge where mu is only 1/\|S22\| |
| `ratings_base_current`, `ratings_vcb_peak` | at 8 dBm output, 3 and 6 GHz, no device's mean base current reverses and Vcb stays under BVCBO |
| `icq_cal_vcc_ramp` | calibration with VCC ramping from zero after reset release |
| `iref_loop_margin` | phase margin of the DAC's regulated IREF input |

The calibration's error split, with two further mismatch draws run outside CI, is described
in "Calibration accuracy under mismatch" (doc/), and the ratings, start-up and loop benches in
"Ratings under drive, start-up and the IREF loop". The crossings are in the design notes,
section "Crossings".

![Drawn core](doc/core_layout.png)

The drawn core, 324 by 150 um (`make layout-plot`, which renders `build/gds/dpa_core.gds`).
The line-side ports (in, ce, em, out of each cell) are on the top edge. "dpa core layout"
(doc/) describes the floorplan and the extracted wiring.

![S-parameters and mu at the four corners](doc/sparams.png)

S21, S22 and S11 of the calibrated amplifier at the four corners, and mu from 0.1 to 50 GHz
(sp bench, same CI run; `python3 doc/plot_sparams.py build/signoff/dpa/spec/sp doc/sparams.png`).

![Calibration at the typical corner](doc/calibration.png)

The whole IP at `tt` in the system bench (same CI run): reset release at 1 us, the search from
the MSB, CAL_DONE after 48 cycles, and the cell current settling at 23.97 mA
(`python3 doc/plot_calibration.py build/signoff/dpa/spec/system/tt doc/calibration.png`).

## Running it

The main job runs the whole IP (every analog block on transistors, the calibration logic in
ngspice's d_cosim) at the typical corner, from reset release through calibration to a 6 GHz
tone, and prints the gain, the quiescent current, the calibration cycles and the DC power:

    make sim

The tests, as CI runs them (build the logic, the measurement tests, then the whole sign-off):

    make check

The block benches (cell, lines, amplifier with bench bias, bias and DAC, comparator, logic
with the comparator) run at every corner with `make -j8 blocks`. CI does not run them.

`signoff` is a tool this project needs; it is installed on the machine and is not part of the
repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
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
| benches/ | ngspice decks and their post scripts |
| dpa_measure/ | measurements on ngspice output: S-parameters and mu, tone power, compression, PAE, cycle counts |
| signoff/ | the sign-off configurations (dpa.toml, core.toml for the drawn core, crossings.toml outside CI), the locked limits and the list of open items |
| doc/ | design notes, the design review, the plots in this page and the scripts that make them |
| tests/ | tests of the measurement code, with their inputs in tests/cases, and the planted faults in tests/faults |

The Python packages are listed in requirements.txt. CI (`.ci/run`) installs them and runs
`make check`.
