// Reference watchdog
`timescale 1ps / 1fs

module watchdog_tb;

    parameter real REF_PERIOD = 3200.0;
    parameter real RATIO = 1.0;
    parameter bit STOP_HIGH = 1;

    logic ref_clk = 1'b0;
    logic fb = 1'b0;
    logic clear = 1'b1;
    logic missing;
    bit   running = 1'b1;
    int   edges_since_reference = 0;
    int   false_alarms = 0;

    watchdog #(.FB_CYCLES(4)) dut (.ref_clk(ref_clk), .fb(fb), .clear(clear), .missing(missing));

    // a reference that stops at the chosen level
    always begin
        #(REF_PERIOD / 2);
        if (running || ref_clk != STOP_HIGH)
            ref_clk = ~ref_clk;
    end
    always #(REF_PERIOD / RATIO / 2) fb = ~fb;

    always @(posedge ref_clk) edges_since_reference = 0;
    always @(posedge fb) edges_since_reference++;
    always @(posedge missing) if (running) false_alarms++;

    initial begin
        // armed with the reference running
        #(10 * REF_PERIOD + 100) clear = 1'b0;
        #(2000 * REF_PERIOD);
        $display("false_alarms = %0d", false_alarms);
        $display("missing_running = %0d", missing);

        // the reference stops
        running = 1'b0;
        fork : wait_missing
            begin
                @(posedge missing);
                $display("fb_edges_to_missing = %0d", edges_since_reference);
            end
            begin
                #(100 * REF_PERIOD);
                $display("ERROR missing never rose after the reference stopped");
            end
        join_any
        disable wait_missing;
        $display("reference_level = %0d", ref_clk);

        // it returns, and only a clear takes the flag down
        #(20 * REF_PERIOD) running = 1'b1;
        #(50 * REF_PERIOD);
        $display("missing_after_return = %0d", missing);
        clear = 1'b1;
        #100 $display("missing_after_clear = %0d", missing);
        clear = 1'b0;
        #(200 * REF_PERIOD);
        $display("missing_rearmed = %0d", missing);
        $display("DONE");
        $finish;
    end

endmodule
