// ----------------------------------------------------------------------------
// fsm_ovr_tb.sv  trim search against a gain model, with overrides
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module fsm_ovr_tb;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       ovr = 1'b0;
    logic [5:0] ovr_word = 6'd0;
    logic       cmp;
    logic [4:0] code;
    logic       swap;
    logic       done;
    logic       rail;

    real target = 12.4;
    real offset = 0.0;
    int  failures = 0;
    int  unknown_outputs = 0;
    int  edges = 0;
    bit  released = 1'b0;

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

    // Gain model
    // cmp = 1 when the gain is above target; the swap inverts the sign of
    // everything but the comparator's own offset, as in the reference divider.
    assign cmp = ((swap ? -1.0 : 1.0) * (real'(code) - target) + offset) > 0.0;

    always #(PERIOD / 2) clk = !clk;

    always @(posedge clk) edges <= edges + 1;

    // No unknown output after release
    always @(negedge clk) begin
        if (released && (^{code, swap, done, rail} === 1'bx)) begin
            unknown_outputs++;
            $display("%0t: unknown output code=%b swap=%b done=%b rail=%b", $time, code, swap, done, rail);
        end
    end

    // Checks
    function automatic int search(input real threshold);
        int value = 0;
        for (int bit_index = 4; bit_index >= 0; bit_index--)
            if (real'(value | (1 << bit_index)) < threshold) value |= 1 << bit_index;
        return value;
    endfunction

    function automatic int expected_code(input real threshold, input real error);
        return (search(threshold - error) + search(threshold + error) + 1) >> 1;
    endfunction

    function automatic bit expected_rail(input real threshold, input real error);
        int a, b;
        a = search(threshold - error);
        b = search(threshold + error);
        return a == 0 || a == 31 || b == 0 || b == 31;
    endfunction

    task automatic check(input string name, input logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("%0t: FAIL %s (code=%0d swap=%b done=%b rail=%b)", $time, name, code, swap, done, rail);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // Search from the start of pass A: done on exactly the 26th edge, done low
    // before, pass A's code held across the swap, the mean at the end.
    task automatic run_search(input string name, input real threshold, input real error);
        int pass_a;
        target = threshold;
        offset = error;
        pass_a = search(threshold - error);
        for (int edge_count = 1; edge_count <= 26; edge_count++) begin
            cycles(1);
            if (edge_count < 26) check({name, ": done and rail low before the end"}, done == 1'b0 && rail == 1'b0);
            if (edge_count == 2) check({name, ": first trial"}, code == 5'd16 && swap == 1'b0);
            if (edge_count == 12) check({name, ": pass A held across the swap"}, code == pass_a && swap == 1'b1);
            if (edge_count == 24) check({name, ": pass B swapped"}, swap == 1'b1);
        end
        check({name, ": done on the 26th edge"}, done == 1'b1);
        check({name, ": final code"}, code == expected_code(threshold, error) && swap == 1'b0);
        check({name, ": rail"}, rail == expected_rail(threshold, error));
        cycles(5);
        check({name, ": done held"}, done == 1'b1 && code == expected_code(threshold, error) &&
              rail == expected_rail(threshold, error));
    endtask

    task automatic reset_between_edges();
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check("reset values", code == 5'd12 && swap == 1'b0 && done == 1'b0);
        cycles(2);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        released = 1'b1;
    endtask

    initial begin
        // Searches from reset
        #(PERIOD * 1.3);
        check("reset values before the first edge", code == 5'd12 && swap == 1'b0 && done == 1'b0);
        cycles(3);
        check("reset values with clock", code == 5'd12 && swap == 1'b0 && done == 1'b0);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        released = 1'b1;
        run_search("target 12.4", 12.4, 0.0);
        reset_between_edges();
        run_search("target 3.3", 3.3, 0.0);
        reset_between_edges();
        run_search("target 28.3", 28.3, 0.0);
        reset_between_edges();
        run_search("target 0.4", 0.4, 0.0);
        reset_between_edges();
        run_search("target 31.6", 31.6, 0.0);
        reset_between_edges();
        run_search("target 12.4 offset +2.7", 12.4, 2.7);
        reset_between_edges();
        run_search("target 12.4 offset -2.7", 12.4, -2.7);

        // Override held across reset, word changing, then released
        @(negedge clk);
        rst_n = 1'b0;
        ovr = 1'b1;
        ovr_word = 6'b1_00101;
        released = 1'b0;
        cycles(2);
        check("override in reset: reset values", code == 5'd12 && swap == 1'b0 && done == 1'b0);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        released = 1'b1;
        cycles(3);
        check("override across reset: word applied", code == 5'd5 && swap == 1'b1 && done == 1'b0);
        ovr_word = 6'b0_11110;
        cycles(2);
        check("override across reset: word followed", code == 5'd30 && swap == 1'b0 && done == 1'b0);
        cycles(40);
        check("override across reset: search held", code == 5'd30 && done == 1'b0);
        target = 20.6;
        offset = 1.1;
        @(negedge clk);
        ovr = 1'b0;
        cycles(2);
        check("override fall: synchroniser delay", code == 5'd30 && done == 1'b0);
        run_search("after override across reset", 20.6, 1.1);

        // Override pulsed mid-search
        reset_between_edges();
        target = 7.7;
        offset = 0.0;
        cycles(9);
        ovr_word = 6'b0_10001;
        ovr = 1'b1;
        cycles(3);
        check("override mid-search: word applied", code == 5'd17 && swap == 1'b0 && done == 1'b0);
        cycles(4);
        ovr = 1'b0;
        cycles(2);
        run_search("after override mid-search", 7.7, 0.0);

        // Override after done
        ovr_word = 6'b1_00000;
        ovr = 1'b1;
        cycles(3);
        check("override after done: done cleared", code == 5'd0 && swap == 1'b1 && done == 1'b0 && rail == 1'b0);
        ovr = 1'b0;
        cycles(2);
        run_search("after override after done", 25.2, -0.6);

        // Reset mid-search is asynchronous
        cycles(1);
        reset_between_edges();
        cycles(7);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check("asynchronous reset", code == 5'd12 && swap == 1'b0 && done == 1'b0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
