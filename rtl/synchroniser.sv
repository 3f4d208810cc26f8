// Two-flop synchroniser

module synchroniser #(
    parameter int WIDTH = 1,
    parameter bit FALLING = 0
) (
    input  logic             clock,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    logic [WIDTH-1:0] meta;

    // sample on the chosen edge
    if (FALLING) begin : on_fall
        always_ff @(negedge clock or negedge rst_n)
            if (!rst_n) {out, meta} <= '0;
            else        {out, meta} <= {meta, in};
    end else begin : on_rise
        always_ff @(posedge clock or negedge rst_n)
            if (!rst_n) {out, meta} <= '0;
            else        {out, meta} <= {meta, in};
    end

endmodule
