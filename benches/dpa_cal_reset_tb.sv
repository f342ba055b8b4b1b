// Reset test for dpa_cal: every flop at its reset value and no unknown output once reset is asserted
`timescale 1ns / 1ps

module dpa_cal_reset_tb;

    localparam real PERIOD = 100.0;

    // every input starts unknown, as at power-up
    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic       vcc_ok;
    logic       en;
    logic       cal_req;
    logic [4:0] code;
    logic       done;

    dpa_cal dut (.*);

    int failures = 0;
    bit armed = 1'b0;
    bit clock_on = 1'b0;
    string phase = "start";

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s (code %b, done %b, t = %0.1f ns)", phase, message, code, done, $realtime);
    endtask

    // Icarus gives $isunknown of a concatenation as 1 whatever its bits, so the reduction
    // XOR stands in for it.
    function automatic bit unknown_outputs();
        return ^{code, done} === 1'bx;
    endfunction

    // Every output event once reset has been asserted is checked 10 ps later, besides the
    // sampled checks below, so a glitch to x between clock edges counts too. The wait lets
    // code and done, which update in the same time step, both land first.
    always @(code or done)
        if (armed) begin
            #0.01;
            if (unknown_outputs())
                fail("output unknown or floating");
        end

    // every flop, the synchronisers and the cal_req edge detector included
    task automatic check_reset_value();
        if (code !== 5'd16 || done !== 1'b0)
            fail("outputs not at their reset value");
        if (dut.state !== dut.WAIT || dut.trial !== 5'd16 || dut.count !== 4'd0)
            fail($sformatf("search flops not at their reset value (state %b, trial %b, count %b)",
                           dut.state, dut.trial, dut.count));
        if (dut.vcc_ok_sync !== 2'b00 || dut.en_sync !== 2'b00 || dut.cal_req_sync !== 3'b000)
            fail($sformatf("synchronisers not at their reset value (vcc_ok %b, en %b, cal_req %b)",
                           dut.vcc_ok_sync, dut.en_sync, dut.cal_req_sync));
    endtask

    // en and cal_req through every value while reset is held, checked on every clock
    task automatic toggle_in_reset(input int cycles);
        logic values[4] = '{1'b0, 1'b1, 1'bx, 1'bz};
        for (int step = 0; step < cycles; step++) begin
            @(posedge clk);
            #20 en = values[step % 4];
            cal_req = values[(step / 4) % 4];
            @(negedge clk);
            check_reset_value();
        end
    endtask

    always begin
        wait (clock_on);
        clk = 1'b0;
        #(PERIOD / 2);
        clk = 1'b1;
        #(PERIOD / 2);
    end

    // search with a comparator that alternates, so every bit moves both ways
    always @(posedge clk)
        if (armed && rst_n === 1'b1)
            cmp <= #5 ~code[0] ^ code[4];

    task automatic cycles_known(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            if (unknown_outputs())
                fail("unknown at the falling edge");
        end
    endtask

    initial begin
        // reset from an unknown start, clock and inputs unknown
        #10 phase = "unknown start, clock stopped";
        rst_n = 1'b0;
        armed = 1'b1;
        #1 check_reset_value();

        // clock running with inputs still unknown while reset is held
        #89 phase = "reset held, inputs unknown";
        clock_on = 1'b1;
        cycles_known(5);
        check_reset_value();

        phase = "reset held, en and cal_req moving";
        toggle_in_reset(16);

        // a glitch of unknown on rst_n, then reset asserted again
        phase = "rst_n through x";
        armed = 1'b0;
        #10 rst_n = 1'bx;
        #10 rst_n = 1'b0;
        armed = 1'b1;
        #1 check_reset_value();

        // release and search, then reset in the middle with the inputs going unknown
        phase = "search";
        cmp = 1'b0;
        vcc_ok = 1'b1;
        en = 1'b1;
        cal_req = 1'b0;
        @(posedge clk);
        #30 rst_n = 1'b1;
        cycles_known(20);
        phase = "reset mid-search, inputs unknown";
        #10 rst_n = 1'b0;
        cmp = 1'bx;
        vcc_ok = 1'bz;
        en = 1'bx;
        cal_req = 1'bz;
        #1 check_reset_value();
        cycles_known(4);
        check_reset_value();
        toggle_in_reset(16);

        // full calibration after the second release, and reset after CAL_DONE
        phase = "second search";
        cmp = 1'b0;
        vcc_ok = 1'b1;
        en = 1'b1;
        cal_req = 1'b0;
        @(posedge clk);
        #30 rst_n = 1'b1;
        cycles_known(60);
        if (done !== 1'b1)
            fail("CAL_DONE not high after the second search");
        phase = "reset after CAL_DONE";
        #10 rst_n = 1'b0;
        #1 check_reset_value();
        cycles_known(3);
        check_reset_value();
        toggle_in_reset(16);

        // a search on request, and reset in the middle of it with en and cal_req unknown
        phase = "third search";
        en = 1'b1;
        cal_req = 1'b0;
        @(posedge clk);
        #30 rst_n = 1'b1;
        cycles_known(60);
        phase = "request";
        #10 cal_req = 1'b1;
        cycles_known(4);
        if (done !== 1'b0)
            fail("no search after cal_req");
        cal_req = 1'b0;
        cycles_known(20);
        phase = "reset mid-request, en and cal_req unknown";
        #10 rst_n = 1'b0;
        en = 1'bx;
        cal_req = 1'bx;
        #1 check_reset_value();
        toggle_in_reset(16);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "watchdog: reset test did not finish");
    end

endmodule
