`timescale 1ns / 1ps

module model_dc_tb;
    localparam real PERIOD_NS = 1.0e9 / 256.0e3;

    logic clk = 1'b0;
    logic cal;
    logic [5:0] trim;
    real vin;
    logic bs;
    int count, settle, code, ones;

    okemod_model #(.NOISE(0), .OFFSET_MV(1.5)) dut (.clk(clk), .cal(cal), .trim(trim), .vin(vin), .bs(bs));

    always #(PERIOD_NS / 2.0) clk = ~clk;

    initial begin
        if (!$value$plusargs("vin=%f", vin) || !$value$plusargs("cal=%d", cal)
            || !$value$plusargs("trim=%d", code) || !$value$plusargs("count=%d", count)
            || !$value$plusargs("settle=%d", settle))
            $fatal(1, "model_dc_tb: needs +vin +cal +trim +count +settle");
        trim = code;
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
