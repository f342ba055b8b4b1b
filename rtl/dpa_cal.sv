`timescale 1ns / 1ps

// Start-up calibration of the bias current: successive approximation on the DAC code.
// After reset the code is 16 and the search waits until vcc_ok (synchronised) is high.
// Each bit is tried for 9 clocks: 8 let the bias settle and the comparator latches its decision
// on the 8th rising edge, which we sample on the 9th, because cmp only changes after the edge
// that made it. cmp = 1 (current too high) clears the trial bit; done rises with the final code,
// which is then held until the next reset.

module dpa_cal #(
    parameter int SETTLE = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       vcc_ok,
    output logic [4:0] code,
    output logic       done
);

    typedef enum logic [1:0] {WAIT, SEARCH, FINISHED} state_t;

    state_t     state;
    logic [1:0] vcc_ok_sync;
    logic [4:0] trial;
    logic [3:0] count;

    // vcc_ok comes from the analog bias
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            vcc_ok_sync <= 2'b00;
        else
            vcc_ok_sync <= {vcc_ok_sync[0], vcc_ok};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= WAIT;
            code  <= 5'b10000;
            trial <= 5'b10000;
            count <= '0;
            done  <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    count <= '0;
                    if (vcc_ok_sync[1])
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

                default: ;
            endcase
        end
    end

endmodule
