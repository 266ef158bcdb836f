// ----------------------------------------------------------------------------
// fsm_tb.sv  trim search around a model of the calibration loop, self-checking
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The loop: the DAC sets I = I0 (0.40 + 0.04 code), so the replica's gm R
// goes as sqrt(0.40 + 0.04 code). The divider sets the gm R that the
// comparator compares it with. SWAP reverses the divider, so the gain error
// changes sign at the comparator and the comparator's and replica's offset
// does not: read through the FSM's inversion in pass B, the offset counts
// with the opposite sign to pass A, and the mean of the passes cancels it.
//
// Every expected figure is worked out here from that model: a binary search
// over a monotonic reading ends on the number of codes 1..31 that read low,
// and the result is the mean of the passes rounded half up. RAIL is expected
// high with DONE when either pass ends at 0 or 31. A comparator stuck at one
// level replaces the model in some cases.
//
// Prints one line per failed check, then `checks = M` and `failures = N`.

module fsm_tb;

    localparam real PERIOD     = 100.0;  // 10 MHz
    localparam real SETTLE     = 30.0;   // replica and comparator settling after a code step, ns
    localparam int  RESET_CODE = 12;     // specification
    localparam int  DONE_EDGES = 26;     // done on the 26th edge after reset release
    localparam int  OVR_EDGES  = 3;      // OVR to the outputs: two synchroniser stages and the output register
    localparam int  WORD_EDGES = 2;      // OVR_WORD to the outputs: word register and output register
    localparam int  SYNC_EDGES = 2;      // OVR fall to the search's first edge: the two synchroniser stages
    localparam int  HOLD_EDGES = 6;      // edges watched after done

    logic       clk = 1'b0;
    logic       rst_n;
    logic       ovr;
    logic [5:0] ovr_word;
    logic       cmp;
    logic [4:0] code;
    logic       swap;
    logic       done;
    logic       rail;

    real target = 1.0;   // gm R that the divider asks for, in units of gm R at I = I0
    real offset = 0.0;   // comparator and replica offset referred to gm R, same units
    bit  stuck       = 1'b0;  // CMP held at stuck_level in place of the model
    bit  stuck_level = 1'b0;

    int checks   = 0;
    int failures = 0;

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

    always #(PERIOD / 2) clk = !clk;

    // ---- loop model ----------------------------------------------------------

    function automatic real gain(input real at_code);
        return $sqrt(0.40 + 0.04 * at_code);
    endfunction

    // CMP = 1: the comparator sees the replica above the divider's ratio.
    assign #(SETTLE) cmp = stuck ? stuck_level
                                 : ((swap ? -1.0 : 1.0) * (gain(real'(code)) - target) + offset) > 0.0;

    // ---- reference -----------------------------------------------------------

    // Pass A, divider straight: a code reads low where gm R + offset stays at
    // or below the target, or everywhere while CMP is stuck low.
    function automatic int pass_a_reference();
        int count = 0;
        for (int c = 1; c <= 31; c++)
            if (stuck ? !stuck_level : gain(real'(c)) + offset <= target) count++;
        return count;
    endfunction

    // Pass B, divider reversed: a code reads low where the reversed error,
    // target - gm R, plus the same offset is above zero, or everywhere while
    // CMP is stuck high (the FSM inverts it in pass B).
    function automatic int pass_b_reference();
        int count = 0;
        for (int c = 1; c <= 31; c++)
            if (stuck ? stuck_level : target - gain(real'(c)) + offset > 0.0) count++;
        return count;
    endfunction

    function automatic bit rail_reference(input int a, input int b);
        return a == 0 || a == 31 || b == 0 || b == 31;
    endfunction

    function automatic int rounded_mean(input int a, input int b);
        return $rtoi($floor((a + b) / 2.0 + 0.5));
    endfunction

    // ---- checks --------------------------------------------------------------

    task automatic check(input string name, input bit pass, input string detail);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %t: %s: %s (code %0d, swap %b, done %b, rail %b)", $realtime, name, detail, code, swap, done, rail);
        end
    endtask

    // RAIL is low wherever DONE is expected low: in reset, under OVR and in a search.
    function automatic bit outputs_are(input int want_code, input bit want_swap, input bit want_done);
        return code === want_code[4:0] && swap === want_swap && done === want_done && (want_done || rail === 1'b0);
    endfunction

    task automatic step(input int count = 1);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // The model's target as the (real) code at which gm R meets it; the offset
    // in units of gm R at I = I0.
    task automatic set_loop(input real at_code, input real error);
        stuck  = 1'b0;
        target = gain(at_code);
        offset = error;
    endtask

    task automatic set_stuck(input bit level);
        stuck       = 1'b1;
        stuck_level = level;
    endtask

    // Reset asserted between edges: the outputs take the reset values at once
    // and hold them with the clock running.
    task automatic reset_pulse(input string name);
        @(negedge clk);
        #(PERIOD / 8) rst_n = 1'b0;
        #1;
        check({name, ": reset"}, outputs_are(RESET_CODE, 0, 0), "reset values at once, before an edge");
        step(2);
        check({name, ": reset with clock"}, outputs_are(RESET_CODE, 0, 0), "reset values held while the clock runs");
    endtask

    task automatic release_reset();
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    // One search, from the edge before its first edge (`lead` edges of the
    // synchroniser first, where the outputs do not matter but done stays low).
    // Pass A is the code shown as swap rises, pass B the last code shown with
    // swap high; done must rise on exactly the 26th edge of the search, and
    // rail with it, low on every edge before.
    task automatic run_search(input string name, input int lead = 0);
        int  ref_a, ref_b, ref_code;
        int  seen_a, seen_b, done_edge, final_code;
        bit  swapped, unswapped, done_fell, rail_early, ref_rail;
        ref_a      = pass_a_reference();
        ref_b      = pass_b_reference();
        ref_code   = rounded_mean(ref_a, ref_b);
        ref_rail   = rail_reference(ref_a, ref_b);
        rail_early = 1'b0;
        seen_a     = -1;
        seen_b     = -1;
        done_edge  = -1;
        swapped    = 1'b0;
        unswapped  = 1'b0;
        done_fell  = 1'b0;
        final_code = -1;
        for (int e = 1; e <= lead + DONE_EDGES; e++) begin
            step();
            if (done !== 1'b0 && done_edge < 0) done_edge = e;
            if (e < lead + DONE_EDGES && rail !== 1'b0) rail_early = 1'b1;
            if (e > lead) begin
                if (!swapped && swap === 1'b1) begin
                    swapped = 1'b1;
                    seen_a  = code;
                end
                if (swapped && !unswapped) begin
                    if (swap === 1'b1) seen_b = code;
                    else unswapped = 1'b1;
                end
            end
        end
        final_code = code;
        check({name, ": done"}, done_edge == lead + DONE_EDGES,
              $sformatf("done rose on edge %0d after the start, expected %0d", done_edge, lead + DONE_EDGES));
        check({name, ": pass A"}, seen_a == ref_a, $sformatf("pass A ended on %0d, expected %0d", seen_a, ref_a));
        check({name, ": pass B"}, seen_b == ref_b, $sformatf("pass B ended on %0d, expected %0d", seen_b, ref_b));
        check({name, ": result"}, code === ref_code[4:0] && swap === 1'b0,
              $sformatf("final code %0d swap %b, expected %0d (mean of %0d and %0d, half up) and swap 0",
                        code, swap, ref_code, ref_a, ref_b));
        check({name, ": rail low in the search"}, !rail_early, "rail low on every edge before done");
        check({name, ": rail"}, rail === ref_rail,
              $sformatf("rail %b with done, expected %b (passes %0d and %0d)", rail, ref_rail, ref_a, ref_b));
        // The loop drifts after done (a temperature step): the code must hold.
        target = gain(ref_code < 16 ? 31.0 : 0.0);
        for (int e = 1; e <= HOLD_EDGES; e++) begin
            step();
            if (done !== 1'b1 || code !== final_code[4:0] || swap !== 1'b0 || rail !== ref_rail) done_fell = 1'b1;
        end
        check({name, ": held"}, !done_fell, "code, swap 0, done and rail held after done while CMP moves");
    endtask

    task automatic expect_override(input string name, input logic [5:0] word, input int edges, input int settle);
        bit ok = 1'b1;
        step(settle);
        check({name, ": applied"}, outputs_are(word[4:0], word[5], 0),
              $sformatf("outputs follow word %b (code %0d swap %b) with done low, %0d edges on", word, word[4:0], word[5], settle));
        for (int e = 1; e <= edges; e++) begin
            step();
            if (!outputs_are(word[4:0], word[5], 0)) ok = 1'b0;
        end
        check({name, ": held"}, ok, $sformatf("outputs stay at word %b, search held, for %0d edges", word, edges));
    endtask

    // ---- sequence ------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 0);
        // Power-up: every input unknown, then reset asserted with no edge yet.
        rst_n    = 1'bx;
        ovr      = 1'bx;
        ovr_word = 6'bx;
        #(PERIOD / 8) rst_n = 1'b0;
        #1;
        check("power-up reset", outputs_are(RESET_CODE, 0, 0), "reset values before the first edge");
        ovr      = 1'b0;
        ovr_word = 6'd0;
        step(3);
        check("power-up reset with clock", outputs_are(RESET_CODE, 0, 0), "reset values held while the clock runs");

        // Searches from reset: both passes and their mean.
        set_loop(12.4, 0.0);
        release_reset();
        run_search("centre 12.4, no offset");

        reset_pulse("offset +");
        set_loop(12.4, 0.045);
        release_reset();
        run_search("centre 12.4, offset +0.045 (about +2 LSB)");

        reset_pulse("offset -");
        set_loop(12.4, -0.045);
        release_reset();
        run_search("centre 12.4, offset -0.045 (about -2 LSB)");

        reset_pulse("low code");
        set_loop(3.3, 0.01);
        release_reset();
        run_search("low 3.3, offset +0.01");

        reset_pulse("high code");
        set_loop(28.3, -0.01);
        release_reset();
        run_search("high 28.3, offset -0.01");

        // Rounding: passes one code apart or more with an odd sum, both ways.
        reset_pulse("round up, A below B");
        set_loop(11.7, 0.008);
        check("case: round up, A below B", (pass_a_reference() + pass_b_reference()) % 2 == 1 &&
              pass_a_reference() < pass_b_reference(), "the case gives an odd sum with A < B");
        release_reset();
        run_search("round 11.7, offset +0.008 (11 and 12)");

        reset_pulse("round up, wide");
        set_loop(17.2, 0.03);
        check("case: round up, wide", (pass_a_reference() + pass_b_reference()) % 2 == 1,
              "the case gives an odd sum");
        release_reset();
        run_search("round 17.2, offset +0.03 (15 and 18)");

        reset_pulse("round up, A above B");
        set_loop(12.6, -0.01);
        check("case: round up, A above B", (pass_a_reference() + pass_b_reference()) % 2 == 1 &&
              pass_a_reference() > pass_b_reference(), "the case gives an odd sum with A > B");
        release_reset();
        run_search("round 12.6, offset -0.01 (13 and 12)");

        reset_pulse("round at the top");
        set_loop(30.7, 0.01);
        check("case: round at the top", pass_a_reference() == 30 && pass_b_reference() == 31,
              "the case gives passes 30 and 31");
        release_reset();
        run_search("round 30.7, offset +0.01 (30 and 31)");

        // Clipping: targets outside the code range, and one pass clipped.
        reset_pulse("clip at 0");
        set_loop(-3.0, 0.0);
        check("case: clip at 0", target < gain(0.0), "the target lies below code 0");
        release_reset();
        run_search("clip, target below code 0");

        reset_pulse("clip at 31");
        set_loop(36.0, 0.0);
        check("case: clip at 31", target > gain(31.0) && pass_a_reference() == 31 && pass_b_reference() == 31,
              "the target lies above code 31, both passes end at 31");
        release_reset();
        run_search("clip, target above code 31");

        reset_pulse("clip pass A at 0");
        set_loop(0.8, 0.05);
        check("case: clip pass A at 0", pass_a_reference() == 0 && pass_b_reference() > 0,
              "pass A clips at 0, pass B does not");
        release_reset();
        run_search("clip 0.8, offset +0.05 (pass A at 0)");

        reset_pulse("clip pass A at 31");
        set_loop(30.4, -0.04);
        check("case: clip pass A at 31", pass_a_reference() == 31 && pass_b_reference() < 31,
              "pass A clips at 31, pass B does not");
        release_reset();
        run_search("clip 30.4, offset -0.04 (pass A at 31)");

        reset_pulse("clip pass B at 0");
        set_loop(0.8, -0.05);
        check("case: clip pass B at 0", pass_b_reference() == 0 && pass_a_reference() > 0,
              "pass B clips at 0, pass A does not");
        release_reset();
        run_search("clip 0.8, offset -0.05 (pass B at 0)");

        reset_pulse("clip pass B at 31");
        set_loop(30.4, 0.04);
        check("case: clip pass B at 31", pass_b_reference() == 31 && pass_a_reference() < 31,
              "pass B clips at 31, pass A does not");
        release_reset();
        run_search("clip 30.4, offset +0.04 (pass B at 31)");

        // OVR entered after done and left: outputs follow the word, done low,
        // a new word is followed, and the search restarts on the fall.
        reset_pulse("before OVR");
        set_loop(20.6, 0.02);
        release_reset();
        run_search("before OVR, 20.6 offset +0.02");
        @(negedge clk);
        ovr_word = 6'b1_01001;
        ovr      = 1'b1;
        expect_override("OVR after done", 6'b1_01001, 10, OVR_EDGES);
        @(negedge clk);
        ovr_word = 6'b0_10110;
        expect_override("OVR word changed", 6'b0_10110, 10, WORD_EDGES);
        @(negedge clk);
        ovr_word = 6'b1_11111;
        expect_override("OVR word changed again", 6'b1_11111, 4, WORD_EDGES);
        set_loop(7.7, -0.02);
        @(negedge clk);
        ovr = 1'b0;
        run_search("after OVR fall, 7.7 offset -0.02", SYNC_EDGES);

        // OVR held through reset: reset values in reset, then the word, the
        // search held while OVR stays, and a search after its fall.
        @(negedge clk);
        ovr_word = 6'b1_00101;
        ovr      = 1'b1;
        #(PERIOD / 8) rst_n = 1'b0;
        #1;
        check("OVR through reset: in reset", outputs_are(RESET_CODE, 0, 0), "reset values while OVR is high");
        step(3);
        check("OVR through reset: in reset with clock", outputs_are(RESET_CODE, 0, 0), "reset values held");
        release_reset();
        expect_override("OVR through reset", 6'b1_00101, 40, OVR_EDGES);
        @(negedge clk);
        ovr_word = 6'b0_00011;
        expect_override("OVR through reset, word changed", 6'b0_00011, 6, WORD_EDGES);
        set_loop(25.2, -0.012);
        @(negedge clk);
        ovr = 1'b0;
        run_search("after OVR through reset, 25.2 offset -0.012", SYNC_EDGES);

        // OVR pulsed mid-search, in pass A for some edges.
        reset_pulse("OVR in pass A");
        set_loop(5.5, -0.02);
        release_reset();
        step(9);
        @(negedge clk);
        ovr_word = 6'b0_10001;
        ovr      = 1'b1;
        expect_override("OVR in pass A", 6'b0_10001, 3, OVR_EDGES);
        @(negedge clk);
        ovr = 1'b0;
        run_search("after OVR in pass A, 5.5 offset -0.02", SYNC_EDGES);

        // OVR pulsed for one edge in pass B: the word shows for one cycle and
        // the search starts again.
        reset_pulse("OVR pulse in pass B");
        set_loop(17.2, 0.03);
        release_reset();
        step(17);
        check("OVR pulse in pass B: in pass B", swap === 1'b1 && done === 1'b0, "the search is in pass B");
        @(negedge clk);
        ovr_word = 6'b0_00111;
        ovr      = 1'b1;
        @(negedge clk);
        ovr = 1'b0;
        step(SYNC_EDGES);
        check("OVR pulse in pass B: word", outputs_are(7, 0, 0), "outputs at word 7 on the pulse's third edge");
        run_search("after OVR pulse in pass B, 17.2 offset +0.03");

        // Reset mid-search, in pass A and in pass B: reset code at once, and a
        // whole search after the release.
        reset_pulse("mid pass A");
        set_loop(9.3, 0.0);
        release_reset();
        step(7);
        reset_pulse("reset in pass A");
        release_reset();
        run_search("after reset in pass A, 9.3");

        set_loop(22.5, 0.015);
        reset_pulse("before reset in pass B");
        release_reset();
        step(19);
        check("reset in pass B: in pass B", swap === 1'b1, "the search is in pass B");
        reset_pulse("reset in pass B");
        set_loop(14.1, -0.03);
        release_reset();
        run_search("after reset in pass B, 14.1 offset -0.03");

        // Rail: a comparator stuck low, then stuck high, through whole searches;
        // the flag then cleared by reset, by OVR and in the search that follows.
        reset_pulse("before CMP stuck low");
        set_stuck(1'b0);
        check("case: CMP stuck low", pass_a_reference() == 31 && pass_b_reference() == 0 &&
              rounded_mean(pass_a_reference(), pass_b_reference()) == 16 &&
              rail_reference(pass_a_reference(), pass_b_reference()),
              "passes 31 and 0, a mid-range mean of 16, rail expected");
        release_reset();
        run_search("CMP held low");
        check("CMP held low: rail set", rail === 1'b1 && done === 1'b1 && code === 5'd16, "rail and done high at code 16");

        reset_pulse("rail cleared by reset");
        set_stuck(1'b1);
        check("case: CMP stuck high", pass_a_reference() == 0 && pass_b_reference() == 31 &&
              rail_reference(pass_a_reference(), pass_b_reference()), "passes 0 and 31, rail expected");
        release_reset();
        run_search("CMP held high");
        check("CMP held high: rail set", rail === 1'b1 && done === 1'b1 && code === 5'd16, "rail and done high at code 16");

        @(negedge clk);
        ovr_word = 6'b0_01110;
        ovr      = 1'b1;
        expect_override("rail cleared by OVR", 6'b0_01110, 6, OVR_EDGES);
        set_loop(14.6, 0.01);
        check("case: mid-range after the rail", !rail_reference(pass_a_reference(), pass_b_reference()),
              "neither pass at 0 or 31");
        @(negedge clk);
        ovr = 1'b0;
        run_search("restart after the rail, 14.6 offset +0.01", SYNC_EDGES);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A sequence that stops short must not end quietly.
    initial begin
        #(PERIOD * 5000);
        $display("Error: fsm_tb did not finish in 5000 cycles");
        $fatal(1);
    end

endmodule
