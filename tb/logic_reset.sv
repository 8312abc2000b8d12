`timescale 1ns / 1ps

module logic_reset;

    logic clk = 1'b0;
    logic rst_n;
    logic start;
    logic bs;
    logic cal;
    logic [5:0] trim;
    logic done;

    logic [7:0] unknown;
    logic [15:0] lfsr;
    int checks;

    trim_search dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .bs(bs),
        .cal(cal),
        .trim(trim),
        .done(done)
    );

    task automatic check(input string when);
        logic [7:0] outputs;
        outputs = {done, cal, trim};
        checks++;
        for (int i = 0; i < 8; i++) begin
            if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !unknown[i]) begin
                unknown[i] = 1'b1;
                if (i == 7) $display("FAIL done is %b %s", outputs[i], when);
                else if (i == 6) $display("FAIL cal is %b %s", outputs[i], when);
                else $display("FAIL trim[%0d] is %b %s", i, outputs[i], when);
            end
        end
    endtask

    always #2 clk = ~clk;

    // bitstream toggles through reset, as the modulator runs from power-up
    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bs <= lfsr[0];
    end

    initial begin
        unknown = 8'd0;
        checks = 0;
        lfsr = 16'hace1;
        start = 1'b0;
        rst_n = 1'b1;

        // asynchronous reset with no clock edge yet
        #1 rst_n = 1'b0;
        #0.5 check("after reset with no clock edge");

        repeat (8) begin
            @(negedge clk);
            check("during reset");
        end

        @(negedge clk) rst_n = 1'b1;
        repeat (200) begin
            @(negedge clk);
            check("after reset without start");
        end

        $display("%0d checks of %0d outputs", checks, 8);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
