// Reset synchroniser

module reset_sync (
    input  logic clock,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic stage;

    // assert at once, release on the second clock edge
    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) {rst_sync_n, stage} <= 2'b00;
        else        {rst_sync_n, stage} <= {stage, 1'b1};

endmodule
