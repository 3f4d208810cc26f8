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

    typedef enum logic [2:0] {START, APPROACH, BELOW, ABOVE, FINISH, HALT} step_t;

    // With N = 16 a window of W reference cycles holds W fb cycles on target.
    localparam logic signed [WIDTH:0] TARGET = (WIDTH + 1)'(WINDOW);

    step_t                   step;
    logic [1:0]              bit_index;
    logic [3:0]              found;
    logic signed [WIDTH:0]   error;
    logic signed [WIDTH:0]   below_error;
    logic [WIDTH:0]          below_miss;
    logic [WIDTH:0]          above_miss;

    assign error = $signed({1'b0, count}) - TARGET;

    // distance of each neighbour from the target
    assign below_miss = below_error < 0 ? -below_error : below_error;
    assign above_miss = error < 0 ? -error : error;

    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) begin
            step        <= START;
            bit_index   <= 2'd3;
            band        <= 4'd8;
            found       <= 4'd0;
            below_error <= '0;
            measure     <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else begin
            measure <= 1'b0;
            if (!enable) begin
                step <= START;
                done <= 1'b0;
            end else case (step)

                // start at the middle band
                START: begin
                    band      <= 4'd8;
                    bit_index <= 2'd3;
                    done      <= 1'b0;
                    fail      <= 1'b0;
                    measure   <= 1'b1;
                    step      <= APPROACH;
                end

                // keep each bit while the band runs at or below the target
                APPROACH:
                    if (measured) begin
                        if (bit_index == 0) begin
                            found   <= error > 0 ? band & 4'b1110 : band;
                            band    <= error > 0 ? band & 4'b1110 : band;
                            measure <= 1'b1;
                            step    <= BELOW;
                        end else begin
                            band <= (error > 0 ? band & ~(4'd1 << bit_index) : band) | (4'd1 << (bit_index - 1'b1));
                            bit_index <= bit_index - 1'b1;
                            measure   <= 1'b1;
                        end
                    end

                // the last band at or below the target, then its upper neighbour
                BELOW:
                    if (measured) begin
                        below_error <= error;
                        if (found == 4'd15) begin
                            step <= FINISH;
                        end else begin
                            band    <= found + 1'b1;
                            measure <= 1'b1;
                            step    <= ABOVE;
                        end
                    end
                ABOVE:
                    if (measured) begin
                        if (above_miss < below_miss) begin
                            fail <= above_miss > (WIDTH + 1)'(MISS_LIMIT);
                        end else begin
                            band <= found;
                            fail <= below_miss > (WIDTH + 1)'(MISS_LIMIT);
                        end
                        done <= 1'b1;
                        step <= HALT;
                    end

                // the top band has no upper neighbour
                FINISH: begin
                    fail <= below_miss > (WIDTH + 1)'(MISS_LIMIT);
                    done <= 1'b1;
                    step <= HALT;
                end

                HALT: ;

                default: step <= START;
            endcase
        end

endmodule
