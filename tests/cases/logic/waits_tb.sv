// Waits of pll_ctrl at every reference code
`timescale 1ps / 1ps

module waits_tb;

    parameter int WAKE_NS = 3750;
    parameter int C1_NS = 5750;
    parameter int RING_WAKE_NS = 51;
    parameter int PRESET_SETTLE_NS = 51;

    localparam int TIMER_BITS = 16;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  reg_rdata;
    logic        en, wake, pen, oen, pd, hold, rstn, lock;
    logic [15:1] c;
    logic [4:0]  ic;
    logic [1:0]  rs, pre;

    pll_ctrl #(
        .WAKE_NS(WAKE_NS), .C1_NS(C1_NS), .RING_WAKE_NS(RING_WAKE_NS), .PRESET_SETTLE_NS(PRESET_SETTLE_NS)
    ) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .reg_wr(1'b0), .reg_addr(4'd0), .reg_wdata(8'd0),
        .reg_rdata(reg_rdata), .fb(1'b0), .inwin(1'b0), .en(en), .wake(wake), .pen(pen), .oen(oen),
        .pd(pd), .c(c), .ic(ic), .rs(rs), .hold(hold), .pre(pre), .rstn(rstn), .lock(lock)
    );

    // one line a code: wake, ring wake, preset settling, rest of C1
    initial begin
        for (int code = 0; code < 8; code++)
            $display("waits %0d %0d %0d %0d %0d", code,
                     dut.WAKE_WAIT[code*TIMER_BITS +: TIMER_BITS], dut.RING_WAKE_WAIT[code*TIMER_BITS +: TIMER_BITS],
                     dut.PRESET_WAIT[code*TIMER_BITS +: TIMER_BITS], dut.C1_REST_WAIT[code*TIMER_BITS +: TIMER_BITS]);
        $display("DONE");
        $finish;
    end

endmodule
