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

    logic [2:0]          mark;
    logic [2:0]          mark_next;
    logic [2:0]          meta;
    logic [2:0]          seen;
    logic [2:0]          previous;
    logic [GAP_BITS-1:0] gap;
    logic                quiet;

    // Count reference edges in a 3-bit Gray code rather than a toggle. A toggle reads as quiet when two
    // reference edges fall between fb edges, as they do with fb near half the reference in the band
    // search. The count reads as quiet only for a multiple of eight, so fb may run down to a seventh.
    assign mark_next = {mark[2], mark[2] ^ mark[1], mark[2] ^ mark[1] ^ mark[0]} + 1'b1;

    always_ff @(posedge ref_clk or posedge clear)
        if (clear) mark <= '0;
        else       mark <= mark_next ^ (mark_next >> 1);

    assign quiet = seen == previous;

    // count fb cycles without a mark
    // missing stays set until the reference domain clears it, because a short pause must still
    // reach the sequencer and a stopped divider gives no fb edge to clear it by.
    always_ff @(posedge fb or posedge clear)
        if (clear) begin
            meta     <= '0;
            seen     <= '0;
            previous <= '0;
            gap      <= '0;
            missing  <= 1'b0;
        end else begin
            meta     <= mark;
            seen     <= meta;
            previous <= seen;
            if (!quiet)
                gap <= '0;
            else if (gap != GAP_BITS'(FB_CYCLES))
                gap <= gap + 1'b1;
            if (quiet && gap == GAP_BITS'(FB_CYCLES - 1))
                missing <= 1'b1;
        end

endmodule
