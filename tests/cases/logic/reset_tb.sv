// Outputs after reset
`timescale 1ps / 1ps

module floating_output (
    input  logic       clock,
    input  logic       rst_n,
    output logic [3:0] count,
    output logic       spare
);

    // two bits left out of the reset, and spare never driven
    always_ff @(posedge clock or negedge rst_n)
        if (!rst_n) count[1:0] <= 2'b00;
        else        count <= count + 1'b1;

endmodule

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b1;
    logic        reg_wr = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        inwin = 1'b0;
    logic [7:0]  reg_rdata;
    logic        en, wake, pen, oen, pd, hold, rstn, lock;
    logic [15:1] c;
    logic [4:0]  ic;
    logic [1:0]  rs, pre;
    logic [3:0]  count;
    logic        spare;

    pll_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata), .fb(fb), .inwin(inwin), .en(en), .wake(wake), .pen(pen), .oen(oen),
        .pd(pd), .c(c), .ic(ic), .rs(rs), .hold(hold), .pre(pre), .rstn(rstn), .lock(lock)
    );

    floating_output leaky (.clock(ref_clk), .rst_n(rst_n), .count(count), .spare(spare));

    // 312.5 MHz reference and an unrelated fb
    always #1600 ref_clk = ~ref_clk;
    always #1500 fb = ~fb;

    task automatic show(input string when);
        $display("%s pll_ctrl en %b", when, en);
        $display("%s pll_ctrl wake %b", when, wake);
        $display("%s pll_ctrl pen %b", when, pen);
        $display("%s pll_ctrl oen %b", when, oen);
        $display("%s pll_ctrl pd %b", when, pd);
        $display("%s pll_ctrl c %b", when, c);
        $display("%s pll_ctrl ic %b", when, ic);
        $display("%s pll_ctrl rs %b", when, rs);
        $display("%s pll_ctrl hold %b", when, hold);
        $display("%s pll_ctrl pre %b", when, pre);
        $display("%s pll_ctrl rstn %b", when, rstn);
        $display("%s pll_ctrl lock %b", when, lock);
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1 $display("%s pll_ctrl reg_rdata@%0d %b", when, address, reg_rdata);
        end
        $display("%s floating_output count %b", when, count);
        $display("%s floating_output spare %b", when, spare);
    endtask

    int release_edges = 0;

    // assert the reset between edges, then release it
    initial begin
        #5000 rst_n = 1'b0;
        #10000 show("reset");
        rst_n = 1'b1;
        #20000 show("released");

        // enable, then reset in the middle of the wake with no clock edge to act on
        @(posedge ref_clk) #100;
        reg_wr = 1'b1;
        reg_addr = 4'd0;
        reg_wdata = 8'h01;
        @(posedge ref_clk) #100;
        reg_wr = 1'b0;
        repeat (4) @(posedge ref_clk);
        $display("woken en=%b wake=%b pd=%b hold=%b pre=%b", en, wake, pd, hold, pre);
        #800 rst_n = 1'b0;
        #10 $display("asserted en=%b wake=%b pd=%b hold=%b pre=%b", en, wake, pd, hold, pre);

        // the release takes effect on the second rising edge
        @(negedge ref_clk) #100 rst_n = 1'b1;
        while (!dut.rst_sync_n) begin
            @(posedge ref_clk);
            release_edges++;
            #1;
        end
        $display("release_edges = %0d", release_edges);
        $display("DONE");
        $finish;
    end

endmodule
