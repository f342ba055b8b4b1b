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

    // Designed search length from the release, or from the later of en and vcc_ok rising:
    // two synchroniser flops, one wait cycle and five bits of nine clocks. A shorter search
    // reads the latch before the bias has settled, which the behavioural loop here only
    // partly shows, so the count is checked exactly.
    localparam int DESIGNED_CYCLES = 2 + 1 + 5 * 9;

    // From a cal_req rise: two synchroniser flops, then the edge detector starts the search
    // on the third clock (CAL_DONE falls and the code goes to 16 there), and five bits.
    localparam int REQUEST_CYCLES = 2 + 1 + 5 * 9;
    localparam int REQUEST_START = 3;

    // The last clock after release at which a fall of vcc_ok or en still restarts the search,
    // and the last at which a cal_req rise is still ignored by it, for changes 20 ns after the
    // edge of that clock. The search ends on clock 48. vcc_ok and cal_req are seen 3 clocks
    // on, and en on the next clock, because its fall clears its synchroniser at once.
    localparam int LAST_RESTART = DESIGNED_CYCLES - 3;
    localparam int LAST_RESTART_EN = DESIGNED_CYCLES - 1;
    localparam int LAST_IGNORED = DESIGNED_CYCLES - 3;
    localparam int WATCHDOG_CYCLES = 200000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       vcc_ok;
    logic       en;
    logic       cal_req;
    logic [4:0] code;
    logic       done;

    dpa_cal dut (.*);

    // The clock stops low at its next fall and comes back on the same grid.
    bit clock_on = 1'b1;
    always #(PERIOD / 2) if (clock_on || clk) clk = ~clk;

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

    // cycles from now until CAL_DONE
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

    // code and CAL_DONE unchanged for some cycles, so no search has started
    task automatic check_still(input string when, input int cycles);
        logic [4:0] held_code;
        logic       held_done;
        held_code = code;
        held_done = done;
        for (int step = 0; step < cycles; step++) begin
            @(posedge clk);
            #1;
            if (code !== held_code || done !== held_done) begin
                fail($sformatf("%s: code or CAL_DONE moved, was %0d and %b", when, held_code, held_done));
                break;
            end
        end
    endtask

    // cal_req pulses in the background, rising 20 ns after a clock edge
    int pulse_delay;
    int pulse_width;
    event pulse_start;

    always @(pulse_start) begin
        repeat (pulse_delay) @(posedge clk);
        #20 cal_req = 1'b1;
        repeat (pulse_width) @(posedge clk);
        #20 cal_req = 1'b0;
    end

    task automatic pulse_later(input int delay, input int width);
        pulse_delay = delay;
        pulse_width = width;
        -> pulse_start;
    endtask

    // A cal_req pulse after CAL_DONE, counted from its rise. CAL_DONE must stay high and the
    // code held until the search starts, then CAL_DONE low and the code at 16.
    task automatic request_search(input int width, output int cycles);
        logic [4:0] held_code;
        held_code = code;
        @(posedge clk);
        #20 cal_req = 1'b1;
        cycles = 0;
        while (cycles < DONE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
            if (cycles == width)
                cal_req = 1'b0;
            if (cycles < REQUEST_START) begin
                if (code !== held_code || done !== 1'b1)
                    fail($sformatf("request: code or CAL_DONE moved on cycle %0d", cycles));
            end else if (cycles == REQUEST_START) begin
                if (code !== 5'd16 || done !== 1'b0)
                    fail("request: the search did not start from code 16 with CAL_DONE low");
            end else if (done === 1'b1) begin
                break;
            end
        end
        cal_req = 1'b0;
        if (done !== 1'b1)
            fail($sformatf("request: CAL_DONE not high within %0d cycles", DONE_LIMIT));
        else if (cycles != REQUEST_CYCLES)
            fail($sformatf("request: CAL_DONE after %0d cycles, designed for %0d", cycles, REQUEST_CYCLES));
        if (cycles > longest)
            longest = cycles;
    endtask

    // After CAL_DONE the code stays, whatever the comparator and vcc_ok do. A fall of vcc_ok
    // must keep the code and CAL_DONE, because the vcc_ok detector reads low in power-down.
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
        en = 1'b1;
        hold_reset(2);
        wait_done(cycles);
        check_code("final");
        check_hold();
    endtask

    // vcc_ok or en low after release holds the search at the reset code until both are high,
    // each rising after its own count of cycles (0 for high at release)
    task automatic calibrate_late(input string name, input real target, input int vcc_ok_cycles,
                                  input int en_cycles);
        int cycles;
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, target, 0.0);
        vcc_ok = vcc_ok_cycles == 0;
        en = en_cycles == 0;
        hold_reset(2);
        for (int step = 1; step <= vcc_ok_cycles || step <= en_cycles; step++) begin
            @(posedge clk);
            #1;
            if (code !== 5'd16 || done !== 1'b0)
                fail($sformatf("search moved with vcc_ok %b and en %b, cycle %0d", vcc_ok, en, step));
            #19;
            if (step == vcc_ok_cycles)
                vcc_ok = 1'b1;
            if (step == en_cycles)
                en = 1'b1;
        end
        wait_done(cycles);
        check_code("final after vcc_ok and en");
        check_hold();
    endtask

    // A fall of en, vcc_ok or both some cycles after release, low for some cycles. Up to
    // LAST_RESTART (LAST_RESTART_EN for en) the search restarts from code 16 on the second
    // target and ends exactly DESIGNED_CYCLES after both are high again. Later, the first
    // search has ended and holds.
    task automatic calibrate_interrupted(input string name, input bit drop_en, input bit drop_vcc_ok,
                                         input int fall_after, input int low_cycles,
                                         input real first, input real second);
        int cycles;
        logic [4:0] first_code;
        bit restart;
        restart = fall_after <= (drop_en ? LAST_RESTART_EN : LAST_RESTART);
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, first, 0.0);
        vcc_ok = 1'b1;
        en = 1'b1;
        hold_reset(2);
        repeat (fall_after) @(posedge clk);
        #20;
        if (drop_en)
            en = 1'b0;
        if (drop_vcc_ok)
            vcc_ok = 1'b0;
        target_ma = second;
        repeat (low_cycles) @(posedge clk);
        #1;
        if (restart) begin
            if (low_cycles >= 3 && (code !== 5'd16 || done !== 1'b0))
                fail("search not back at code 16 with CAL_DONE low");
        end else if (done !== 1'b1) begin
            fail("CAL_DONE low after the fall");
        end
        first_code = code;
        #19 en = 1'b1;
        vcc_ok = 1'b1;
        if (restart) begin
            wait_done(cycles);
            check_code("final after the restart");
        end else begin
            check_still("held after CAL_DONE", DONE_LIMIT);
            if (code !== first_code)
                fail("code moved after CAL_DONE");
        end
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
        en = 1'b1;
        hold_reset(2);
        repeat (reset_after) @(posedge clk);
        target_ma = second;
        hold_reset(3);
        wait_done(cycles);
        check_code("final after the second reset");
        check_hold();
    endtask

    // cal_req pulses before the search (vcc_ok still low) and during it are ignored, since the
    // search under way gives a fresh code. It ends on its own count and nothing starts after it.
    task automatic request_ignored_early(input string name, input int pulse_after, input int width);
        int cycles;
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, 24.0, 0.0);
        en = 1'b1;
        vcc_ok = 1'b0;
        hold_reset(2);
        pulse_later(pulse_after, width);
        repeat (30) @(posedge clk);
        #20 vcc_ok = 1'b1;
        wait_done(cycles);
        check_code("final");
        check_still("after the search", DONE_LIMIT);
    endtask

    task automatic request_ignored_searching(input string name, input int pulse_after, input int width);
        int cycles;
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, 24.0, 0.0);
        en = 1'b1;
        vcc_ok = 1'b1;
        hold_reset(2);
        pulse_later(pulse_after, width);
        wait_done(cycles);
        check_code("final");
        check_still("after the search", DONE_LIMIT);
    endtask

    // the first cal_req rise that the search does not swallow starts a new one on the clock
    // after CAL_DONE
    task automatic request_right_after_done(input string name);
        int cycles;
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, target_at(5.5), 0.0);
        en = 1'b1;
        vcc_ok = 1'b1;
        hold_reset(2);
        pulse_later(LAST_IGNORED + 1, 2);
        wait_done(cycles);
        target_ma = target_at(28.5);
        @(posedge clk);
        #1;
        if (code !== 5'd16 || done !== 1'b0)
            fail("request on the clock after CAL_DONE not taken");
        cycles = 1;
        while (done !== 1'b1 && cycles < DONE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (cycles != REQUEST_CYCLES - REQUEST_START + 1)
            fail($sformatf("request's CAL_DONE %0d cycles after the last, designed for %0d", cycles,
                           REQUEST_CYCLES - REQUEST_START + 1));
        check_code("after the request");
        check_hold();
    endtask

    // cal_req held high through the release is a level, not an edge: ignored. Its fall does
    // nothing either, and the next rise starts a search.
    task automatic request_held(input string name);
        int cycles;
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, 24.0, 0.0);
        en = 1'b1;
        vcc_ok = 1'b1;
        cal_req = 1'b1;
        hold_reset(2);
        wait_done(cycles);
        check_still("cal_req held high", 10);
        #19 cal_req = 1'b0;
        check_still("cal_req fall", DONE_LIMIT);
        request_search(4, cycles);
        check_code("after the request");
    endtask

    // A reset search on the second target gives the reference. Then a reset search on the
    // first target and a request on the second must end on the reference code.
    task automatic calibrate_request(input string name, input real first, input real second,
                                     input int width);
        int cycles;
        logic [4:0] reference;
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, second, 0.0);
        en = 1'b1;
        vcc_ok = 1'b1;
        hold_reset(2);
        wait_done(cycles);
        reference = code;

        set_loop(TYPICAL_UNIT_MA, first, 0.0);
        hold_reset(2);
        wait_done(cycles);
        check_code("reset search");
        target_ma = second;
        request_search(width, cycles);
        if (code !== reference)
            fail($sformatf("request ended on code %0d, the reset search on %0d", code, reference));
        check_code("after the request");
        check_hold();
    endtask

    // Power-down after CAL_DONE with the clock running: a cal_req pulse while en is low, and a
    // rise while en is low that is still high when en comes back, are both ignored. A request
    // afterwards still works.
    task automatic request_in_power_down(input string name, input bit clear_before_enable);
        int cycles;
        logic [4:0] held_code;
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, target_at(9.3), 0.0);
        en = 1'b1;
        vcc_ok = 1'b1;
        hold_reset(2);
        wait_done(cycles);
        held_code = code;
        @(posedge clk);
        #20 en = 1'b0;
        vcc_ok = 1'b0;
        target_ma = target_at(22.6);
        check_still("en low", 5);
        #19 cal_req = 1'b1;
        check_still("cal_req with en low", 5);
        if (clear_before_enable)
            #19 cal_req = 1'b0;
        check_still("cal_req with en low", 5);
        #19 en = 1'b1;
        vcc_ok = 1'b1;
        check_still("en back", DONE_LIMIT);
        cal_req = 1'b0;
        if (code !== held_code || done !== 1'b1)
            fail("code or CAL_DONE lost in power-down");
        request_search(2, cycles);
        check_code("request after power-down");
        check_hold();
    endtask

    // Power-down after CAL_DONE with the clock stopped: en and vcc_ok fall, the comparator's
    // target moves, and both come back before or after the clock restarts. Code and CAL_DONE
    // hold throughout and no search starts.
    task automatic power_down_clock_stopped(input string name, input int stopped_us, input bit enable_first);
        int cycles;
        logic [4:0] held_code;
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, target_at(17.4), 0.0);
        en = 1'b1;
        vcc_ok = 1'b1;
        hold_reset(2);
        wait_done(cycles);
        held_code = code;
        @(posedge clk);
        #20 clock_on = 1'b0;
        #200 en = 1'b0;
        vcc_ok = 1'b0;
        target_ma = target_at(3.1);
        repeat (stopped_us) begin
            #1000;
            if (code !== held_code || done !== 1'b1)
                fail("code or CAL_DONE moved with the clock stopped");
        end
        if (enable_first) begin
            en = 1'b1;
            #300 vcc_ok = 1'b1;
            #500 clock_on = 1'b1;
        end else begin
            clock_on = 1'b1;
            repeat (4) @(posedge clk);
            #20 en = 1'b1;
            repeat (2) @(posedge clk);
            #20 vcc_ok = 1'b1;
        end
        check_still("clock back", DONE_LIMIT);
        if (code !== held_code || done !== 1'b1)
            fail("code or CAL_DONE lost in power-down");
        request_search(3, cycles);
        check_code("request after power-down");
    endtask

    // En falls in the middle of a search and the clock stops before the next edge, with vcc_ok
    // falling too. Both come back before the clock: the first clock restarts the search from
    // code 16, and it ends exactly DESIGNED_CYCLES after the clock is back.
    task automatic search_clock_stopped(input string name, input int fall_after);
        int cycles;
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, target_at(27.3), 0.0);
        en = 1'b1;
        vcc_ok = 1'b1;
        hold_reset(2);
        repeat (fall_after) @(posedge clk);
        #20 en = 1'b0;
        clock_on = 1'b0;
        #200 vcc_ok = 1'b0;
        target_ma = target_at(8.4);
        #5000 en = 1'b1;
        #300 vcc_ok = 1'b1;
        #500 clock_on = 1'b1;
        @(posedge clk);
        #1;
        if (code !== 5'd16 || done !== 1'b0)
            fail("search not back at code 16 on the first clock");
        cycles = 1;
        while (done !== 1'b1 && cycles < DONE_LIMIT) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (cycles != DESIGNED_CYCLES)
            fail($sformatf("CAL_DONE %0d cycles after the clock came back, designed for %0d", cycles,
                           DESIGNED_CYCLES));
        check_code("final after the clock stop");
        check_hold();
    endtask

    // vcc_ok low for long after CAL_DONE, with en high, and a request while it is low: the
    // request's search waits for vcc_ok and ends exactly DESIGNED_CYCLES after it rises
    task automatic request_waits_for_supply(input string name);
        int cycles;
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, target_at(12.5), 0.0);
        en = 1'b1;
        vcc_ok = 1'b1;
        hold_reset(2);
        wait_done(cycles);
        @(posedge clk);
        #20 vcc_ok = 1'b0;
        target_ma = target_at(26.2);
        check_still("vcc_ok low after CAL_DONE", 100);
        #19 cal_req = 1'b1;
        repeat (REQUEST_START) @(posedge clk);
        #1;
        if (code !== 5'd16 || done !== 1'b0)
            fail("request with vcc_ok low did not start");
        cal_req = 1'b0;
        check_still("waiting for vcc_ok", 20);
        #19 vcc_ok = 1'b1;
        wait_done(cycles);
        check_code("request after vcc_ok");
        check_hold();
    endtask

    // a request's search restarts on a fall of en like any search
    task automatic request_interrupted(input string name, input int fall_after);
        int cycles;
        label = name;
        cases++;
        set_loop(TYPICAL_UNIT_MA, target_at(6.6), 0.0);
        en = 1'b1;
        vcc_ok = 1'b1;
        hold_reset(2);
        wait_done(cycles);
        @(posedge clk);
        #20 cal_req = 1'b1;
        repeat (fall_after) @(posedge clk);
        #20 en = 1'b0;
        cal_req = 1'b0;
        target_ma = target_at(19.9);
        repeat (4) @(posedge clk);
        #1;
        if (code !== 5'd16 || done !== 1'b0)
            fail("request's search not back at code 16 with CAL_DONE low");
        #19 en = 1'b1;
        wait_done(cycles);
        check_code("final after the restart");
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
    int fall_points[9] = '{1, 3, 12, 25, LAST_RESTART, LAST_RESTART + 1, LAST_RESTART_EN,
                           LAST_RESTART_EN + 1, 50};
    int request_points[6] = '{1, 3, 17, 30, 44, LAST_IGNORED};
    real request_positions[7] = '{-1.3, 0.2, 4.45, 15.55, 16.3, 27.7, 32.6};

    initial begin
        rst_n = 1'b1;
        vcc_ok = 1'b0;
        en = 1'b1;
        cal_req = 1'b0;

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

        // vcc_ok and en holding the search
        calibrate_late("vcc_ok late, position 3.3", target_at(3.3), 40, 0);
        calibrate_late("vcc_ok late, position 27.7", target_at(27.7), 200, 0);
        calibrate_late("en late, position 11.4", target_at(11.4), 0, 40);
        calibrate_late("en after vcc_ok, position 20.6", target_at(20.6), 10, 35);
        calibrate_late("vcc_ok after en, position 0.8", target_at(0.8), 35, 10);

        // en or vcc_ok falling in the middle of a search, and just after it
        foreach (fall_points[i]) begin
            calibrate_interrupted($sformatf("en low after %0d cycles", fall_points[i]), 1'b1, 1'b0,
                                  fall_points[i], 5, target_at(29.2), target_at(4.6));
            calibrate_interrupted($sformatf("vcc_ok low after %0d cycles", fall_points[i]), 1'b0, 1'b1,
                                  fall_points[i], 5, target_at(2.3), target_at(25.5));
        end
        calibrate_interrupted("en low for one cycle", 1'b1, 1'b0, 20, 1, target_at(29.2), target_at(4.6));
        calibrate_interrupted("vcc_ok low for one cycle", 1'b0, 1'b1, 30, 1, target_at(2.3), target_at(25.5));
        calibrate_interrupted("both low for long", 1'b1, 1'b1, 15, 300, target_at(14.7), target_at(30.3));

        // reset in the middle of a search and after it
        foreach (reset_points[i])
            calibrate_reset_midway($sformatf("reset after %0d cycles", reset_points[i]),
                                   target_at(29.2), target_at(4.6), reset_points[i]);
        calibrate_reset_midway("reset after CAL_DONE", target_at(2.2), target_at(21.8), 60);

        // cal_req before and during a search
        request_ignored_early("cal_req while waiting for vcc_ok", 5, 2);
        foreach (request_points[i])
            request_ignored_searching($sformatf("cal_req rising after cycle %0d", request_points[i]),
                                      request_points[i], 3);
        request_ignored_searching("cal_req rising during the search, high past CAL_DONE", 40, 20);
        request_right_after_done("cal_req rising after cycle 46");
        request_held("cal_req high through the release");

        // cal_req after CAL_DONE, on the reset search's code
        foreach (request_positions[i]) begin
            calibrate_request($sformatf("request, position %0.2f", request_positions[i]),
                              target_at(request_positions[i]), target_at(request_positions[i]), 2);
            calibrate_request($sformatf("request, position %0.2f after %0.2f", request_positions[i],
                                        31.0 - request_positions[i]),
                              target_at(31.0 - request_positions[i]), target_at(request_positions[i]), 1);
        end
        calibrate_request("request held high", target_at(8.2), target_at(23.3), 200);

        // power-down and requests around it
        request_in_power_down("cal_req pulse with en low", 1'b1);
        request_in_power_down("cal_req rising with en low, high when en returns", 1'b0);
        power_down_clock_stopped("clock stopped 20 us, en back first", 20, 1'b1);
        power_down_clock_stopped("clock stopped 3 us, clock back first", 3, 1'b0);
        search_clock_stopped("en low and clock stopped after 20 cycles", 20);
        search_clock_stopped("en low and clock stopped after 46 cycles", 46);
        request_waits_for_supply("request with vcc_ok low");
        request_interrupted("request, en low after 6 cycles", 6);
        request_interrupted("request, en low after 40 cycles", 40);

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
