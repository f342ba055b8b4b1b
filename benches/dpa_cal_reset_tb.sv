// Reset test for dpa_cal: no unknown or floating output once reset is asserted
`timescale 1ns / 1ps

module dpa_cal_reset_tb;

    localparam real PERIOD = 100.0;

    // every input starts unknown, as at power-up
    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic       vcc_ok;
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

    task automatic check_reset_value();
        if (code !== 5'd16 || done !== 1'b0)
            fail("outputs not at their reset value");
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
        @(posedge clk);
        #30 rst_n = 1'b1;
        cycles_known(20);
        phase = "reset mid-search, inputs unknown";
        #10 rst_n = 1'b0;
        cmp = 1'bx;
        vcc_ok = 1'bz;
        #1 check_reset_value();
        cycles_known(4);
        check_reset_value();

        // full calibration after the second release, and reset after CAL_DONE
        phase = "second search";
        cmp = 1'b0;
        vcc_ok = 1'b1;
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

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "watchdog: reset test did not finish");
    end

endmodule
