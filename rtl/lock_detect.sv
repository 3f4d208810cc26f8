// Lock and loss of lock

module lock_detect #(
    parameter int WIDTH = 12,
    parameter int LOCK_CYCLES = 32,
    parameter int LOSS_CYCLES = 4
) (
    input  logic             clock,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [WIDTH-1:0] count,
    input  logic             inwin,
    output logic             lock,
    output logic             loss
);

    localparam int GOOD_BITS = $clog2(LOCK_CYCLES + 1);
    localparam int BAD_BITS = $clog2(LOSS_CYCLES + 1);

    logic [WIDTH-1:0]     previous;
    logic                 exact;
    logic [GOOD_BITS-1:0] good;
    logic [BAD_BITS-1:0]  bad;

    // N = 16, so a locked loop gives exactly one fb edge a reference cycle
    assign exact = WIDTH'(count - previous) == WIDTH'(1);

    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) begin
            previous <= '0;
            good     <= '0;
            bad      <= '0;
            lock     <= 1'b0;
            loss     <= 1'b0;
        end else begin
            previous <= count;
            loss     <= 1'b0;
            if (!enable) begin
                good <= '0;
                bad  <= '0;
                lock <= 1'b0;

            // consecutive in-window cycles with an exact count
            end else if (!lock) begin
                good <= exact && inwin ? good + 1'b1 : '0;
                if (exact && inwin && good == GOOD_BITS'(LOCK_CYCLES - 1)) begin
                    lock <= 1'b1;
                    bad  <= '0;
                end

            // a count miss, or too many cycles out of the window
            end else begin
                bad <= inwin ? '0 : bad + 1'b1;
                if (!exact || (!inwin && bad == BAD_BITS'(LOSS_CYCLES - 1))) begin
                    lock <= 1'b0;
                    loss <= 1'b1;
                    good <= '0;
                end
            end
        end

endmodule
