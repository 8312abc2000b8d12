`timescale 1ns / 1ps

`ifndef OKEMOD_PARAMS
`define OKEMOD_PARAMS
`endif

module dc_tb;
    localparam real PERIOD_NS = 1.0e9 / 256.0e3;

    logic clk = 1'b0;
    logic cal = 1'b0;
    logic [5:0] trim = 6'd32;
    logic bs;
    real vin;
    int count, settle, code, ones;

    okemod_model `OKEMOD_PARAMS dut (.clk(clk), .cal(cal), .trim(trim), .vin(vin), .bs(bs));

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // cal and trim default to conversion at mid-scale
    initial begin
        if (!$value$plusargs("vin=%f", vin) || !$value$plusargs("count=%d", count)
            || !$value$plusargs("settle=%d", settle))
            $fatal(1, "dc_tb: needs +vin +count +settle");
        if ($value$plusargs("trim=%d", code))
            trim = code;
        if ($value$plusargs("cal=%d", code))
            cal = code;
        ones = 0;
        repeat (settle) @(posedge clk);
        repeat (count) begin
            @(posedge clk);
            ones += bs;
        end
        $display("ones %0d of %0d", ones, count);
        $finish;
    end
endmodule
