// fb count over a window of reference cycles

module fb_meter #(
    parameter int WIDTH = 12
) (
    input  logic             clock,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             start,
    input  logic [WIDTH-1:0] settle,
    input  logic [WIDTH-1:0] window,
    input  logic [WIDTH-1:0] count,
    output logic             done,
    output logic [WIDTH-1:0] result
);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

    phase_t           phase;
    logic [WIDTH-1:0] remaining;
    logic [WIDTH-1:0] first;

    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) begin
            phase     <= IDLE;
            remaining <= '0;
            first     <= '0;
            done      <= 1'b0;
            result    <= '0;
        end else begin
            done <= 1'b0;
            if (!enable) begin
                phase <= IDLE;
            end else case (phase)

                // let the ring and vctrl settle
                IDLE:
                    if (start) begin
                        phase     <= SETTLE;
                        remaining <= settle;
                    end
                SETTLE:
                    if (remaining == 0) begin
                        phase     <= COUNT;
                        first     <= count;
                        remaining <= window - 1'b1;
                    end else begin
                        remaining <= remaining - 1'b1;
                    end

                // the count wraps, so the difference is taken modulo the width
                COUNT:
                    if (remaining == 0) begin
                        phase  <= IDLE;
                        result <= count - first;
                        done   <= 1'b1;
                    end else begin
                        remaining <= remaining - 1'b1;
                    end

                default: phase <= IDLE;
            endcase
        end

endmodule
