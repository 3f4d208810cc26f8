// Lock, loss of lock and the lock flag

module lock_detect #(
    parameter int WIDTH = 12,
    parameter int LOCK_CYCLES = 32,
    parameter int FLAG_CYCLES = 2,
    parameter int LOSS_CYCLES = 4
) (
    input  logic             clock,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             show,
    input  logic             drop,
    input  logic [WIDTH-1:0] count,
    input  logic             inwin,
    input  logic             inwin_now,
    output logic             lock,
    output logic             loss,
    output logic             flag
);

    localparam int GOOD_BITS = $clog2(LOCK_CYCLES + 1);
    localparam int BAD_BITS = $clog2(LOSS_CYCLES + 1);
    localparam int MISS_BITS = $clog2(FLAG_CYCLES + 1);

    logic [WIDTH-1:0]     previous;
    logic                 exact;
    logic                 good_cycle;
    logic [GOOD_BITS-1:0] good;
    logic [GOOD_BITS-1:0] good_next;
    logic [BAD_BITS-1:0]  bad;
    logic [BAD_BITS-1:0]  bad_next;
    logic                 steady;
    logic [MISS_BITS-1:0] misses;
    logic [MISS_BITS-1:0] misses_next;
    logic                 early_drop;

    // N = 16, so a locked loop gives exactly one fb edge a reference cycle
    assign exact = WIDTH'(count - previous) == WIDTH'(1);
    assign good_cycle = exact && inwin;

    // consecutive good and out-of-window cycles, held at their limits
    assign good_next = !good_cycle ? '0 : good == GOOD_BITS'(LOCK_CYCLES) ? good : good + 1'b1;
    assign bad_next = inwin ? '0 : bad == BAD_BITS'(LOSS_CYCLES) ? bad : bad + 1'b1;

    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) begin
            previous <= '0;
            good     <= '0;
            bad      <= '0;
            lock     <= 1'b0;
            loss     <= 1'b0;
            steady   <= 1'b0;
        end else begin
            previous <= count;
            loss     <= 1'b0;
            if (!enable) begin
                good   <= '0;
                bad    <= '0;
                lock   <= 1'b0;
                steady <= 1'b0;
            end else begin
                good <= drop || early_drop ? '0 : good_next;

                // lock after LOCK_CYCLES good cycles, lost on a count miss or LOSS_CYCLES out of the window
                if (!lock) begin
                    bad <= '0;
                    if (good_next == GOOD_BITS'(LOCK_CYCLES))
                        lock <= 1'b1;
                end else begin
                    bad <= bad_next;
                    if (!exact || bad_next == BAD_BITS'(LOSS_CYCLES)) begin
                        lock <= 1'b0;
                        loss <= 1'b1;
                        good <= '0;
                    end
                end

                // The flag falls sooner than lock, at FLAG_CYCLES out of the window or on a code write,
                // and rises again only after LOCK_CYCLES good cycles.
                if (!show || drop || early_drop || !exact || (lock && bad_next >= BAD_BITS'(FLAG_CYCLES)))
                    steady <= 1'b0;
                else if (lock && good_next == GOOD_BITS'(LOCK_CYCLES))
                    steady <= 1'b1;
            end
        end

    // Read inwin straight from the detector on the falling edge as well, so the flag falls half a period
    // after the FLAG_CYCLES-th bad comparison instead of after the synchroniser. This needs no synchroniser
    // for the same reason as the pump cut: in lock each comparison ends within 100 ps of the rising edge,
    // half a period away from this sample, and out of lock steady is low.
    assign misses_next = inwin_now ? '0 : misses == MISS_BITS'(FLAG_CYCLES) ? misses : misses + 1'b1;

    always_ff @(negedge clock or negedge rst_n)
        if (!rst_n) begin
            misses     <= '0;
            early_drop <= 1'b0;
        end else begin
            misses     <= misses_next;
            early_drop <= lock && misses_next == MISS_BITS'(FLAG_CYCLES);
        end

    // Both move on different edges, so the flag cannot glitch.
    assign flag = steady && !early_drop;

endmodule
