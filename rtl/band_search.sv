// Band search by fb count

module band_search #(
    parameter int WIDTH = 12,
    parameter int WINDOW = 128,
    parameter int MISS_LIMIT = 8
) (
    input  logic             clock,
    input  logic             rst_n,
    input  logic             enable,
    output logic             measure,
    input  logic             measured,
    input  logic [WIDTH-1:0] count,
    output logic [3:0]       band,
    output logic             done,
    output logic             fail
);

    typedef enum logic [2:0] {START, APPROACH, BELOW, ABOVE, DECIDE, HALT} step_t;

    // With N = 16 a window of W reference cycles holds W fb cycles on target.
    localparam logic signed [WIDTH:0] TARGET = (WIDTH + 1)'(WINDOW);

    step_t                 step;
    logic [1:0]            bit_index;
    logic [3:0]            found;
    logic [3:0]            probe;
    logic                  requested;
    logic signed [WIDTH:0] error;
    logic signed [WIDTH:0] below_error;
    logic signed [WIDTH:0] above_error;
    logic                  has_above;
    logic [WIDTH:0]        below_miss;
    logic [WIDTH:0]        above_miss;

    // errors of the bands counted so far, one a step of the approach
    logic [3:0][3:0]       kept_band;
    logic [3:0][WIDTH:0]   kept_error;
    logic [3:0]            kept_valid;
    logic                  hit;
    logic signed [WIDTH:0] hit_error;

    assign error = $signed({1'b0, count}) - TARGET;

    // distance of each neighbour from the target
    assign below_miss = below_error < 0 ? -below_error : below_error;
    assign above_miss = above_error < 0 ? -above_error : above_error;

    // look up a neighbour before counting it
    assign probe = step == ABOVE ? found + 1'b1 : found;

    always_comb begin
        hit       = 1'b0;
        hit_error = '0;
        for (int slot = 0; slot < 4; slot++)
            if (kept_valid[slot] && kept_band[slot] == probe) begin
                hit       = 1'b1;
                hit_error = $signed(kept_error[slot]);
            end
    end

    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) begin
            step        <= START;
            bit_index   <= 2'd3;
            band        <= 4'd8;
            found       <= 4'd0;
            below_error <= '0;
            above_error <= '0;
            has_above   <= 1'b0;
            requested   <= 1'b0;
            kept_band   <= '0;
            kept_error  <= '0;
            kept_valid  <= '0;
            measure     <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            measure <= 1'b0;
            if (!enable) begin
                step       <= START;
                done       <= 1'b0;
                kept_valid <= '0;
            end else case (step)

                // start at the middle band
                START: begin
                    band       <= 4'd8;
                    bit_index  <= 2'd3;
                    kept_valid <= '0;
                    done       <= 1'b0;
                    fail       <= 1'b0;
                    measure    <= 1'b1;
                    step       <= APPROACH;
                end

                // keep each bit while the band runs at or below the target
                APPROACH:
                    if (measured) begin
                        kept_band[bit_index]  <= band;
                        kept_error[bit_index] <= error;
                        kept_valid[bit_index] <= 1'b1;
                        if (bit_index == 0) begin
                            found     <= error > 0 ? band & 4'b1110 : band;
                            requested <= 1'b0;
                            step      <= BELOW;
                        end else begin
                            band <= (error > 0 ? band & ~(4'd1 << bit_index) : band) | (4'd1 << (bit_index - 1'b1));
                            bit_index <= bit_index - 1'b1;
                            measure   <= 1'b1;
                        end
                    end

                // the last band at or below the target, counted here only if the approach has not counted it
                BELOW:
                    if (hit || measured) begin
                        below_error <= hit ? hit_error : error;
                        has_above   <= found != 4'd15;
                        requested   <= 1'b0;
                        if (found == 4'd15)
                            step <= DECIDE;
                        else
                            step <= ABOVE;
                    end else if (!requested) begin
                        band      <= probe;
                        measure   <= 1'b1;
                        requested <= 1'b1;
                    end

                // then its upper neighbour, which the top band lacks
                ABOVE:
                    if (hit || measured) begin
                        above_error <= hit ? hit_error : error;
                        step        <= DECIDE;
                    end else if (!requested) begin
                        band      <= probe;
                        measure   <= 1'b1;
                        requested <= 1'b1;
                    end

                // the nearer of the two, failing beyond the miss limit
                DECIDE: begin
                    if (has_above && above_miss < below_miss) begin
                        band <= found + 1'b1;
                        fail <= above_miss > (WIDTH + 1)'(MISS_LIMIT);
                    end else begin
                        band <= found;
                        fail <= below_miss > (WIDTH + 1)'(MISS_LIMIT);
                    end
                    done <= 1'b1;
                    step <= HALT;
                end

                HALT: ;

                default: step <= START;
            endcase
        end

endmodule
