// Band search against a table of band frequencies
`timescale 1ps / 1fs

// band_ratio(band): fb over reference frequency at the middle preset, written by the test
`include "band_table.svh"

module search_tb;

    parameter real REF_PERIOD = 3200.0;
    parameter int WINDOW = 512;
    parameter int MISS_LIMIT = 16;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic [11:0] gray;
    logic [11:0] count;
    logic        measure;
    logic        measured;
    logic [11:0] result;
    logic [3:0]  band;
    logic        done;
    logic        fail;
    int          measurements = 0;

    gray_counter #(.WIDTH(12)) counter (.clock(fb), .rst_n(rst_n), .gray(gray));
    count_sync #(.WIDTH(12)) crossing (.clock(ref_clk), .rst_n(rst_n), .gray(gray), .count(count));
    fb_meter #(.WIDTH(12)) meter (
        .clock(ref_clk), .rst_n(rst_n), .enable(enable), .start(measure), .settle(12'd16), .window(12'(WINDOW)),
        .count(count), .done(measured), .result(result)
    );
    band_search #(.WIDTH(12), .WINDOW(WINDOW), .MISS_LIMIT(MISS_LIMIT)) dut (
        .clock(ref_clk), .rst_n(rst_n), .enable(enable), .measure(measure), .measured(measured),
        .count(result), .band(band), .done(done), .fail(fail)
    );

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // the ring follows the band at once
    always #(REF_PERIOD / band_ratio(band) / 2) fb = ~fb;

    always @(posedge ref_clk)
        if (measured) begin
            measurements++;
            $display("measured band %0d count %0d", band, result);
        end

    initial begin
        #(5 * REF_PERIOD + 100) rst_n = 1'b1;
        #(5 * REF_PERIOD) enable = 1'b1;
        fork : search
            @(posedge done);
            begin
                #(10 * (WINDOW + 40) * REF_PERIOD);
                $display("ERROR the band search did not finish");
            end
        join_any
        disable search;
        #(10 * REF_PERIOD);
        $display("band = %0d", band);
        $display("fail = %0d", fail);
        $display("done = %0d", done);
        $display("measurements = %0d", measurements);
        $display("DONE");
        $finish;
    end

endmodule
