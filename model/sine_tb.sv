`timescale 1ns / 1ps

`ifndef OKEMOD_PARAMS
`define OKEMOD_PARAMS
`endif

module sine_tb;
    localparam real PERIOD_NS = 1.0e9 / 256.0e3;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic cal = 1'b0;
    logic [5:0] trim = 6'd32;
    real vin = 0.0;
    logic bs;

    okemod_model `OKEMOD_PARAMS dut (.clk(clk), .cal(cal), .trim(trim), .vin(vin), .bs(bs));

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // vin changes in p1 of each cycle, the bit of a cycle is read at the next rising clk
    initial begin
        real amplitude;
        int bin, count, settle, channel;
        string path;
        if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("bin=%d", bin)
            || !$value$plusargs("count=%d", count) || !$value$plusargs("settle=%d", settle)
            || !$value$plusargs("out=%s", path))
            $fatal(1, "sine_tb: needs +amplitude +bin +count +settle +out");
        channel = $fopen(path, "w");
        if (channel == 0)
            $fatal(1, "sine_tb: cannot write %s", path);
        for (int n = -settle; n < count; n++) begin
            #(PERIOD_NS / 4.0);
            vin = amplitude * $sin(2.0 * PI * bin * n / count);
            @(posedge clk);
            if (n >= 0)
                $fwrite(channel, "%0d", bs);
            if (n >= 0 && n % 64 == 63)
                $fwrite(channel, "\n");
        end
        $fclose(channel);
        $finish;
    end
endmodule
