// Self-checking testbench for dpa_cal in a behavioural bias loop
`timescale 1ns / 1ps

module dpa_cal_tb;

    localparam real PERIOD = 100.0;
    localparam real TYPICAL_UNIT_MA = 24.0 / 102.0;
    localparam real FIXED_UNITS = 86.0;

    // We let the cell current follow a code step with one pole of 100 ns, so that a search
    // which reads the latch before the bias has settled gets wrong decisions.
    localparam real BIAS_TAU = 100.0;
    localparam real LATCH_DELAY = 5.0;

    // settling left at the latch edge, about 16 LSB x exp(-8)
    localparam real TOLERANCE_LSB = 0.01;

    localparam int DONE_LIMIT = 64;

    // Designed search length from the release (or from vcc_ok rising): two synchroniser
    // flops, one wait cycle and five bits of nine clocks. A shorter search reads the latch
    // before the bias has settled, which the behavioural loop here only partly shows, so
    // the count is checked exactly.
    localparam int DESIGNED_CYCLES = 2 + 1 + 5 * 9;
    localparam int WATCHDOG_CYCLES = 200000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       vcc_ok;
    logic [4:0] code;
    logic       done;

    dpa_cal dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // bias loop: I(code) = a (86 + code), settling toward it after each code change
    real unit_ma = TYPICAL_UNIT_MA;
    real target_ma = 24.0;
    real offset_lsb = 0.0;
    real current_from = 0.0;
    real current_to = 0.0;
    real step_time = 0.0;

    function automatic real cell_current();
        return current_to + (current_from - current_to) * $exp(-($realtime - step_time) / BIAS_TAU);
    endfunction

    function automatic real threshold();
        return target_ma + unit_ma * (0.5 + offset_lsb);
    endfunction

    task automatic bias_step();
        current_from = cell_current();
        current_to = $isunknown(code) ? 0.0 : unit_ma * (FIXED_UNITS + real'(code));
        step_time = $realtime;
    endtask

    always @(code) bias_step();

    // comparator: current too high, latched at the rising edge and held by the SR latch
    always @(posedge clk) cmp <= #LATCH_DELAY (cell_current() > threshold());

    // results
    int failures = 0;
    int cases = 0;
    int longest = 0;
    string label;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s (code %0d, done %b, t = %0.1f ns)", label, message, code, done, $realtime);
    endtask

    // Where the search should end, in codes. The comparator trips half an LSB plus its
    // offset above the target, so the nearest code to this point is the answer.
    function automatic real trip_position();
        return target_ma / unit_ma - FIXED_UNITS + offset_lsb;
    endfunction

    task automatic check_code(input string when);
        real position;
        real error;
        position = trip_position();
        if ($isunknown(code)) begin
            fail({when, ": code unknown"});
        end else if (position < -0.5) begin
            if (code !== 5'd0)
                fail($sformatf("%s: code %0d below the range, expected 0 (position %0.3f)", when, code, position));
        end else if (position > 31.5) begin
            if (code !== 5'd31)
                fail($sformatf("%s: code %0d above the range, expected 31 (position %0.3f)", when, code, position));
        end else begin
            error = real'(code) - position;
            if (error > 0.5 + TOLERANCE_LSB || error < -0.5 - TOLERANCE_LSB)
                fail($sformatf("%s: code %0d is %0.3f LSB from position %0.3f", when, code, error, position));
        end
    endtask

    task automatic set_loop(input real unit, input real target, input real offset);
        unit_ma = unit;
        target_ma = target;
        offset_lsb = offset;
        bias_step();
    endtask

    // reset and release, each 30 ns after a rising edge
    task automatic hold_reset(input int cycles);
        @(posedge clk);
        #30 rst_n = 1'b0;
        #1;
        if (code !== 5'd16 || done !== 1'b0)
            fail("reset value");
        repeat (cycles) @(posedge clk);
        #30 rst_n = 1'b1;
    endtask

    // cycles from now until CAL_DONE, checking the reset code on the way
    task automatic wait_done(output int cycles);
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (done !== 1'b1)
            fail($sformatf("CAL_DONE not high within %0d cycles", DONE_LIMIT));
        else if (cycles != DESIGNED_CYCLES)
            fail($sformatf("CAL_DONE after %0d cycles, designed for %0d", cycles, DESIGNED_CYCLES));
        if (cycles > longest)
            longest = cycles;
    endtask

    // after CAL_DONE the code stays, whatever the comparator and vcc_ok do
    task automatic check_hold();
        logic [4:0] final_code;
        final_code = code;
        for (int step = 0; step < 24; step++) begin
            if (step == 8)
                target_ma = 2.0 * target_ma;
            if (step == 16) begin
                target_ma = 0.25 * target_ma;
                vcc_ok = 1'b0;
            end
            @(posedge clk);
            #1;
            if (code !== final_code || done !== 1'b1) begin
                fail("code or CAL_DONE moved after CAL_DONE");
                break;
            end
        end
        vcc_ok = 1'b1;
    endtask

    task automatic calibrate(input string name, input real unit, input real target, input real offset);
        int cycles;
        label = name;
        cases++;
        set_loop(unit, target, offset);
        vcc_ok = 1'b1;
        hold_reset(2);
        wait_done(cycles);
        check_code("final");
        check_hold();
    endtask

    // vcc_ok low after release holds the search at the reset code
    task automatic calibrate_late_supply(input string name, input real target, input int low_cycles);
        int cycles;
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, target, 0.0);
        vcc_ok = 1'b0;
        hold_reset(2);
        for (int step = 0; step < low_cycles; step++) begin
            @(posedge clk);
            #1;
            if (code !== 5'd16 || done !== 1'b0) begin
                fail($sformatf("search moved with vcc_ok low, cycle %0d", step + 1));
                break;
            end
        end
        #20 vcc_ok = 1'b1;
        wait_done(cycles);
        check_code("final after vcc_ok");
        check_hold();
    endtask

    // reset asserted after some cycles of a search restarts it from code 16
    task automatic calibrate_reset_midway(input string name, input real first, input real second,
                                          input int reset_after);
        int cycles;
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, first, 0.0);
        vcc_ok = 1'b1;
        hold_reset(2);
        repeat (reset_after) @(posedge clk);
        target_ma = second;
        hold_reset(3);
        wait_done(cycles);
        check_code("final after the second reset");
        check_hold();
    endtask

    function automatic real target_at(input real position);
        return TYPICAL_UNIT_MA * (FIXED_UNITS + position);
    endfunction

    // case grid, in codes, LSB and mA per DAC unit
    real fractions[5] = '{0.0, 0.3, 0.45, 0.55, 0.7};
    real offsets[2] = '{-0.35, 0.35};
    real units[8] = '{0.196, 0.205, 0.215, 0.2353, 0.25, 0.265, 0.279, 0.29};
    int reset_points[6] = '{1, 7, 12, 25, 40, 47};

    initial begin
        rst_n = 1'b1;
        vcc_ok = 1'b0;

        // targets across the range and beyond both ends, no offset
        for (int whole = -3; whole <= 33; whole++)
            foreach (fractions[i])
                calibrate($sformatf("position %0.2f", whole + fractions[i]),
                          TYPICAL_UNIT_MA, target_at(whole + fractions[i]), 0.0);

        // comparator offset both ways
        for (int whole = -1; whole <= 32; whole += 3)
            foreach (offsets[i])
                foreach (fractions[j])
                    calibrate($sformatf("position %0.2f offset %0.2f", whole + fractions[j], offsets[i]),
                              TYPICAL_UNIT_MA, target_at(whole + fractions[j]), offsets[i]);

        // DAC unit spread with the 24 mA target
        foreach (units[i])
            calibrate($sformatf("unit %0.4f mA", units[i]), units[i], 24.0, 0.0);

        // vcc_ok holding the search
        calibrate_late_supply("vcc_ok late, position 3.3", target_at(3.3), 40);
        calibrate_late_supply("vcc_ok late, position 27.7", target_at(27.7), 200);

        // reset in the middle of a search and after it
        foreach (reset_points[i])
            calibrate_reset_midway($sformatf("reset after %0d cycles", reset_points[i]),
                                   target_at(29.2), target_at(4.6), reset_points[i]);
        calibrate_reset_midway("reset after CAL_DONE", target_at(2.2), target_at(21.8), 60);

        $display("cases = %0d", cases);
        $display("longest_cycles = %0d", longest);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(WATCHDOG_CYCLES * PERIOD);
        $fatal(1, "watchdog: bench did not finish");
    end

endmodule
