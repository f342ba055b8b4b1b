// Self-checking testbench for dpa_cal against an ideal comparator
`timescale 1ns / 1ps

module dpa_cal_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic       vcc_ok = 1'b0;
    logic [4:0] code;
    logic       done;

    int target;
    int failures = 0;

    dpa_cal dut (.*);

    always #50 clk = ~clk;

    // ideal latch: decides on the code at the rising edge, output 2 ns later
    always @(posedge clk) cmp <= #2 (int'(code) > target);

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL target %0d: %s (code %0d, done %b)", target, message, code, done);
        end
    endtask

    task automatic calibrate(input int wait_cycles);
        int cycles;
        rst_n  = 1'b0;
        vcc_ok = 1'b0;
        #230;
        check(code === 5'd16 && done === 1'b0, "reset state");
        rst_n = 1'b1;

        // search must hold while vcc_ok is low
        repeat (wait_cycles) @(posedge clk);
        #1;
        check(code === 5'd16 && done === 1'b0, "held while vcc_ok is low");
        vcc_ok = 1'b1;

        cycles = 0;
        while (done !== 1'b1 && cycles < 64) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(done === 1'b1, "done within 64 cycles");
        check(cycles <= 50, "done by cycle 50");
        check(code === 5'(target), "final code");

        // code is held after done
        repeat (20) @(posedge clk);
        #1;
        check(code === 5'(target) && done === 1'b1, "code held after done");
    endtask

    initial begin
        for (target = 0; target < 32; target++)
            calibrate(0);
        target = 11;
        calibrate(30);

        if (failures == 0)
            $display("PASS");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
