module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       bs,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done
);

    localparam logic [5:0] MID_CODE = 6'd32;
    localparam logic [5:0] TOP_CODE = 6'd63;
    localparam logic [5:0] SETTLE_LAST = 6'd63;
    localparam logic [13:0] COUNT_LAST = 14'd16383;
    localparam logic [14:0] HALF_SCALE = 15'd8192;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        COUNT
    } state_t;

    state_t state;
    logic start_last;
    logic [5:0] settle;
    logic [13:0] cycle;
    logic [13:0] ones;
    logic [2:0] position;
    logic last;
    logic [5:0] first_code;
    logic first_above;
    logic [13:0] first_distance;

    logic [14:0] total;
    logic above;
    logic [13:0] distance;
    logic keep_neighbour;
    logic [5:0] decided;
    logic [5:0] trial;

    // window result, including the bit of the last counted cycle
    always_comb begin
        total = {1'b0, ones} + {14'd0, bs};
        above = total > HALF_SCALE;
        if (above) begin
            distance = 14'(total - HALF_SCALE);
        end else begin
            distance = 14'(HALF_SCALE - total);
        end

        // When both counts lie on one side of half scale the neighbour is nearer zero, because the
        // trim is monotonic, so the distances are compared only when the counts straddle half
        // scale. Beyond the trim range this keeps codes 0 and 63 whatever the count error.
        keep_neighbour = (above == first_above) || (distance < first_distance);
    end

    // next trial code of the successive approximation
    always_comb begin
        decided = trim;
        if (above) begin
            decided[position] = 1'b0;
        end
        trial = decided;
        if (position != 3'd0) begin
            trial[position - 3'd1] = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            start_last <= 1'b0;
            cal <= 1'b0;
            done <= 1'b0;
            trim <= MID_CODE;
            settle <= 6'd0;
            cycle <= 14'd0;
            ones <= 14'd0;
            position <= 3'd5;
            last <= 1'b0;
            first_code <= 6'd0;
            first_above <= 1'b0;
            first_distance <= 14'd0;
        end else begin
            start_last <= start;

            case (state)
                // start acts on its rising edge, so a start held past done does not search again
                IDLE: begin
                    if (start && !start_last) begin
                        state <= SETTLE;
                        cal <= 1'b1;
                        done <= 1'b0;
                        trim <= MID_CODE;
                        position <= 3'd5;
                        last <= 1'b0;
                    end
                end

                SETTLE: begin
                    settle <= settle + 6'd1;
                    if (settle == SETTLE_LAST) begin
                        state <= COUNT;
                    end
                end

                COUNT: begin
                    cycle <= cycle + 14'd1;
                    ones <= ones + {13'd0, bs};

                    if (cycle == COUNT_LAST) begin
                        ones <= 14'd0;
                        state <= SETTLE;

                        if (last) begin
                            if (!keep_neighbour) begin
                                trim <= first_code;
                            end
                            state <= IDLE;
                            cal <= 1'b0;
                            done <= 1'b1;
                        end else if (position != 3'd0) begin
                            trim <= trial;
                            position <= position - 3'd1;
                        end else begin
                            first_code <= trim;
                            first_above <= above;
                            first_distance <= distance;

                            // The last trial code is odd, so its lower neighbour is at least 0,
                            // but its upper one wraps to 0 after code 63, which is kept uncounted.
                            if (above) begin
                                trim <= trim - 6'd1;
                                last <= 1'b1;
                            end else if (trim != TOP_CODE) begin
                                trim <= trim + 6'd1;
                                last <= 1'b1;
                            end else begin
                                state <= IDLE;
                                cal <= 1'b0;
                                done <= 1'b1;
                            end
                        end
                    end
                end

                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
