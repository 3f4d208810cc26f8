// Gray counter of fb edges

module gray_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clock,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    assign next = count + 1'b1;

    // The reset is released without regard to the fb edges. From zero only bit 0 can move, so a
    // release that meets an edge leaves the count at 0 or 1 and never a torn value.
    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end

endmodule
