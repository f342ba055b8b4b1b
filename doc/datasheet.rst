dpa datasheet
=============

dpa is a 3 to 10 GHz distributed power amplifier for the transmitter of a UWB radar and
localization chip on IHP SG13G2. Four power-matched HBT cascode cells drive a tapered collector
line, so the amplifier needs no output termination and gives more than 10 dB of gain into
50 ohm across the band. At power-up it trims its own quiescent current: a successive
approximation on a 5-bit bias DAC sets the cells to 24 mA against an external 50 uA reference,
within 6 % at every corner and over mismatch. Between transmit bursts EN powers it down to
25 to 51 nA (129 nA at ``fast`` and 85 C), and it wakes on its held code in under 0.4 us
without a clock. CAL_REQ
runs the search again without a reset, for instance as the die warms.

Every figure on this page names its run. CI RUN is CI's ``make check`` on commit bd1884b
(``.ci/run`` on a clean clone), which runs ``signoff run signoff/core.toml`` and ``signoff run
signoff/dpa.toml``. In that run the drawn core (``dpa_core``) is simulated from its extraction
(capacitance only in ``signoff/dpa.toml``) and the lines, DAC, comparator, ``vcc_ok``
detector and ``dpa_enable`` as schematics. The figure table, the table of power-down,
wake-up and request figures, the model's parameters and the plots of S-parameters, mu, group
delay, calibration and mismatch spread come from CI RUN. Figures in
the text that name no other run come from CI's run on commit 0210d5b, before the core's
ground return was redrawn and the mirror got its beta helper, and may differ from CI RUN by a
few tenths of a dB or percent. Runs outside CI name their make target and commit.

Block diagram
-------------

::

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

  IREF --> [DAC, 5 bit] --> [mirror, CB divider] --> cell and replica bases
  CLK, RST_N, CAL_REQ --> [dpa_cal: SAR] <-- [comparator: preamp, level shift, StrongARM] <-- replica vs IREF
                  | code[4:0] to the DAC, CAL_DONE out; vcc_ok and EN let the search start
  EN --> [dpa_enable: level shift to VCC, bias header] --> switches in the DAC, comparator,
                  vcc_ok and the core's bias supply

Ports
-----

The analog part is the subcircuit ``dpa_top`` (``spice/dpa_top.sp``). The calibration logic
``dpa_cal`` (``rtl/dpa_cal.sv``) sits beside it in the logic supply domain.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 60

   * - Port
     - Direction
     - Level
     - Function
   * - RFIN
     - input
     - 0 V DC
     - 50 ohm input. The base line's rppd termination sets its DC level, so it must be AC coupled.
   * - RFOUT
     - output
     - AC coupled
     - 50 ohm output through the on-chip blocking capacitor
   * - VCC
     - supply
     - 2.55 to 2.85 V
     - RF and bias supply. The collector current enters through the choke.
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - logic supply: latch, calibration logic, DAC switch drivers
   * - GND
     - ground
     -
     - common ground and substrate
   * - IREF
     - input
     - near 0.12 V in operation; rises toward VCC for about 90 ns at power-up and at each
       wake-up
     - 50 uA reference current into a regulated low-impedance input. It may stay applied in
       power-down, where the pin sits under 0.1 V.
   * - EN
     - input
     - VDDL
     - high: amplifier on; low: power-down. It acts on the analog blocks directly, so the
       amplifier wakes without a clock.
   * - CLK
     - input
     - VDDL
     - 10 MHz calibration clock
   * - RST_N
     - input
     - VDDL
     - active-low reset of ``dpa_cal``. Calibration starts when it is released and EN is high.
   * - CAL_REQ
     - input
     - VDDL
     - a rising edge with EN high and CAL_DONE high starts a new search without a reset
   * - CAL_DONE
     - output
     - VDDL
     - high once the code is final, until the next reset or calibration request
   * - CAL_CODE[4:0]
     - output
     - VDDL
     - the trimmed DAC code (d4..d0 of ``dpa_top``), for test

``dpa_top`` also brings out ``cmp`` and ``vcc_ok``, which go only to ``dpa_cal``. EN goes to
both ``dpa_top`` and ``dpa_cal``, and CAL_REQ only to ``dpa_cal``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VCC
     - 2.55 to 2.85 V
   * - VDDL
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - IREF
     - 50 uA from a source of 1 Mohm or more whose output can rise to VCC, such as a PMOS
       mirror on VCC
   * - Clock
     - 10 MHz, at VDDL
   * - Source and load
     - 50 ohm

The corners of CI are ``tt`` (typical, 2.70 V, 27 C, VDDL 1.20 V), ``slow`` (ss with wcs
resistors, capacitors and HBTs, 2.55 V, 85 C, VDDL 1.08 V), ``slow_cold`` (the same at -40 C)
and ``fast`` (ff with bcs passives and HBTs, 2.85 V, -40 C, VDDL 1.32 V).

Operation
---------

After power-up, hold RST_N low until VDDL is up and CLK runs. Apply IREF before RST_N is
released and keep it while EN is high, because the search compares the replica with it from
its first trial and does not wait for it. ``dpa_cal`` starts at code 16
and waits until EN is high and ``vcc_ok`` reports that VCC is above about 2.4 V. It then tries each bit from
the MSB for nine clock cycles: eight for the bias to settle and one to read the comparator. The
comparator weighs the replica cell's current against 60 times IREF, with its threshold half an
LSB high so that the search rounds to the nearest code. CAL_DONE rises 48 cycles after reset
release when VCC is already up and EN high, and the code then holds until the next reset or
calibration request. The amplifier can be used as soon as CAL_DONE is high.

In a slow power-up the search can run anywhere from the ``vcc_ok`` trip (2.383 to 2.448 V over
the corners, ``bias`` bench on commit 8559b3f) up to the supply, and its code is then kept as
VCC rises. The DAC keeps its output in saturation down to the trip, so the current stays
within the window wherever the search ran: trimmed at 2.38 V and read at the corner's supply,
the mismatch samples give 23.41 to 24.56 mA at ``tt`` (19 samples, the 20th stopped, see
Figures) and 23.50 to 24.42 mA at ``slow_cold`` (20 samples; rows ``icq_cal_low_supply`` and
``icq_cal_low_supply_mismatch``, CI RUN).

The cell current follows the code as I = a (N + code), where N is the DAC's fixed part. One
LSB is about 0.97 % of the reset code's current, so the search leaves at most half of that
beyond the comparator's own error. The code range spans 0.85 to 1.14 of the reset current,
which covers the untrimmed spread over corners and mismatch.

Power-down and calibration on request
-------------------------------------

EN low turns off every bias current of the IP: the cells, the replica, the mirror and its
beta helper, the CB base divider, the DAC with its IREF input stage, the comparator and the
``vcc_ok`` detector. IREF may stay applied. Its current then flows to ground through the DAC's
input cascode with the pin under 0.1 V. ``dpa_enable`` shifts EN to VCC levels in a
cross-coupled stage that draws no static current, and feeds the core's bias supply through a
PMOS header. Every switch sits on a gate or a bias node, never in series with the DAC's output
mirror, so the calibration keeps its headroom at the ``vcc_ok`` trip.

``dpa_cal`` runs on VDDL, which stays up, and keeps the code and CAL_DONE through power-down.
The clock may be stopped while EN is low. When EN rises, the amplifier comes back on the held
code with no clock: IREF first charges the DAC's copy gates, the code's current then pulls
down the output mirror's gate, and the cells follow. The cells carry nothing for about 220 ns
and are within 1 % of their calibrated current 317 to 362 ns after EN rises (CI RUN), so the
200 ns goal is missed at every corner. While the DAC
starts, the IREF pin rises toward VCC for about 90 ns, as it does at power-up. The DAC leaves
its zero-current state only through a start-up device whose gate is on the pin, so start-up
and wake-up both need an IREF source whose output can follow the pin up to VCC. A source that
cannot, such as a mirror on VDDL, leaves the amplifier off, because it fails to start or to
wake.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - What ``dpa_cal`` does
   * - EN low at reset release
     - waits at code 16, as for ``vcc_ok``; the search starts when both are high
   * - EN or ``vcc_ok`` falls during a search
     - returns to code 16 and searches again from the start once both are high. EN's fall is
       seen at the next clock edge, ``vcc_ok``'s at the third.
   * - EN falls after CAL_DONE
     - holds the code and CAL_DONE; the clock may stop
   * - ``vcc_ok`` falls after CAL_DONE
     - holds the code and CAL_DONE. The code belongs to the die and not to the supply, and
       ``vcc_ok`` reads low throughout power-down. Request a new search if VCC was lost.
   * - CAL_REQ rises with EN high and CAL_DONE high
     - CAL_DONE falls and the code returns to 16 at the third clock edge. The search then runs
       as after reset, and CAL_DONE rises 48 cycles after the edge.
   * - CAL_REQ rises during a search or with EN low
     - ignored, because the search under way already gives a fresh code. A request is an edge,
       so CAL_REQ held high asks for nothing more.

CAL_REQ is synchronised to CLK, so the clock must run and EN must have been high for two
clock edges when CAL_REQ rises. A request taken while ``vcc_ok`` is low waits for it like a
search after reset. During the request's search the bias follows the trial codes, so the
output is not calibrated until CAL_DONE rises again.

The figures below come from CI RUN. The power-down currents and the S-parameters with EN low
come from the ``pd`` bench, which holds the whole IP with IREF applied at code 16 and reaches
power-down by a transient from the on state; its currents are averaged 1.75 us after EN
falls. The wake-up and the request come from the ``system`` bench, where the logic searches
from reset, the clock is held low and EN falls for 0.8 us, EN rises with the clock still held,
and a CAL_REQ pulse follows once the clock runs again.

.. include:: modes_table.rst

The plot of a wake-up, the cell current and the RF output at 6 GHz against the time from EN
rising, is not on this page yet. Its run (``signoff sim signoff/dpa.toml system --corner tt
--samples 0 --at plot=1``, a -10 dBm tone from 6.45 to 7.1 us at a step of 12 ps) ran past
signoff's 30 minutes twice on commit bd1884b, and a run of its deck by ngspice alone had not
finished after 35 minutes when this page was written. ``doc/plot_wake.py`` draws the plot
from that run's folder. The item stands in ``signoff/pending``.

Figures
-------

Every row of the specification and of this project, from CI RUN. "Typical" is the ``tt``
value, or the mean of the 20 mismatch samples at ``tt``. "Simulated on" says what the bench
holds: the extracted core with the other blocks as schematics, a schematic alone, the model
against the extracted core, the RTL in Icarus, or the routed logic.

Three mismatch rows are missing from the table, because one sample run of each stopped in
CI RUN with "timestep too small" in an HBT and the row has no verdict: ``icq_cal_low_supply_mismatch``
(``tt`` sample 2; the other 19 samples at ``tt`` read 23.41 to 24.56 mA, and the 20 at
``slow_cold`` 23.50 to 24.42 mA), and ``icq_cal_cold_read_hot`` and ``icq_cal_hot_read_cold``
(``tt`` sample 20; the other 19 read 23.43 to 24.40 and 23.40 to 24.48 mA). Every value is
inside the 22.56 to 25.44 mA window. The runs and the attempts to cure them are in "Run time
and convergence", and the three rows stand in ``signoff/pending``.

.. include:: datasheet_figures.rst

Two bench figures outside the rows, from the same run: S21 at 6 GHz is 11.18 dB (slow) to
13.64 dB (fast), and the least mu from 0.5 to 50 GHz is at 50 GHz at every corner.

S-parameters, stability and group delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: sparams.png

   S21, S11 and S22 of the calibrated amplifier with the extracted core at the four corners
   (``sp`` bench, CI RUN; ``python3 doc/plot_sparams.py build/signoff/dpa/spec/sp
   doc/sparams.png``).

S21 ripples by 1.2 to 1.9 dB across the band. It is lowest at ``slow``, 10.4 dB near 4.7 GHz,
and about 1 dB below ``slow_cold`` across the band. S22 is worst near 4 GHz at every corner.

.. figure:: stability.png

   Edwards-Sinsky mu from 0.1 to 50 GHz at the four corners (same runs;
   ``doc/plot_stability.py``).

mu stays above 1 at every frequency. Its least value sits at the 0.1 GHz end, where mu is only
1/\|S22\| of the nearly lossless output network. Above the band it has two sharp peaks between
11 and 15 GHz, and it falls toward 1 again at 50 GHz, the end of the sweep.

.. figure:: group_delay.png

   Group delay of S21 from 3 to 10 GHz at the four corners (same runs;
   ``doc/plot_group_delay.py``).

The group delay lies between 90 and 126 ps, and is flattest at ``fast``.

Output power and efficiency
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: power_sweep.png

   Gain and PAE (both supplies) against output power at 6 GHz, at ``tt`` and ``slow``, from
   one-tone transients at twelve drives after the trim search (``psweep`` bench, run by
   ``make datasheet-plots`` on commit c1a8be8, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain (dB)
     - Output P1dB (dBm)
     - PAE at 8 dBm (%)
     - Peak PAE (%)
     - Saturated output (dBm)
   * - tt
     - 12.33
     - 11.35
     - 7.28
     - 20.1
     - 13.2
   * - slow
     - 11.21
     - 10.46
     - 7.75
     - 16.7
     - 11.9

Each drive runs 3 ns, and the supply current is read over the last ten periods. The DC power
rises from 79.3 mW at small signal to 92.5 mW at +2 dBm in (``tt``), then falls to 85.0 mW at
+6 dBm in. Past saturation the output power falls as the drive rises, so the gain curve
against drive is not monotonic there. At ``tt`` the output peaks at 13.20 dBm with +4 dBm in
and is 13.18 dBm with +6 dBm in (``psweep`` bench run again on this branch before merge, with
the same figures as the run above). The sweep ends at +6 dBm in, so it does not show how far
the output falls at stronger drive.
Bias time constants longer than a few nanoseconds are not covered by a 3 ns run, so the points
beyond P1dB should be read with that in mind.

Calibration
~~~~~~~~~~~

.. figure:: calibration.png

   The whole IP with its logic at ``tt``: reset release at 0.3 us, the search from the MSB,
   CAL_DONE after 48 cycles, and the cell current settling (``system`` bench, CI RUN;
   ``doc/plot_calibration.py``).

.. figure:: codes.png

   Cell current against code at the four corners on the transistors, with the model's fitted
   line (``model`` bench, CI run of 0210d5b, before the beta helper; ``doc/plot_codes.py``).

.. figure:: icq_spread.png

   Cell current over the 20 mismatch samples of CI at ``tt``, untrimmed (reset code) and
   calibrated (``icq`` bench, CI RUN; ``doc/plot_icq_spread.py``).

Over the 20 samples of CI RUN the untrimmed current spreads 1.62 % (sigma, 23.85 to 25.14 mA)
and the calibrated current 1.03 % (23.41 to 24.48 mA, mean 23.98 mA), with final codes from
10 to 18. The power-down switches added devices to the DAC, the comparator and ``vcc_ok``, so
each sample draws other values than in earlier runs and is another chip.
What remains after calibration is mostly the replica against the cells and the DAC's tgt copy
of IREF. The design notes give the split.

Linearity
~~~~~~~~~

On the transistors, the two-tone intercept and the compression at the band edges come from the
calibrated amplifier with the extracted core. The ``twotone`` bench drives equal tones at 5.8
and 6.2 GHz at -24, -19 and -14 dBm available each and extrapolates the output-referred
intercept from all three drives. The slopes of the third-order products between neighbouring
drives show that they grow as the cube of the drive, so the extrapolation holds. The
``compression_edges`` bench gives the compression at 8 dBm output at 3 and 10 GHz, with drives
2 dB apart around that output. Each transient steps at 80 points a period of the highest
product read (2f2 - f1), or at 40 points a period of the tone where only the tone is read, and
each figure moved by 0.02 dB or less in a run at half the step. These figures come from one
``signoff sim`` run of each bench and corner on commit 5064315, or on cb28bb8, which holds the
same benches (row ``oip3``, printed at every corner, and row ``compression_edges``, held to
1 dB at both slow corners).

.. list-table::
   :header-rows: 1

   * - Corner
     - OIP3 at 6 GHz (dBm)
     - Slopes of the products
     - Compression at 8 dBm, 3 GHz (dB)
     - Compression at 8 dBm, 10 GHz (dB)
   * - tt
     - 22.89
     - 3.12, 3.07
     - not run
     - not run
   * - slow
     - 21.86
     - 3.06, 3.07
     - 0.34
     - 0.47
   * - slow_cold
     - 23.15
     - 3.16, 3.12
     - 0.25
     - 0.34
   * - fast
     - 23.82
     - 3.06, 3.12
     - not run
     - not run

Compression grows toward the top of the band, from 0.34 dB at 3 GHz to 0.47 dB at 10 GHz at
``slow``. The 6 GHz figure of the specification's row is in the table of figures above. It is
read from three drives, which put it a few hundredths of a dB high.

The ``model_linearity`` bench also reads the cells' OIP3 across the band, from equal tones
400 MHz apart at -19 dBm each, on commit 5064315. At ``tt`` it is 23.52, 23.47, 22.86, 23.03
and 22.86 dBm at 3.2, 4, 6, 9 and 10 GHz, so the intercept holds within 0.7 dB across the band.
These one-drive readings carry about 0.15 dB of step error (the design notes give the runs),
so the ``twotone`` figure is the one to quote at 6 GHz.

On the model, the output P1dB and the two-tone OIP3 at 3, 6 and 10 GHz come from the
Verilog-A model with each corner's fitted parameters. These are model figures. The linearity
fits come from ``model_linearity`` at ``tt`` on commit 5064315 and from ``make model-fits`` at
the other corners on 5e39ae2, which holds the same bench but for comments (at ``slow_cold``
``linearity.json`` was copied from the run's folder, because the run's row misses there and
make stops). ``make p1db`` and ``make oip3`` (``model/sweeps.py``) then ran once on 672997e,
and the records are ``build/model/p1db.txt`` and ``build/model/oip3.txt``. The
model's third-order term and the pole of its limiters are fitted to transistor tone pairs at
3.0 and 3.4 GHz and at 9.8 and 10.2 GHz, and its saturation to one tone at 10 GHz (the
``model_linearity`` bench). The OIP3 sweep drives two tones 10 MHz apart at -30, -25 and
-20 dBm each and extrapolates the output-referred intercept. A point fails when the
third-order products do not grow with a slope within 0.3 of 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Frequency (GHz)
     - Output P1dB (dBm)
     - OIP3 (dBm)
     - Slope of the products
     - OIP3 result
   * - tt
     - 3
     - 10.72
     - 24.06
     - 3.15
     - pass
   * - tt
     - 6
     - 10.56
     - 23.65
     - 3.10
     - pass
   * - tt
     - 10
     - 10.16
     - 23.16
     - 3.08
     - pass
   * - slow
     - 3
     - 10.44
     - 23.11
     - 3.12
     - pass
   * - slow
     - 6
     - 10.01
     - 22.54
     - 3.05
     - pass
   * - slow
     - 10
     - 9.15
     - 21.63
     - 3.06
     - pass
   * - slow_cold
     - 3
     - 11.05
     - 25.01
     - 3.21
     - pass
   * - slow_cold
     - 6
     - 10.51
     - 24.18
     - 3.10
     - pass
   * - slow_cold
     - 10
     - 9.47
     - 23.03
     - 3.13
     - pass
   * - fast
     - 3
     - 10.56
     - 24.52
     - 3.09
     - pass
   * - fast
     - 6
     - 10.56
     - 24.56
     - 3.15
     - pass
   * - fast
     - 10
     - 10.58
     - 24.45
     - 3.15
     - pass

The model's products grow a little faster than the cube of the drive (slopes of 3.05 to 3.21),
so its intercept depends on the drive it is read at. Read at -19 dBm as the cells are, with
tones 400 MHz apart, the model lies within 0.39 dB of the transistors' OIP3 at 4, 6 and 9 GHz
at ``tt`` (row ``model_oip3``), within 0.74 dB at ``slow`` and 0.30 dB at ``fast``, and 1.02 dB
low at 9 GHz at ``slow_cold``, where the cells' intercept falls 1.15 dB from 9 to 10 GHz (the
design notes give the table). Its P1dB falls by up to 1.6 dB from 3 to 10 GHz (not at
``fast``, where the fitted pole ran to its bound), and at 6 GHz it sits 0.8 dB below the
transistors' figure at ``tt`` in the power sweep above (10.56 against 11.35 dBm), because with
its third-order term set by the products the model compresses more than the cells at strong
drive. Use the model for system runs and the transistor figures above for margins.

Calibration over all 32 codes on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make cal32`` runs the RTL search through d_cosim against the model at each corner, with the
model's cell current per LSB set in turn so that each of the 32 codes is the right answer.
The current per LSB is chosen so that the comparator trips halfway between the wanted code and
the next one up. Run once on commit c1a8be8 (after ``make -j4 model-fits``), all 128 cases
(32 codes at four corners) ended on the wanted code with CAL_DONE at cycle 48, and the cell
current then lay between 24.07 and 24.13 mA. The record is ``build/model/cal32.txt``.

The model
---------

``model/dpa_amp.va`` is a behavioural model of ``dpa_top`` with the same ports in the same
order, compiled by ``make model`` (OpenVAF) into ``build/model/dpa_amp.osdi``. It holds:

* the gain, a high-pass corner and a complex pole pair, as internal nodes;
* resistive input and output ports;
* an output current limited by a soft cubic law and then a sharper saturation, placed between a
  zero and a pole so that compression comes earlier at higher frequencies;
* the cell and supply currents against the code on d4..d0 and the current into IREF;
* the comparator's decision, tracked while CLK is high and held while it is low, and the
  ``vcc_ok`` flag;
* an on state that follows EN as a first-order lag, which scales the gain, the bias and the
  supply currents, and in power-down its off currents, its port impedances with EN low, and a
  feed-through capacitor between RFIN and RFOUT.

Four benches fit it at every corner, each from its own short runs of the extracted core with
the lines and bias. The ``model`` bench (``benches/model.py``) fits the gain and band shape to
the S-parameters after the trim search, from 1 to 14 GHz with 5 to 7 GHz left out, so the
comparison at 6 GHz (row ``model_s21``) tests the model's shape. The ``model_codes`` bench fits
the bias to the 32 codes, stepped through in one transient from the operating point at code
16, and the row ``model_dac_lsb`` holds the fitted LSB to
1 % of the reset code's current. The ``model_linearity`` bench fits the compression, its pole
and the third-order term to one tone at 10 GHz and to tone pairs at 3.0 and 3.4 GHz and at
9.8 and 10.2 GHz, and the row ``model_oip3`` holds the model's OIP3 to 1 dB of the
transistors' at 3.8 and 4.2, 5.8 and 6.2, and 8.8 and 9.2 GHz, which the fit did not use. The
``model_modes`` bench fits power-down: the off currents and the IREF pin from a transient
into power-down, the ports and the feed-through to S11, S21 and S22 with EN low from 3 to
10 GHz, and the wake and sleep lags to the 1 % settling of the cell current at code 16
(stretch rows ``model_pd_current``, ``model_pd_s21`` and ``model_wake``). A single lag matched
at 1 % reaches half the current about 180 ns before the cells, which draw nothing for the
first 220 ns, so in the first 0.3 us after EN rises the model has gain too early.

.. include:: model_parameters.rst

To use the model in a system simulation, load the compiled file and build the card of the
corner from the four benches' parameters, which ``make model-fits`` leaves in
``build/model/fit/CORNER`` (``parameters.json``, ``bias.json``, ``linearity.json`` and
``modes.json``).
``model/sweeps.py`` builds its cards that way. Each bench's own ``dpa_amp.model`` holds only
the parameters that bench fits. The card is then used as below::

    .control
    pre_osdi build/model/dpa_amp.osdi
    .endc
    .include dpa_amp.model
    namp rfin rfout vcc vddl iref en clk cmp vcc_ok d4 d3 d2 d1 d0 0 dpa_amp_fit

Place ``dpa_cal`` beside it through d_cosim exactly as for ``dpa_top`` (``benches/system.sp``).
The model has no reverse transmission and no noise, and its RF path does not depend on the
code or the temperature.

Calibration logic
-----------------

``dpa_cal`` holds the code and the trial bit (5 bits each), a 4-bit cycle counter, two-flop
synchronisers for ``vcc_ok`` and EN, three flops for CAL_REQ and its edge, and a three-state
controller, 25 flops in all. A fall of EN clears its synchroniser at once, so a search sees it
at the next clock even when the clock stops straight after. The ``logic`` bench
(``benches/logic.py``) runs two Icarus testbenches. ``benches/dpa_cal_tb.sv`` closes the loop
through a behavioural bias model (I = a (86 + code), a settling pole and a comparator with
offset) for 380 cases: targets across and beyond the code range, reset mid-search, EN and
``vcc_ok`` late or falling at every clock of a search, requests before, during and after a
search and with EN low, power-down with the clock stopped, and the hold after CAL_DONE. Every
search must end exactly 48 cycles after the release, after EN and ``vcc_ok`` are both high, or
after the CAL_REQ edge, so a search with fewer settling clocks or a synchroniser stage missing
fails. ``benches/dpa_cal_reset_tb.sv`` asserts reset from unknown inputs, with EN and CAL_REQ
driven 0, 1, x and z, and fails on any x or z output or any flop out of its reset state. The ``flow`` bench (``flow/flow.py``) takes ``dpa_cal`` through the kit's stock
OpenROAD flow with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, times
the routed design one corner at a time with a 5 % derate, and runs the kit's KLayout DRC on
the GDS without its density rules, since fill comes at the top level. The platform has only
nominal extraction rules, so the wiring's RC is scaled by 1.11 at the slow corner and 0.89 at
the fast one. The figures are in the table above.

RST_N has no release synchroniser, so it must be released in step with CLK.

Layout
------

.. figure:: core_layout.png

   The drawn core, 324 by 150 um (``make layout-plot``). The line-side ports are on the top
   edge.

The core holds the four cells with their Ca, the replica among the cells with dummies at the
row ends, the mirror reference beside the replica and the CB divider. ``signoff/core.toml``
checks it in the kit's DRC deck and LVS and extracts it, with wire resistance for its DC
ratios. Ground leaves the core on five TopMetal2 pins along the bottom edge, one under each
cell and one under the replica, and the ground grid above should land on all of them. The
DAC's current must enter at the mref pin on the bottom edge, below the mirror reference. The
core's ``vcc`` pin now takes the switched bias supply from ``dpa_enable``. The lines,
inductors, DAC, comparator, ``vcc_ok`` detector and ``dpa_enable`` are not drawn. The notes on the
layout describe the floorplan, the ground return and the extracted wiring.

Not covered
-----------

* Noise. ngspice's devices are silent in transient and no noise figure was simulated.
* Layout of the lines, inductors, DAC, comparator, ``vcc_ok`` detector, ``dpa_enable`` and
  logic placement beside the core. Those blocks are simulated as schematics with estimated
  wire loads.
* A real IREF source. The benches drive IREF from an ideal 50 uA source with 1 Mohm beside it,
  which follows the pin as far as it rises, so no bench shows a given source at start-up or
  wake-up.
