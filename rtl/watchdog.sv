// Reference watchdog in the fb domain

module watchdog #(
    parameter int FB_CYCLES = 4
) (
    input  logic ref_clk,
    input  logic fb,
    input  logic clear,
    output logic missing
);

    localparam int GAP_BITS = $clog2(FB_CYCLES + 1);

    logic                toggle;
    logic [2:0]          seen;
    logic [GAP_BITS-1:0] gap;
    logic                quiet;

    // mark every reference edge
    always_ff @(posedge ref_clk or posedge clear)
        if (clear) toggle <= 1'b0;
        else       toggle <= ~toggle;

    assign quiet = seen[2] == seen[1];

    // count fb cycles without a mark
    // missing stays set until the reference domain clears it, because a short pause must still
    // reach the sequencer and a stopped divider gives no fb edge to clear it by.
    always_ff @(posedge fb or posedge clear)
        if (clear) begin
            seen    <= '0;
            gap     <= '0;
            missing <= 1'b0;
        end else begin
            seen <= {seen[1:0], toggle};
            if (!quiet)
                gap <= '0;
            else if (gap != GAP_BITS'(FB_CYCLES))
                gap <= gap + 1'b1;
            if (quiet && gap == GAP_BITS'(FB_CYCLES - 1))
                missing <= 1'b1;
        end

endmodule
