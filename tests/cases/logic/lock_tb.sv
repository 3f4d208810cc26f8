// Lock, loss of lock and the flag over a cycle pattern
`timescale 1ps / 1ps

module lock_tb;

    parameter int CYCLES = 16;

    // each entry: bit 4 code write, bit 3 enable, bits 2:1 fb edges this cycle, bit 0 inwin
    logic [4:0]  pattern [CYCLES];
    logic        clock = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        drop = 1'b0;
    logic [11:0] count = 12'd4090;
    logic        inwin = 1'b0;
    logic        lock;
    logic        loss;
    logic        flag;
    logic        early_flag;

    lock_detect #(.WIDTH(12), .LOCK_CYCLES(32), .FLAG_CYCLES(2), .LOSS_CYCLES(4)) dut (
        .clock(clock), .rst_n(rst_n), .enable(enable), .show(enable), .drop(drop), .count(count),
        .inwin(inwin), .inwin_now(inwin), .lock(lock), .loss(loss), .flag(flag)
    );

    always #1000 clock = ~clock;

    // Apply one entry just after a rising edge, as a comparison ends, read the flag at the falling edge
    // between, and read lock and loss after the next rising edge.
    initial begin
        $readmemh("pattern.hex", pattern);
        #3500 rst_n = 1'b1;
        repeat (2) @(posedge clock);
        #1;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            enable = pattern[cycle][3];
            drop = pattern[cycle][4];
            count = count + 12'(pattern[cycle][2:1]);
            inwin = pattern[cycle][0];
            @(negedge clock) #1;
            early_flag = flag;
            @(posedge clock) #1;
            $display("cycle %0d lock %0d loss %0d flag %0d", cycle, lock, loss, early_flag);
        end
        $display("DONE");
        $finish;
    end

endmodule
