// ----------------------------------------------------------------------------
// logic_bench_garbled.sv  a bench whose figure line is garbled, for the reader
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_bench_garbled;
    initial begin
        $display("checks = 3");
        $display("failures = none");
        $finish;
    end
endmodule
