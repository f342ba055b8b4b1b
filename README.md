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
                  | code[4:0] to dac, CAL_DONE out; vcc_ok from the bias holds the search
```

## Results

RESULTS_TABLE

## Running it

The main job runs the whole IP (every analog block on transistors, the calibration logic in
ngspice's d_cosim) at the typical corner, from reset release through calibration to a 6 GHz
tone, and prints the gain, the quiescent current, the calibration cycles and the DC power:

    make sim

The tests, as CI runs them (build the logic, the measurement tests, then the whole sign-off):

    make check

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
| spice/ | one subcircuit a file: dpa_ind, dpa_lines, dpa_cascode, dpa_replica, dpa_bias, dpa_core, dpa_dac, dpa_comp, dpa_top |
| rtl/ | the calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks and their post scripts |
| dpa_measure/ | measurements on ngspice output: S-parameters and mu, tone power, compression, PAE, cycle counts |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | design notes and the design review |
| tests/ | tests of the measurement code, with their inputs in tests/cases |

The Python packages are listed in requirements.txt. CI (`.ci/run`) installs them and runs
`make check`.
