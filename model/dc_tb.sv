`timescale 1ns / 1ps

`ifndef OKEMOD_PARAMS
`define OKEMOD_PARAMS
`endif

module dc_tb;
    localparam real PERIOD_NS = 1.0e9 / 256.0e3;

    logic clk = 1'b0;
    logic bs;
    real vin;
    int count, settle, ones;

    okemod_model `OKEMOD_PARAMS dut (.clk(clk), .cal(1'b0), .trim(6'd32), .vin(vin), .bs(bs));

    always #(PERIOD_NS / 2.0) clk = ~clk;

    initial begin
        if (!$value$plusargs("vin=%f", vin) || !$value$plusargs("count=%d", count)
            || !$value$plusargs("settle=%d", settle))
            $fatal(1, "dc_tb: needs +vin +count +settle");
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
