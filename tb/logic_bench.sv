`timescale 1ns / 1ps

module logic_case #(
    parameter string NAME = "",
    parameter real OFFSET_MV = 0.0,
    parameter real TRIM_LSB_MV = 0.43,
    parameter bit TABLE = 1'b0,
    parameter int SEARCHES = 1,
    parameter int START_CYCLES = 2,
    parameter int STRAY_START = 0,
    parameter int NOISE = 0
) (
    input logic clk,
    output int failures,
    output logic finished
);

    localparam int SETTLE_CYCLES = 64;
    localparam int COUNT_CYCLES = 16384;
    localparam int WINDOW = SETTLE_CYCLES + COUNT_CYCLES;
    localparam int HOLD_CYCLES = 3000;
    localparam real FULL_SCALE_MV = 1500.0;

    // A count starts and ends at an unknown x1, which puts an error of delta x1 / (c1 N) on the
    // offset it reads. Near zero input x1 stays within 5/6 V (steps of c1 vref = 0.5 V), so a
    // count reads within 0.31 mV of the true offset, and 0.35 mV leaves room for the model's
    // noise. Every count near zero is held to this bound. Two counts can differ by twice the
    // bound, more than a trim step, so the last count may keep either neighbour of the zero.
    localparam real COUNT_ERROR_MV = 0.35;
    localparam real CHECKED_SPAN_MV = 3.0;

    logic active;
    logic case_clk;
    logic rst_n;
    logic start;
    logic bs;
    logic cal;
    logic [5:0] trim;
    logic done;
    real vin;

    real offset_mv [0:63];
    int best;
    bit loaded;
    string label;

    real worst_count_error_mv;
    int checked_windows;

    // the clock stops once the case is done, since the model costs far more than the logic
    assign case_clk = clk & active & !finished;

    trim_search dut (
        .clk(case_clk),
        .rst_n(rst_n),
        .start(start),
        .bs(bs),
        .cal(cal),
        .trim(trim),
        .done(done)
    );

    okemod_model #(
        .OFFSET_MV(OFFSET_MV),
        .TRIM_LSB_MV(TRIM_LSB_MV),
        .NOISE(NOISE)
    ) model (
        .clk(case_clk),
        .cal(cal),
        .trim(trim),
        .vin(vin),
        .bs(bs)
    );

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL case %s: %s", label, message);
    endtask

    task automatic load_table(output bit loaded);
        string path;
        string line;
        string rest;
        int fd;
        int code;
        int fields;
        int rows;
        int line_number;
        real value;
        bit seen [0:63];

        loaded = 1'b0;
        if (!$value$plusargs("trim_table=%s", path)) begin
            fail("no +trim_table given");
            return;
        end
        label = path;

        fd = $fopen(path, "r");
        if (fd == 0) begin
            fail($sformatf("cannot open trim table %s", path));
            return;
        end

        foreach (seen[c]) seen[c] = 1'b0;
        rows = 0;
        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            fields = $sscanf(line, "%d %f %s", code, value, rest);
            if (fields != 2 || code < 0 || code > 63 || seen[code]) begin
                fail($sformatf("garbled trim table line %0d: %s", line_number, line.substr(0, line.len() - 2)));
                $fclose(fd);
                return;
            end
            seen[code] = 1'b1;
            offset_mv[code] = value;
            rows++;
        end
        $fclose(fd);

        if (rows != 64) begin
            fail($sformatf("trim table holds %0d of 64 codes", rows));
            return;
        end
        loaded = 1'b1;
    endtask

    // reference search, replayed on the bench's own counts of the same windows
    task automatic run_search(input int search);
        int edge_count;
        int window;
        int phase;
        int windows;
        int ones;
        int expected;
        int bit_position;
        bit neighbour;
        bit first_above;
        int first_count;
        int first_code;
        bit above;
        bit bad_cal;
        bit bad_done;
        bit bad_trim;
        bit started;
        real measured_mv;
        real error_mv;
        int chosen;

        start <= 1'b1;

        started = 1'b0;
        repeat (4) begin
            @(posedge case_clk);
            if (cal === 1'b1) begin
                started = 1'b1;
                break;
            end
        end
        if (!started) begin
            fail($sformatf("search %0d: cal did not rise after start", search));
            return;
        end

        expected = 32;
        bit_position = 5;
        neighbour = 1'b0;
        windows = 7;
        ones = 0;
        bad_cal = 1'b0;
        bad_done = 1'b0;
        bad_trim = 1'b0;
        edge_count = 1;

        while (edge_count <= windows * WINDOW) begin
            window = (edge_count - 1) / WINDOW;
            phase = edge_count - window * WINDOW;

            if (edge_count == START_CYCLES) start <= 1'b0;
            if (STRAY_START > 0 && edge_count == STRAY_START) start <= 1'b1;
            if (STRAY_START > 0 && edge_count == STRAY_START + 1) start <= 1'b0;

            if (cal !== 1'b1 && !bad_cal) begin
                bad_cal = 1'b1;
                fail($sformatf("search %0d: cal %b at cycle %0d of the search", search, cal, edge_count));
            end
            if (done !== 1'b0 && !bad_done) begin
                bad_done = 1'b1;
                fail($sformatf("search %0d: done %b at cycle %0d of the search", search, done, edge_count));
            end
            if (trim !== 6'(expected) && !bad_trim) begin
                bad_trim = 1'b1;
                fail($sformatf("search %0d: trim %0d at cycle %0d, count %0d expects %0d",
                               search, trim, edge_count, window, expected));
            end

            if (phase > SETTLE_CYCLES) ones += (bs === 1'b1);

            if (phase == WINDOW) begin
                above = ones > COUNT_CYCLES / 2;

                measured_mv = (2.0 * ones / COUNT_CYCLES - 1.0) * FULL_SCALE_MV;
                if (magnitude(offset_mv[expected]) <= CHECKED_SPAN_MV) begin
                    error_mv = magnitude(measured_mv - offset_mv[expected]);
                    checked_windows++;
                    if (error_mv > worst_count_error_mv) worst_count_error_mv = error_mv;
                    if (error_mv > COUNT_ERROR_MV) begin
                        fail($sformatf("count at code %0d reads %.3f mV against %.3f mV",
                                       expected, measured_mv, offset_mv[expected]));
                    end
                end

                if (neighbour) begin
                    if (above != first_above &&
                        magnitude(ones - COUNT_CYCLES / 2) >= magnitude(first_count - COUNT_CYCLES / 2)) begin
                        expected = first_code;
                    end
                end else if (bit_position > 0) begin
                    if (above) expected &= ~(1 << bit_position);
                    bit_position--;
                    expected |= 1 << bit_position;
                end else begin
                    first_above = above;
                    first_count = ones;
                    first_code = expected;
                    neighbour = 1'b1;
                    if (above) begin
                        expected--;
                    end else if (expected < 63) begin
                        expected++;
                    end else begin
                        windows = 6;
                    end
                end
                ones = 0;
            end

            @(posedge case_clk);
            edge_count++;
        end

        if (cal !== 1'b0 || done !== 1'b1) begin
            fail($sformatf("search %0d: cal %b and done %b after %0d counts", search, cal, done, windows));
        end
        if (trim !== 6'(expected)) begin
            fail($sformatf("search %0d: trim %0d after done, the counts give %0d", search, trim, expected));
        end
        chosen = trim;

        // choice against the offsets themselves
        if (offset_mv[0] > COUNT_ERROR_MV) begin
            if (chosen != 0) fail($sformatf("search %0d: code %0d, expected 0 below the range", search, chosen));
        end else if (offset_mv[63] < -COUNT_ERROR_MV) begin
            if (chosen != 63) fail($sformatf("search %0d: code %0d, expected 63 above the range", search, chosen));
        end else if (chosen != best) begin
            if (chosen < best - 1 || chosen > best + 1 ||
                magnitude(offset_mv[chosen]) - magnitude(offset_mv[best]) > 2.0 * COUNT_ERROR_MV) begin
                fail($sformatf("search %0d: code %0d at %.3f mV, nearest zero is %0d at %.3f mV",
                               search, chosen, offset_mv[chosen], best, offset_mv[best]));
            end
        end

        $display("case %s: search %0d chose code %0d at %.3f mV, nearest zero is code %0d at %.3f mV",
                 label, search, chosen, offset_mv[chosen], best, offset_mv[best]);

        bad_cal = 1'b0;
        bad_trim = 1'b0;
        repeat (HOLD_CYCLES) begin
            if (edge_count == START_CYCLES) start <= 1'b0;
            if ((cal !== 1'b0 || done !== 1'b1) && !bad_cal) begin
                bad_cal = 1'b1;
                fail($sformatf("search %0d: cal %b and done %b while the code is held", search, cal, done));
            end
            if (trim !== 6'(chosen) && !bad_trim) begin
                bad_trim = 1'b1;
                fail($sformatf("search %0d: trim moved to %0d while held", search, trim));
            end
            @(posedge case_clk);
            edge_count++;
        end
    endtask

    initial begin
        failures = 0;
        finished = 1'b0;
        rst_n = 1'b0;
        start = 1'b0;
        vin = 0.0;
        label = NAME;
        worst_count_error_mv = 0.0;
        checked_windows = 0;

        // a trim table reaches every model of the run, so table and parameter cases run apart
        active = TABLE == $test$plusargs("trim_table=");

        loaded = 1'b1;
        if (active && TABLE) begin
            load_table(loaded);
        end else if (active) begin
            foreach (offset_mv[c]) offset_mv[c] = OFFSET_MV + (c - 32) * TRIM_LSB_MV;
        end

        if (active && loaded) begin
            best = 0;
            foreach (offset_mv[c]) begin
                if (magnitude(offset_mv[c]) < magnitude(offset_mv[best])) best = c;
            end

            repeat (3) @(posedge case_clk);
            rst_n <= 1'b1;
            repeat (10) @(posedge case_clk);
            if (cal !== 1'b0 || done !== 1'b0) begin
                fail($sformatf("cal %b and done %b before start", cal, done));
            end

            for (int search = 1; search <= SEARCHES; search++) begin
                run_search(search);
            end

            if (checked_windows > 0) begin
                $display("case %s: largest count error %.3f mV over %0d counts within %.1f mV of zero",
                         label, worst_count_error_mv, checked_windows, CHECKED_SPAN_MV);
            end
        end

        finished = 1'b1;
    end

endmodule

module logic_bench;

    localparam int CASES = 15;

    logic clk = 1'b0;
    int failures [CASES];
    logic finished [CASES];
    int total;

    always #2 clk = ~clk;

    // Only the first case runs the model with its noise, which takes five times as long in
    // Icarus. The count check of that case covers the noise.
    logic_case #(.NAME("zero at code 32, model noise"), .OFFSET_MV(0.0), .NOISE(1))
        case0 (clk, failures[0], finished[0]);
    logic_case #(.NAME("zero at code 15, searched twice"), .OFFSET_MV(7.31), .SEARCHES(2))
        case1 (clk, failures[1], finished[1]);
    logic_case #(.NAME("zero near code 44, start held past done"), .OFFSET_MV(-5.0),
                 .START_CYCLES(7 * 16448 + 1000))
        case2 (clk, failures[2], finished[2]);
    logic_case #(.NAME("zero midway 32 to 33"), .OFFSET_MV(-0.2)) case3 (clk, failures[3], finished[3]);
    logic_case #(.NAME("narrow steps, zero at code 24, start during the search"), .OFFSET_MV(3.12),
                 .TRIM_LSB_MV(0.39), .STRAY_START(40000))
        case4 (clk, failures[4], finished[4]);
    logic_case #(.NAME("wide steps, zero near code 52"), .OFFSET_MV(-9.9), .TRIM_LSB_MV(0.5))
        case5 (clk, failures[5], finished[5]);

    // at and next to the end codes
    logic_case #(.NAME("zero at code 0"), .OFFSET_MV(13.76)) case6 (clk, failures[6], finished[6]);
    logic_case #(.NAME("zero near code 0"), .OFFSET_MV(13.6)) case7 (clk, failures[7], finished[7]);
    logic_case #(.NAME("zero at code 63"), .OFFSET_MV(-13.33)) case8 (clk, failures[8], finished[8]);
    logic_case #(.NAME("zero near code 62"), .OFFSET_MV(-13.0)) case9 (clk, failures[9], finished[9]);

    // beyond the range
    logic_case #(.NAME("just below the range"), .OFFSET_MV(14.5)) case10 (clk, failures[10], finished[10]);
    logic_case #(.NAME("far below the range"), .OFFSET_MV(30.0)) case11 (clk, failures[11], finished[11]);
    logic_case #(.NAME("just above the range"), .OFFSET_MV(-14.2)) case12 (clk, failures[12], finished[12]);
    logic_case #(.NAME("far above the range"), .OFFSET_MV(-30.0)) case13 (clk, failures[13], finished[13]);

    // unequal steps from the +trim_table file
    logic_case #(.TABLE(1'b1)) case14 (clk, failures[14], finished[14]);

    initial begin
        for (int i = 0; i < CASES; i++) begin
            wait (finished[i] === 1'b1);
        end

        total = 0;
        for (int i = 0; i < CASES; i++) total += failures[i];
        $display("failures = %0d", total);
        $finish;
    end

endmodule
