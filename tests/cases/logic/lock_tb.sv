// Lock and loss of lock over a cycle pattern
`timescale 1ps / 1ps

module lock_tb;

    parameter int CYCLES = 16;

    // each entry: bit 3 enable, bits 2:1 fb edges this cycle, bit 0 inwin
    logic [3:0]  pattern [CYCLES];
    logic        clock = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic [11:0] count = 12'd4090;
    logic        inwin = 1'b0;
    logic        lock;
    logic        loss;

    lock_detect #(.WIDTH(12), .LOCK_CYCLES(32), .LOSS_CYCLES(4)) dut (
        .clock(clock), .rst_n(rst_n), .enable(enable), .count(count), .inwin(inwin), .lock(lock), .loss(loss)
    );

    always #1000 clock = ~clock;

    // apply one entry between rising edges and print the flags after the edge
    initial begin
        $readmemh("pattern.hex", pattern);
        #3500 rst_n = 1'b1;
        repeat (2) @(posedge clock);
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clock);
            enable = pattern[cycle][3];
            count = count + 12'(pattern[cycle][2:1]);
            inwin = pattern[cycle][0];
            @(posedge clock) #1;
            $display("cycle %0d lock %0d loss %0d", cycle, lock, loss);
        end
        $display("DONE");
        $finish;
    end

endmodule
