// Gray count across into the reference domain
`timescale 1ps / 1fs

module count_tb;

    parameter real REF_PERIOD = 3200.0;
    parameter real FB_PERIOD = 2900.0;
    parameter real FB_DELAY = -1.0;
    parameter int CYCLES = 6000;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b0;
    logic [11:0] gray;
    logic [11:0] count;
    logic [11:0] previous_gray;
    int          edges = 0;
    int          edges_at_fall [$];
    int          steps = 0;
    int          bad_steps = 0;
    int          checked = 0;
    int          misses = 0;
    int          unit_deltas = 0;
    int          delta_checked = 0;
    logic [11:0] previous_count;

    gray_counter #(.WIDTH(12)) counter (.clock(fb), .rst_n(rst_n), .gray(gray));
    count_sync #(.WIDTH(12)) crossing (.clock(ref_clk), .rst_n(rst_n), .gray(gray), .count(count));

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // free-running fb, or fb on each rising reference edge after a delay
    if (FB_DELAY < 0) begin : free_fb
        always #(FB_PERIOD / 2) fb = ~fb;
    end else begin : tracking_fb
        always @(posedge ref_clk) begin
            #(FB_DELAY) fb = 1'b1;
            #(REF_PERIOD / 2) fb = 1'b0;
        end
    end

    always @(posedge fb) if (rst_n) edges <= edges + 1;

    // Count the moved bits by hand, because $countones of an expression miscounts in Icarus 13.
    function automatic int moved_bits(input logic [11:0] change);
        moved_bits = 0;
        for (int bit_index = 0; bit_index < 12; bit_index++)
            moved_bits += change[bit_index];
    endfunction

    // one bit moves per fb edge
    always @(gray) begin
        if (rst_n) begin
            steps++;
            if (moved_bits(gray ^ previous_gray) != 1)
                bad_steps++;
        end
        previous_gray = gray;
    end

    // the count after the crossing trails the fb edges by one falling edge
    always @(negedge ref_clk) begin
        edges_at_fall.push_back(edges);
        #1;
        if (rst_n && edges_at_fall.size() >= 3) begin
            checked++;
            if (count != 12'(edges_at_fall[edges_at_fall.size() - 2]))
                misses++;
        end
        if (rst_n && checked > 2) begin
            delta_checked++;
            if (12'(count - previous_count) == 12'd1)
                unit_deltas++;
        end
        previous_count = count;
    end

    initial begin
        previous_gray = 12'd0;
        #(10 * REF_PERIOD + 7) rst_n = 1'b1;
        #(CYCLES * REF_PERIOD);
        $display("fb_edges = %0d", edges);
        $display("gray_steps = %0d", steps);
        $display("gray_bad_steps = %0d", bad_steps);
        $display("checked = %0d", checked);
        $display("count_misses = %0d", misses);
        $display("delta_checked = %0d", delta_checked);
        $display("unit_deltas = %0d", unit_deltas);
        $display("final_count = %0d", count);
        $display("DONE");
        $finish;
    end

endmodule
