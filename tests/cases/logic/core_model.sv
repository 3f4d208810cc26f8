// Behavioural core for the logic's testbenches
`timescale 1ps / 1fs

// band_ratio(band): fb over reference frequency at the middle preset, written by the test
`include "band_table.svh"

module core_model #(
    parameter real REF_PERIOD = 3200.0,
    parameter real RATIO_PER_VOLT = 0.6,
    parameter int ACQUIRE_CYCLES = 8,
    parameter real FB_DELAY = 20.0
) (
    input  logic        ref_clk,
    input  logic        en,
    input  logic        pen,
    input  logic        pd,
    input  logic        hold,
    input  logic [1:0]  pre,
    input  logic        rstn,
    input  logic [15:1] c,
    output logic        fb,
    output logic        inwin
);

    logic fb_free = 1'b0;
    logic fb_track = 1'b0;
    logic tracking = 1'b0;
    logic running;
    int   acquired = 0;
    int   band;
    real  vctrl;
    int   skip = 0;
    bit   window_out = 1'b0;
    bit   unreachable = 1'b0;

    // c<k> is high while the band is below k
    always_comb begin
        band = 15;
        for (int unit = 1; unit <= 15; unit++)
            band -= c[unit];
    end

    // preset taps: none, lower quarter, middle, upper quarter
    always @(pre)
        case (pre)
            2'd1:    vctrl = 0.30;
            2'd3:    vctrl = 0.40;
            default: vctrl = 0.35;
        endcase

    assign running = en && !pd && rstn;

    // the loop pulls fb onto the reference some cycles after the pump starts
    always @(posedge ref_clk)
        if (!(running && pen && pre == 2'd0) || unreachable) begin
            acquired <= 0;
            tracking <= 1'b0;
        end else if (acquired < ACQUIRE_CYCLES) begin
            acquired <= acquired + 1;
        end else begin
            tracking <= 1'b1;
        end

    // open loop: the ring at its band and preset
    always begin
        if (running && !tracking) begin
            #(REF_PERIOD / (band_ratio(4'(band)) + RATIO_PER_VOLT * (vctrl - 0.35)) / 2);
            if (running && !tracking)
                fb_free = ~fb_free;
        end else begin
            fb_free = 1'b0;
            #100;
        end
    end

    // In lock fb runs at the reference period on its own, so it goes on if the reference stops.
    always @(posedge tracking) begin
        #(FB_DELAY);
        while (tracking && running) begin
            if (skip > 0)
                skip--;
            else
                fb_track = 1'b1;
            #(REF_PERIOD / 2) fb_track = 1'b0;
            #(REF_PERIOD / 2);
        end
        fb_track = 1'b0;
    end

    assign fb = tracking ? fb_track : fb_free;
    assign inwin = tracking && pen && !window_out;

endmodule
