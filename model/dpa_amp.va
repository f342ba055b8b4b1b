// dpa_amp: behavioural model of dpa_top, ports in the same order

`include "constants.vams"
`include "disciplines.vams"

module dpa_amp(rfin, rfout, vcc, vddl, iref, en, clk, cmp, vcc_ok, d4, d3, d2, d1, d0, gnd);
    inout rfin, rfout, vcc, vddl, iref, en, clk, cmp, vcc_ok, d4, d3, d2, d1, d0, gnd;
    electrical rfin, rfout, vcc, vddl, iref, en, clk, cmp, vcc_ok, d4, d3, d2, d1, d0, gnd;
    electrical highpassed, shaped, slope, held, lead, limited, lagged, awake;

    // gain and band shape
    parameter real gain_db = 11 from (-inf:inf);
    parameter real highpass_ghz = 1 from (0:inf);
    parameter real pole_ghz = 15 from (0:inf);
    parameter real pole_q = 0.8 from (0:inf);

    // port impedances
    parameter real input_ohm = 50 from (0:inf);
    parameter real input_ff = 0 from [0:inf);
    parameter real output_ohm = 50 from (0:inf);
    parameter real output_ff = 0 from [0:inf);

    // output compression: a soft limiter for the cubic term, then a sharper one for saturation
    parameter real compression_soft_ma = 150 from (0:inf);
    parameter real compression_isat_ma = 60 from (0:inf);
    parameter real compression_smoothness = 2 from [0.5:20];
    // The limiters sit between a zero and a pole at compression_pole_ghz, which cancel at small
    // signal, so the output compresses earlier as the frequency rises, as the cells do.
    parameter real compression_pole_ghz = 1000 from (0:inf);

    // quiescent current against code, per 50 uA into IREF
    parameter real icq_unit_ma = 0.235 from (0:inf);
    parameter real icq_fixed_lsb = 86 from [0:inf);
    parameter real vcc_per_cell = 1.15 from [0:inf);
    parameter real vcc_fixed_ma = 3 from [0:inf);
    parameter real vddl_ma = 0.01 from [0:inf);

    // calibration comparator
    parameter real replica_ratio = 0.125 from (0:inf);
    parameter real threshold_ratio = 60.3 from (0:inf);

    // IREF pin: 50 uA at iref_pin_v and about 0.5 kohm there, like the regulated input
    parameter real iref_pin_v = 0.12 from (0:inf);
    parameter real iref_pin_slope_v = 0.026 from (0:inf);

    // supply detector and logic outputs
    parameter real vcc_ok_v = 2.4 from (0:inf);
    parameter real vcc_on_v = 1.5 from (0:inf);
    parameter real output_drive_ohm = 100 from (0:inf);

    // power-down: EN low turns the cells, bias and detectors off with a first-order lag each way
    parameter real wake_tau_ns = 77 from (0:inf);
    parameter real sleep_tau_ns = 1.7 from (0:inf);
    parameter real off_vcc_ua = 0.0015 from [0:inf);
    parameter real off_vddl_ua = 0.0015 from [0:inf);
    parameter real iref_off_v = 0.04 from (0:inf);

    // with EN low: the ports, and a feed-through capacitor from rfin to rfout
    parameter real input_off_ohm = 50 from (0:inf);
    parameter real input_off_ff = 19 from [0:inf);
    parameter real output_off_ohm = 26 from (0:inf);
    parameter real output_off_ff = 0 from [0:inf);
    parameter real feedthrough_ff = 16 from [0:inf);

    real tau_hp, tau_pole, tau_compression, gm, on, drive, soft, current, isat, p;
    real iref_pin, code, cells, replica, threshold, decision, track;
    real enabled, lag, state, asleep, port_ohm, port_ff;

    analog function real logic_level;
        input v, half;
        real v, half;
        logic_level = 0.5 * (1 + tanh((v - half) / 0.02));
    endfunction

    analog begin
        tau_hp = 1 / (`M_TWO_PI * highpass_ghz * 1e9);
        tau_pole = 1 / (`M_TWO_PI * pole_ghz * 1e9);
        tau_compression = 1 / (`M_TWO_PI * compression_pole_ghz * 1e9);
        gm = pow(10, gain_db / 20) / 25;
        isat = 1e-3 * compression_isat_ma;
        p = 2 * compression_smoothness;
        on = 0.5 * (1 + tanh((V(vcc, gnd) - vcc_on_v) / 0.1));

        // power-down state: 1 on, 0 off, held by a 1 nF capacitor, with the wake lag while EN is
        // high and the sleep lag while it is low
        enabled = logic_level(V(en, gnd), V(vddl, gnd) / 2);
        lag = 1e-9 * (enabled * wake_tau_ns + (1 - enabled) * sleep_tau_ns);
        I(awake) <+ 1e-9 * (V(awake) - enabled) / lag + ddt(1e-9 * V(awake));
        state = V(awake);
        asleep = 1 - state;

        // input match, blended from the on port to the off port
        port_ohm = 1 / (state / input_ohm + asleep / input_off_ohm);
        port_ff = state * input_ff + asleep * input_off_ff;
        I(rfin, gnd) <+ V(rfin, gnd) / port_ohm + ddt(1e-15 * port_ff * V(rfin, gnd));

        // band shape: high-pass and a complex pole pair
        // The pair is two states, shaped and its scaled slope, each held by a 1 S conductance.
        I(highpassed) <+ V(highpassed) + ddt(tau_hp * V(highpassed)) - ddt(tau_hp * V(rfin, gnd));
        I(slope) <+ V(slope) - ddt(tau_pole * V(shaped));
        I(shaped) <+ V(shaped) - V(highpassed) + V(slope) / pole_q + ddt(tau_pole * V(slope));

        // output current with compression, and output match
        // The zero, the limited current and its pole are nodes in mA, held by 1 S.
        I(lead) <+ V(lead) - V(shaped) - ddt(tau_compression * V(shaped));
        drive = gm * on * state * V(lead);
        soft = drive / sqrt(1 + pow(drive / (1e-3 * compression_soft_ma), 2));
        current = soft / pow(1 + pow(abs(soft) / isat, p), 1 / p);
        I(limited) <+ V(limited) - 1e3 * current;
        I(lagged) <+ V(lagged) + ddt(tau_compression * V(lagged)) - V(limited);
        I(rfout, gnd) <+ -1e-3 * V(lagged);
        port_ohm = 1 / (state / output_ohm + asleep / output_off_ohm);
        port_ff = state * output_ff + asleep * output_off_ff;
        I(rfout, gnd) <+ V(rfout, gnd) / port_ohm + ddt(1e-15 * port_ff * V(rfout, gnd));

        // feed-through with EN low, mostly the cells' junction capacitances in series
        // The capacitor's current is scaled by the off state, so with EN high the branch carries nothing.
        I(rfin, rfout) <+ asleep * ddt(1e-15 * feedthrough_ff * V(rfin, rfout));

        // bias: IREF pin, DAC code, cell, replica and supply currents
        // The IREF input stage is off with EN low and a clamp holds the pin instead.
        iref_pin = 50e-6 * limexp((V(iref, gnd) - state * iref_pin_v - asleep * iref_off_v) / iref_pin_slope_v);
        I(iref, gnd) <+ iref_pin;
        code = 16 * logic_level(V(d4, gnd), V(vddl, gnd) / 2) + 8 * logic_level(V(d3, gnd), V(vddl, gnd) / 2)
             + 4 * logic_level(V(d2, gnd), V(vddl, gnd) / 2) + 2 * logic_level(V(d1, gnd), V(vddl, gnd) / 2)
             + logic_level(V(d0, gnd), V(vddl, gnd) / 2);
        cells = on * state * 1e-3 * icq_unit_ma * (iref_pin / 50e-6) * (icq_fixed_lsb + code);
        I(vcc, gnd) <+ vcc_per_cell * cells + on * state * 1e-3 * vcc_fixed_ma + asleep * 1e-6 * off_vcc_ua * tanh(V(vcc, gnd) / 0.2);
        I(vddl, gnd) <+ (state * 1e-3 * vddl_ma + asleep * 1e-6 * off_vddl_ua) * tanh(V(vddl, gnd) / 0.2);

        // comparator: replica against the IREF target, decided while clk is high and held while low
        replica = replica_ratio * cells;
        threshold = threshold_ratio * iref_pin;
        decision = 0.5 * (1 + tanh((replica - threshold) / (1e-4 * threshold + 1e-12)));
        track = 1e-3 * logic_level(V(clk, gnd), V(vddl, gnd) / 2) + 1e-12;
        I(held) <+ track * (V(held) - decision) + ddt(1e-12 * V(held));
        I(cmp, gnd) <+ (V(cmp, gnd) - V(vddl, gnd) * 0.5 * (1 + tanh((V(held) - 0.5) / 0.05))) / output_drive_ohm;

        // supply flag, low in power-down
        I(vcc_ok, gnd) <+ (V(vcc_ok, gnd) - V(vddl, gnd) * state * logic_level(V(vcc, gnd), vcc_ok_v)) / output_drive_ohm;
    end
endmodule
