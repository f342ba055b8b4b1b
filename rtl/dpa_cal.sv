`timescale 1ns / 1ps

// Calibration of the bias current: successive approximation on the DAC code from code 16.
// Each bit is tried for 9 clocks, because the comparator latches on the 8th rising edge and
// cmp only changes after it, so we sample it on the 9th. The search starts once en and vcc_ok
// (both synchronised) are high, and a fall of either during it sends it back to code 16 to
// wait for both.
//
// After done the code and done are held with the clock stopped and whatever en and vcc_ok do,
// because in power-down the vcc_ok detector is off and reads low, and the code belongs to the
// die rather than to the supply. A rising edge of cal_req with en high after done starts the
// search again from code 16. A request during a search, or with en low, is ignored, since the
// search under way already gives a fresh code.

module dpa_cal #(
    parameter int SETTLE = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       vcc_ok,
    input  logic       en,
    input  logic       cal_req,
    output logic [4:0] code,
    output logic       done
);

    typedef enum logic [1:0] {WAIT, SEARCH, FINISHED} state_t;

    state_t     state;
    logic [1:0] vcc_ok_sync;
    logic [1:0] en_sync;
    logic [2:0] cal_req_sync;
    logic [4:0] trial;
    logic [3:0] count;

    logic en_clear_n;
    logic ready;
    logic request;

    // vcc_ok comes from the analog bias, cal_req from the chip
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vcc_ok_sync  <= 2'b00;
            cal_req_sync <= 3'b000;
        end else begin
            vcc_ok_sync  <= {vcc_ok_sync[0], vcc_ok};
            cal_req_sync <= {cal_req_sync[1:0], cal_req};
        end
    end

    // A fall of en clears its synchroniser at once, as a reset would, so that a search sees
    // it on the next clock even if the clock stops straight after en falls. The rise still
    // takes two clocks.
    assign en_clear_n = rst_n & en;

    always_ff @(posedge clk or negedge en_clear_n) begin
        if (!en_clear_n)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], 1'b1};
    end

    assign ready   = vcc_ok_sync[1] & en_sync[1];
    assign request = cal_req_sync[1] & ~cal_req_sync[2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT;
            code  <= 5'b10000;
            trial <= 5'b10000;
            count <= '0;
            done  <= 1'b0;
        end else if (state == SEARCH && !ready) begin
            state <= WAIT;
            code  <= 5'b10000;
            trial <= 5'b10000;
        end else begin
            case (state)
                WAIT: begin
                    count <= '0;
                    if (ready)
                        state <= SEARCH;
                end

                SEARCH: begin
                    if (count == 4'(SETTLE)) begin
                        count <= '0;
                        trial <= trial >> 1;
                        code  <= (cmp ? code & ~trial : code) | (trial >> 1);
                        if (trial[0]) begin
                            state <= FINISHED;
                            done  <= 1'b1;
                        end
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                // Go straight to the search, so that a request takes as many cycles as the
                // search after reset. If vcc_ok is still low the next cycle sends it to WAIT.
                default: begin
                    if (request && en_sync[1]) begin
                        state <= SEARCH;
                        code  <= 5'b10000;
                        trial <= 5'b10000;
                        count <= '0;
                        done  <= 1'b0;
                    end
                end
            endcase
        end
    end

endmodule
