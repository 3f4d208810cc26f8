// pll_ctrl with a behavioural core
`timescale 1ps / 1fs

module system_tb;

    parameter int SCENARIO = 1;
    parameter real REF_PERIOD = 3200.0;
    parameter real RATIO_PER_VOLT = 0.6;
    parameter int FREF_CODE = 7;
    parameter bit GATE = 0;
    parameter bit STOP_HIGH = 1;
    parameter bit MANUAL_MODE = 0;
    parameter int PAUSE_STEP = 0;
    parameter int OUT_CYCLES = 2;
    parameter int REFRESH_CYCLES = 600;
    parameter int WAKE_NS = 3750;
    parameter int C1_NS = 5750;
    parameter int RING_WAKE_NS = 51;
    parameter int PRESET_SETTLE_NS = 51;
    parameter int BAND_WINDOW = 128;
    parameter int BAND_MISS = 8;
    parameter int GAIN_COUNT_WINDOW = 1024;
    parameter int ACQUIRE_TIMEOUT_CYCLES = 4096;

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] BAND = 4'd1;
    localparam logic [3:0] ICP = 4'd2;
    localparam logic [3:0] RSEL = 4'd3;
    localparam logic [3:0] STATUS = 4'd4;

    localparam logic [7:0] ENABLE = 8'h01;
    localparam logic [7:0] STANDBY = 8'h02;
    localparam logic [7:0] CAL_START = 8'h04;
    localparam logic [7:0] MANUAL = 8'h08;
    localparam logic [7:0] GATE_ON_LOL = 8'h10;
    localparam logic [7:0] REFERENCE = 8'(FREF_CODE << 5);
    localparam logic [7:0] RUN = ENABLE | REFERENCE | (GATE ? GATE_ON_LOL : 8'h00);
    localparam logic [7:0] ACQ_FAIL = 8'h40;

    logic        ref_clk = 1'b0;
    bit          ref_running = 1'b1;
    logic        rst_n = 1'b0;
    logic        reg_wr = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic [7:0]  reg_rdata;
    logic        fb, inwin;
    logic        en, wake, pen, oen, pd, hold, rstn, lock;
    logic [15:1] c;
    logic [4:0]  ic;
    logic [1:0]  rs, pre;
    int          cycle = 0;
    int          band;

    pll_ctrl #(
        .WAKE_NS(WAKE_NS), .C1_NS(C1_NS), .RING_WAKE_NS(RING_WAKE_NS), .PRESET_SETTLE_NS(PRESET_SETTLE_NS),
        .BAND_WINDOW(BAND_WINDOW), .BAND_MISS(BAND_MISS), .GAIN_COUNT_WINDOW(GAIN_COUNT_WINDOW),
        .ACQUIRE_TIMEOUT_CYCLES(ACQUIRE_TIMEOUT_CYCLES), .REFRESH_CYCLES(REFRESH_CYCLES)
    ) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata), .fb(fb), .inwin(inwin), .en(en), .wake(wake), .pen(pen), .oen(oen),
        .pd(pd), .c(c), .ic(ic), .rs(rs), .hold(hold), .pre(pre), .rstn(rstn), .lock(lock)
    );

    core_model #(.REF_PERIOD(REF_PERIOD), .RATIO_PER_VOLT(RATIO_PER_VOLT)) core (
        .ref_clk(ref_clk), .en(en), .pen(pen), .pd(pd), .hold(hold), .pre(pre), .rstn(rstn), .c(c),
        .fb(fb), .inwin(inwin)
    );

    // a reference that can stop at either level
    always begin
        #(REF_PERIOD / 2);
        if (ref_running || ref_clk != STOP_HIGH)
            ref_clk = ~ref_clk;
    end
    always @(posedge ref_clk) cycle++;

    bit lock_seen = 1'b0;
    always @(posedge lock) lock_seen = 1'b1;

    assign band = core.band;

    // every change of the core pins, with its time
    always @(en, wake, pen, oen, pd, hold, pre, rstn, band, ic, rs, lock)
        $strobe("pins %0d %0d en=%0d wake=%0d pen=%0d oen=%0d pd=%0d hold=%0d pre=%0d rstn=%0d band=%0d ic=%0d rs=%0d lock=%0d",
                $realtime, cycle, en, wake, pen, oen, pd, hold, pre, rstn, band, ic, rs, lock);

    // the count difference the trim reads
    always @(posedge ref_clk)
        if (dut.registers.trim_write)
            $display("gain_difference = %0d", dut.difference);

    // bands the search counts, and the acquisition timeout
    always @(posedge dut.search.measure)
        $display("counted band %0d at %0d", dut.search.band, cycle);
    always @(posedge dut.registers.acq_fail)
        $display("acq_fail_cycle = %0d", cycle);

    // times of the lock flag's falls and of the code pins' moves
    realtime lock_fall = 0;
    realtime code_move = 0;
    always @(negedge lock) lock_fall = $realtime;
    always @(c, ic, rs) code_move = $realtime;

    // host bus, in the reference domain
    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(posedge ref_clk) #100;
        reg_wr = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(posedge ref_clk) #100;
        reg_wr = 1'b0;
        $display("write %0d %0d at %0d", address, data, cycle);
    endtask

    task automatic read(input logic [3:0] address, input string name);
        @(posedge ref_clk) #100;
        reg_addr = address;
        #1 $display("%s = %0d", name, reg_rdata);
    endtask

    task automatic show_status(input string when);
        read(STATUS, {when, "_status"});
        read(BAND, {when, "_band"});
        read(ICP, {when, "_icp"});
        read(RSEL, {when, "_rsel"});
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic set_manual_codes(input logic [7:0] control);
        write(CTRL, REFERENCE | MANUAL);
        write(BAND, 8'd7);
        write(ICP, 8'd20);
        write(RSEL, 8'd1);
        write(CTRL, control | MANUAL);
    endtask

    // an accepted code write in lock: the flag must fall before the code moves
    task automatic code_write_in_lock(input logic [3:0] address, input logic [7:0] data, input string name);
        realtime edge_time;
        wait_lock({name, "_before"}, 2000);
        wait_cycles(10);
        @(posedge ref_clk) #100;
        reg_wr = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(posedge ref_clk);
        edge_time = $realtime;
        #100 reg_wr = 1'b0;
        wait_cycles(3);
        $display("%s_fall_ps = %0d", name, lock_fall - edge_time);
        $display("%s_move_ps = %0d", name, code_move - edge_time);
        show_status(name);
    endtask

    task automatic wait_lock(input string when, input int limit);
        fork : waiting
            wait (lock === 1'b1);
            begin
                wait_cycles(limit);
                $display("ERROR no lock %s within %0d cycles", when, limit);
            end
        join_any
        disable waiting;
        $display("%s_lock_cycle = %0d", when, cycle);
    endtask

    initial begin
        #(4 * REF_PERIOD + 300) rst_n = 1'b1;
        wait_cycles(4);

        case (SCENARIO)

            // cold start and calibration
            1: begin
                write(CTRL, RUN);
                $display("enable_cycle = %0d", cycle);
                wait_lock("start", 20000);
                wait_cycles(100);
                show_status("locked");
            end

            // loss of lock by a count miss, then by four cycles out of the window
            2: begin
                write(CTRL, RUN);
                wait_lock("start", 20000);
                wait_cycles(100);
                show_status("locked");
                $display("miss_cycle = %0d", cycle);
                core.skip = 1;
                wait_cycles(4);
                show_status("after_miss");
                wait_lock("after_miss", 2000);
                wait_cycles(100);
                $display("short_out_cycle = %0d", cycle);
                @(negedge ref_clk) core.window_out = 1'b1;
                wait_cycles(3);
                @(negedge ref_clk) core.window_out = 1'b0;
                wait_cycles(50);
                show_status("after_three_out");
                $display("long_out_cycle = %0d", cycle);
                @(negedge ref_clk) core.window_out = 1'b1;
                wait_cycles(4);
                @(negedge ref_clk) core.window_out = 1'b0;
                wait_cycles(4);
                show_status("after_four_out");
                wait_lock("after_four_out", 2000);
                wait_cycles(20);
                show_status("relocked");
            end

            // the reference stops in lock and returns
            3: begin
                write(CTRL, RUN);
                wait_lock("start", 20000);
                wait_cycles(100);
                show_status("locked");
                @(posedge ref_clk) #(REF_PERIOD / 4);
                $display("stop_time = %0d", $realtime);
                ref_running = 1'b0;
                #(100 * REF_PERIOD);
                $display("stopped_pen = %0d", pen);
                $display("stopped_hold = %0d", hold);
                $display("stopped_lock = %0d", lock);
                ref_running = 1'b1;
                $display("return_cycle = %0d", cycle);
                wait_cycles(10);
                show_status("returned");
                wait_lock("returned", 2000);
                wait_cycles(20);
                show_status("relocked");
            end

            // the reference stops during the band search or a gain count, in either mode
            4: begin
                if (MANUAL_MODE) begin
                    set_manual_codes(RUN);
                    wait_lock("manual", 20000);
                    wait_cycles(20);
                    show_status("manual");
                    write(CTRL, RUN | MANUAL | CAL_START);
                end else begin
                    write(CTRL, RUN);
                end
                if (PAUSE_STEP == 0)
                    wait (pre == 2'd2 && hold === 1'b1 && rstn === 1'b1);
                else
                    wait (pre == 2'd1 && hold === 1'b1 && rstn === 1'b1);
                wait_cycles(300);
                $display("stop_cycle = %0d", cycle);
                ref_running = 1'b0;
                #(100 * REF_PERIOD);
                ref_running = 1'b1;
                $display("return_cycle = %0d", cycle);
                wait_cycles(4);
                show_status("returned");
                wait_lock("returned", 20000);
                wait_cycles(20);
                show_status("relocked");
            end

            // standby with refreshes, then back
            5: begin
                write(CTRL, RUN);
                wait_lock("start", 20000);
                wait_cycles(100);
                show_status("locked");
                write(CTRL, RUN | STANDBY);
                $display("standby_cycle = %0d", cycle);
                wait_cycles(3 * REFRESH_CYCLES);
                show_status("standby");
                write(CTRL, RUN | STANDBY | CAL_START);
                show_status("refused");
                write(STATUS, 8'h20);
                write(CTRL, RUN);
                $display("exit_cycle = %0d", cycle);
                wait_lock("exit", 2000);
                wait_cycles(20);
                show_status("resumed");
            end

            // refused and accepted writes
            6: begin
                write(CTRL, RUN);
                wait_lock("start", 20000);
                show_status("locked");
                write(BAND, 8'd3);
                show_status("code_in_automatic");
                write(STATUS, 8'h20);
                show_status("cleared");
                write(CTRL, RUN | MANUAL);
                write(BAND, 8'd4);
                write(ICP, 8'd21);
                write(RSEL, 8'd2);
                show_status("manual");
                write(CTRL, RUN | STANDBY | CAL_START);
                show_status("cal_start_with_standby");
            end

            // manual codes, then a calibration on cal_start
            7: begin
                write(BAND, 8'd7);
                show_status("before_manual");
                write(CTRL, REFERENCE | MANUAL);
                write(BAND, 8'd7);
                write(ICP, 8'd20);
                write(RSEL, 8'd1);
                write(CTRL, RUN | MANUAL);
                wait_lock("manual", 20000);
                wait_cycles(20);
                show_status("manual");
                $display("cal_start_cycle = %0d", cycle);
                write(CTRL, RUN | MANUAL | CAL_START);
                wait_cycles(20);
                show_status("calibrating");
                wait_lock("calibrated", 20000);
                wait_cycles(20);
                show_status("calibrated");
            end

            // a calibration that must fail
            8: begin
                write(CTRL, RUN);
                wait_cycles(8000);
                show_status("failed");
                $display("lock_seen = %0d", lock_seen);
            end

            // a reacquisition that cannot lock, in either mode
            9: begin
                if (MANUAL_MODE)
                    set_manual_codes(RUN);
                else
                    write(CTRL, RUN);
                wait_lock("start", 20000);
                wait_cycles(100);
                show_status("locked");
                $display("unreachable_cycle = %0d", cycle);
                core.unreachable = 1'b1;
                wait_cycles(ACQUIRE_TIMEOUT_CYCLES + 100);
                show_status("timed_out");
                if (MANUAL_MODE) begin
                    wait_cycles(2000);
                    show_status("waiting");
                    $display("cal_start_cycle = %0d", cycle);
                    write(CTRL, RUN | MANUAL | CAL_START);
                end
                wait (pre == 2'd2 && hold === 1'b1 && rstn === 1'b1);
                $display("search_cycle = %0d", cycle);
                core.unreachable = 1'b0;
                wait_lock("recalibrated", 20000);
                wait_cycles(20);
                show_status("recalibrated");
                write(STATUS, ACQ_FAIL);
                show_status("cleared");
            end

            // flag against out-of-window comparisons, then code writes in manual mode
            10: begin
                set_manual_codes(RUN);
                wait_lock("start", 20000);
                wait_cycles(100);
                @(posedge ref_clk) #200;
                $display("out_time = %0d", $realtime);
                $display("out_cycle = %0d", cycle);
                core.window_out = 1'b1;
                wait_cycles(OUT_CYCLES);
                #200 core.window_out = 1'b0;
                wait_cycles(8);
                $display("out_fall_ps = %0d", lock_fall);
                show_status("after_out");
                code_write_in_lock(BAND, 8'd6, "band_write");
                code_write_in_lock(ICP, 8'd22, "icp_write");
                code_write_in_lock(RSEL, 8'd2, "rsel_write");
                wait_lock("written", 2000);
                wait_cycles(20);
                show_status("written");
            end

            default: $display("ERROR unknown scenario %0d", SCENARIO);
        endcase

        $display("end_cycle = %0d", cycle);
        $display("DONE");
        $finish;
    end

endmodule
