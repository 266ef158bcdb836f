// ----------------------------------------------------------------------------
// sar_fsm.sv  two-pass successive-approximation bias trim search
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       ovr,
    input  logic [5:0] ovr_word,
    output logic [4:0] code,
    output logic       swap,
    output logic       done,
    output logic       rail
);

    localparam logic [4:0] RESET_CODE = 5'd12;
    localparam logic [4:0] TOP_BIT    = 5'b10000;

    typedef enum logic [1:0] {SETTLE, TRIAL, AVERAGE, FINISHED} state_t;

    state_t     state;
    logic       ovr_meta;
    logic       ovr_sync;
    logic [5:0] ovr_word_q;
    logic       pass_b;
    logic       second_cycle;
    logic [4:0] trial_bit;
    logic [4:0] code_a;
    logic       railed;

    logic       gain_high;
    logic [4:0] decided;
    logic [5:0] sum;
    logic       at_end;

    // Decision
    // The inputs of the comparator are swapped in pass B, so cmp reads inverted.
    assign gain_high = cmp ^ pass_b;
    assign decided   = gain_high ? (code & ~trial_bit) : code;
    assign sum       = {1'b0, code_a} + {1'b0, code} + 6'd1;

    // End of range
    // A stuck CMP ends the passes at opposite ends and their mean mid-range,
    // so each pass is flagged on its own; code holds pass B's result here.
    assign at_end    = code_a == 5'd0 || code_a == 5'd31 || code == 5'd0 || code == 5'd31;

    // Override synchroniser and word register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ovr_meta   <= 1'b0;
            ovr_sync   <= 1'b0;
            ovr_word_q <= 6'd0;
        end else begin
            ovr_meta   <= ovr;
            ovr_sync   <= ovr_meta;
            ovr_word_q <= ovr_word;
        end
    end

    // Search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            pass_b       <= 1'b0;
            second_cycle <= 1'b0;
            trial_bit    <= TOP_BIT;
            code_a       <= 5'd0;
            code         <= RESET_CODE;
            swap         <= 1'b0;
            done         <= 1'b0;
            railed       <= 1'b0;
            rail         <= 1'b0;
        end else if (ovr_sync) begin
            // Search held at its start, outputs from the override word.
            // An override asserted through reset reaches the outputs on the
            // third edge after release, so the first trial code shows for
            // one cycle before it.
            state        <= SETTLE;
            pass_b       <= 1'b0;
            second_cycle <= 1'b0;
            trial_bit    <= TOP_BIT;
            code_a       <= 5'd0;
            code         <= ovr_word_q[4:0];
            swap         <= ovr_word_q[5];
            done         <= 1'b0;
            railed       <= 1'b0;
            rail         <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    swap         <= pass_b;
                    second_cycle <= !second_cycle;
                    if (second_cycle) begin
                        code  <= TOP_BIT;
                        state <= TRIAL;
                    end
                end

                TRIAL: begin
                    second_cycle <= !second_cycle;
                    if (second_cycle) begin
                        if (!trial_bit[0]) begin
                            code      <= decided | (trial_bit >> 1);
                            trial_bit <= trial_bit >> 1;
                        end else begin
                            code      <= decided;
                            trial_bit <= TOP_BIT;
                            if (pass_b) begin
                                state <= AVERAGE;
                            end else begin
                                code_a <= decided;
                                pass_b <= 1'b1;
                                swap   <= 1'b1;
                                state  <= SETTLE;
                            end
                        end
                    end
                end

                AVERAGE: begin
                    code   <= sum[5:1];
                    swap   <= 1'b0;
                    railed <= at_end;
                    state  <= FINISHED;
                end

                FINISHED: begin
                    done <= 1'b1;
                    rail <= railed;
                end

                default: begin
                    state <= SETTLE;
                end
            endcase
        end
    end

endmodule
