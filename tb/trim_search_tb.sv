`timescale 1ns / 1ps

`ifndef OKEMOD_PARAMS
`define OKEMOD_PARAMS
`endif

module trim_search_tb;
    localparam real PERIOD_NS = 1.0e9 / 256.0e3;
    localparam int CYCLE_LIMIT = 130000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic bs;
    logic cal;
    logic [5:0] trim;
    logic done;

    okemod_model `OKEMOD_PARAMS modulator (.clk(clk), .cal(cal), .trim(trim), .vin(0.0), .bs(bs));

    trim_search search (
        .clk(clk), .rst_n(rst_n), .start(start), .bs(bs),
        .cal(cal), .trim(trim), .done(done)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    initial begin
        int cycles;

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        // seven counts of 64 + 16384 cycles, then done
        cycles = 0;
        while (!done && cycles < CYCLE_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        if (!done)
            $fatal(1, "trim_search_tb: no done after %0d cycles", cycles);
        if (cal !== 1'b0)
            $fatal(1, "trim_search_tb: cal still %b after done", cal);
        $display("search code %0d after %0d cycles", trim, cycles);
        $finish;
    end
endmodule
