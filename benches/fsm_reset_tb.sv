// ----------------------------------------------------------------------------
// fsm_reset_tb.sv  unknown outputs of the trim search after reset release
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The inputs start unknown, as at power-up before the host and the comparator
// drive them. Reset is asserted with and without a running clock, and
// released with idle inputs, with CMP and OVR still unknown, with OVR high,
// on a clock edge and after a short pulse. While reset is released, every
// output bit (code, swap, done, rail) is sampled just after each rising edge
// and at each falling edge; a bit at X or Z counts once for each sample.
//
// Prints `samples = M` (samples taken, each of 8 bits) and `unknown_outputs = N`.

module fsm_reset_tb;

    localparam real PERIOD = 100.0;   // 10 MHz

    logic       clk = 1'b0;
    logic       run_clock = 1'b0;
    logic       rst_n;
    logic       cmp_drive;            // the comparator's output, X until it settles
    logic       cmp_settled = 1'b0;
    logic       ovr;
    logic [5:0] ovr_word;
    logic       cmp;
    logic [4:0] code;
    logic       swap;
    logic       done;
    logic       rail;

    bit released = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;

    sar_fsm dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp      (cmp),
        .ovr      (ovr),
        .ovr_word (ovr_word),
        .code     (code),
        .swap     (swap),
        .done     (done),
        .rail     (rail)
    );

    always #(PERIOD / 2) if (run_clock) clk = !clk;

    // Once settled, CMP reads a gain that crosses its target near code 13.
    assign cmp = cmp_settled ? (code > 5'd13) : cmp_drive;

    task automatic sample(input string at);
        logic [7:0] outputs;
        int         unknown;
        outputs = {code, swap, done, rail};
        unknown = 0;
        for (int i = 0; i < 8; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
        samples++;
        if (unknown > 0) begin
            unknown_outputs += unknown;
            $display("UNKNOWN at %t (%s): code %b, swap %b, done %b, rail %b", $realtime, at, code, swap, done, rail);
        end
    endtask

    always @(posedge clk) if (released) begin
        #1 if (released) sample("after the rising edge");
    end

    always @(negedge clk) if (released) sample("at the falling edge");

    task automatic assert_reset();
        released = 1'b0;
        rst_n = 1'b0;
    endtask

    task automatic release_reset_at(input real after_falling);
        @(negedge clk);
        #(after_falling) rst_n = 1'b1;
        released = 1'b1;
    endtask

    task automatic inputs_unknown();
        cmp_settled = 1'b0;
        cmp_drive   = 1'bx;
        ovr         = 1'bx;
        ovr_word    = 6'bx;
    endtask

    task automatic inputs_idle();
        cmp_settled = 1'b1;
        ovr         = 1'b0;
        ovr_word    = 6'd0;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Power-up: inputs and reset unknown, no clock; reset asserted, then
        // the clock starts and the inputs go idle before the release.
        rst_n = 1'bx;
        inputs_unknown();
        #(PERIOD) assert_reset();
        #(PERIOD) run_clock = 1'b1;
        repeat (3) @(posedge clk);
        inputs_idle();
        release_reset_at(PERIOD / 4);
        repeat (40) @(posedge clk);

        // Reset with the clock running and the inputs unknown; CMP and OVR
        // still unknown at the release, known within two edges; OVR_WORD
        // unknown throughout while OVR is low.
        @(negedge clk);
        assert_reset();
        inputs_unknown();
        repeat (3) @(posedge clk);
        release_reset_at(PERIOD / 4);
        @(posedge clk);
        #(PERIOD / 4) ovr = 1'b0;
        @(posedge clk);
        #(PERIOD / 4) cmp_settled = 1'b1;
        repeat (40) @(posedge clk);

        // Reset released with OVR high and a known word, then OVR falls.
        @(negedge clk);
        assert_reset();
        ovr      = 1'b1;
        ovr_word = 6'b1_01010;
        repeat (2) @(posedge clk);
        release_reset_at(PERIOD / 4);
        repeat (10) @(posedge clk);
        @(negedge clk) ovr = 1'b0;
        repeat (35) @(posedge clk);

        // Reset mid-search with CMP unknown during the reset.
        inputs_idle();
        @(negedge clk);
        assert_reset();
        inputs_idle();
        @(negedge clk);
        release_reset_at(PERIOD / 4);
        repeat (9) @(posedge clk);
        @(negedge clk);
        assert_reset();
        cmp_settled = 1'b0;
        cmp_drive   = 1'bx;
        repeat (2) @(posedge clk);
        cmp_settled = 1'b1;
        release_reset_at(PERIOD / 4);
        repeat (35) @(posedge clk);

        // Reset released on a rising edge, in the same time step.
        @(negedge clk);
        assert_reset();
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 2) rst_n = 1'b1;
        released = 1'b1;
        repeat (35) @(posedge clk);

        // A reset pulse shorter than a cycle, between edges.
        @(negedge clk);
        #(PERIOD / 8) assert_reset();
        #(PERIOD / 8) rst_n = 1'b1;
        released = 1'b1;
        repeat (35) @(posedge clk);

        #1;
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(PERIOD * 2000);
        $display("Error: fsm_reset_tb did not finish in 2000 cycles");
        $fatal(1);
    end

endmodule
