// fb count into the reference domain

module count_sync #(
    parameter int WIDTH = 12
) (
    input  logic             clock,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] stable;

    // In lock the fb edges sit on the rising reference edges, so the count is taken on the falling
    // edge, where it does not move and reads exactly one fb edge a cycle.
    synchroniser #(.WIDTH(WIDTH), .FALLING(1)) crossing (
        .clock(clock), .rst_n(rst_n), .in(gray), .out(stable)
    );

    // Gray to binary
    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : binary
        assign count[bit_index] = ^stable[WIDTH-1:bit_index];
    end

endmodule
