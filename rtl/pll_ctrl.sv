// PLL control logic

module pll_ctrl
    import trim_table::*;
#(
    parameter int WAKE_CYCLES = 64,
    parameter int RING_WAKE_CYCLES = 16,
    parameter int PRESET_SETTLE_CYCLES = 16,        // preset_settle limit, 51 ns at 312.5 MHz
    parameter int BAND_WINDOW = 128,
    parameter int BAND_MISS = 10,                   // half the widest band span (15 %) of the window
    parameter int GAIN_COUNT_WINDOW = GAIN_WINDOW,  // a power of two up to GAIN_WINDOW
    parameter int C1_WAIT_CYCLES = 1536,            // C1 settles in 2 to 4.6 us with hold clear
    parameter int LOCK_CYCLES = 32,
    parameter int LOSS_CYCLES = 4,
    parameter int REFRESH_CYCLES = 65536,           // 0.21 to 0.26 ms, before any droop figure of C1
    parameter int WATCHDOG_FB_CYCLES = 4
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    // host bus
    input  logic        reg_wr,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,

    // from the core
    input  logic        fb,
    input  logic        inwin,

    // to the core
    output logic        en,
    output logic        wake,
    output logic        pen,
    output logic        oen,
    output logic        pd,
    output logic [15:1] c,
    output logic [4:0]  ic,
    output logic [1:0]  rs,
    output logic        hold,
    output logic [1:0]  pre,
    output logic        rstn,

    // to the fabric
    output logic        lock
);

    localparam int COUNT_BITS = 12;
    localparam int TIMER_BITS = 16;
    localparam int REFRESH_BITS = $clog2(REFRESH_CYCLES + 1);

    // The trim table holds for a 1024-cycle count. A shorter power-of-two window is scaled up to it.
    localparam int GAIN_SHIFT = $clog2(GAIN_WINDOW / GAIN_COUNT_WINDOW);

    localparam logic [1:0] PRE_NONE = 2'd0;
    localparam logic [1:0] PRE_LOWER = 2'd1;
    localparam logic [1:0] PRE_MIDDLE = 2'd2;
    localparam logic [1:0] PRE_UPPER = 2'd3;

    typedef enum logic [3:0] {
        OFF, WAKE, SEARCH, GAIN_LOW, GAIN_HIGH, TRIM, PRECHARGE, RESTART, ACQUIRE, LOCKED,
        FAILED, STANDBY, EXIT_WAKE, RECOVER_HOLD, RECOVER_CLEAR
    } state_t;

    logic rst_sync_n;

    logic [COUNT_BITS-1:0] fb_gray;
    logic [COUNT_BITS-1:0] fb_count;
    logic                  inwin_sync;
    logic                  missing;
    logic                  missing_sync;
    logic                  armed;

    logic                  enable;
    logic                  standby;
    logic                  cal_start;
    logic                  manual;
    logic                  gate;
    logic [2:0]            fref_code;
    logic [3:0]            band;

    logic                  measure_enable;
    logic                  measure_start;
    logic [COUNT_BITS-1:0] measure_window;
    logic                  measured;
    logic [COUNT_BITS-1:0] measure_result;
    logic                  search_measure;
    logic [3:0]            search_band;
    logic                  search_done;
    logic                  search_fail;

    logic signed [DIFFERENCE_BITS-1:0] difference;
    logic                              trim_valid;
    logic [1:0]                        trim_rs;
    logic [4:0]                        trim_icp;

    logic                  lock_found;
    logic                  lock_lost;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [REFRESH_BITS-1:0] refresh_timer;
    logic [COUNT_BITS-1:0] low_count;
    logic                  gain_start;
    logic                  cal_pending;
    logic                  cal_done;
    logic                  cal_fail;
    logic                  lol;
    logic                  quiet;
    logic                  refreshing;
    logic                  ring_off;
    logic                  lock_state;
    logic                  ref_lost_set;
    logic                  calibrating;
    logic                  watched;
    logic                  output_allowed;

    // reset
    reset_sync reset (.clock(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_sync_n));

    // fb domain
    gray_counter #(.WIDTH(COUNT_BITS)) fb_counter (.clock(fb), .rst_n(rst_sync_n), .gray(fb_gray));
    watchdog #(.FB_CYCLES(WATCHDOG_FB_CYCLES)) reference_watch (
        .ref_clk(ref_clk), .fb(fb), .clear(!armed), .missing(missing)
    );

    // crossings into the reference domain
    count_sync #(.WIDTH(COUNT_BITS)) fb_crossing (
        .clock(ref_clk), .rst_n(rst_sync_n), .gray(fb_gray), .count(fb_count)
    );
    synchroniser #(.WIDTH(1), .FALLING(1)) inwin_crossing (
        .clock(ref_clk), .rst_n(rst_sync_n), .in(inwin), .out(inwin_sync)
    );
    synchroniser #(.WIDTH(1)) missing_crossing (
        .clock(ref_clk), .rst_n(rst_sync_n), .in(missing), .out(missing_sync)
    );

    // registers
    pll_regs registers (
        .clock(ref_clk), .rst_n(rst_sync_n),
        .reg_wr(reg_wr), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .calibrating(calibrating),
        .band_write(state == SEARCH), .band_found(search_band),
        .trim_write(state == TRIM && trim_valid), .icp_found(trim_icp), .rs_found(trim_rs),
        .lock(lock), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail), .ref_lost_set(ref_lost_set),
        .enable(enable), .standby(standby), .cal_start(cal_start), .manual(manual), .gate(gate),
        .fref_code(fref_code), .band(band), .icp(ic), .rs(rs)
    );

    band_decode thermometer (.band(band), .keep(c));

    // frequency counts
    assign measure_enable = state == SEARCH || state == GAIN_LOW || state == GAIN_HIGH;
    assign measure_start = search_measure || gain_start;
    assign measure_window = state == SEARCH ? COUNT_BITS'(BAND_WINDOW) : COUNT_BITS'(GAIN_COUNT_WINDOW);

    fb_meter #(.WIDTH(COUNT_BITS), .SETTLE_CYCLES(PRESET_SETTLE_CYCLES)) meter (
        .clock(ref_clk), .rst_n(rst_sync_n), .enable(measure_enable), .start(measure_start),
        .window(measure_window), .count(fb_count), .done(measured), .result(measure_result)
    );

    band_search #(.WIDTH(COUNT_BITS), .WINDOW(BAND_WINDOW), .MISS_LIMIT(BAND_MISS)) search (
        .clock(ref_clk), .rst_n(rst_sync_n), .enable(state == SEARCH), .measure(search_measure),
        .measured(measured && state == SEARCH), .count(measure_result), .band(search_band),
        .done(search_done), .fail(search_fail)
    );

    // gain from the quarter presets
    assign difference = ($signed({1'b0, measure_result}) - $signed({1'b0, low_count})) <<< GAIN_SHIFT;

    trim trimmer (
        .difference(difference), .fref_code(fref_code), .valid(trim_valid), .rs(trim_rs), .icp(trim_icp)
    );

    lock_detect #(.WIDTH(COUNT_BITS), .LOCK_CYCLES(LOCK_CYCLES), .LOSS_CYCLES(LOSS_CYCLES)) detector (
        .clock(ref_clk), .rst_n(rst_sync_n), .enable(state == ACQUIRE || state == LOCKED),
        .count(fb_count), .inwin(inwin_sync), .lock(lock_found), .loss(lock_lost)
    );

    // The watchdog clears lock at once, without waiting for a reference edge.
    assign lock = lock_state && !missing;

    assign watched = calibrating || state == ACQUIRE || state == LOCKED;
    assign calibrating = state == SEARCH || state == GAIN_LOW || state == GAIN_HIGH || state == TRIM;
    assign ref_lost_set = missing_sync && state == RECOVER_HOLD;
    assign output_allowed = !quiet && !refreshing && !ring_off && !(lol && gate);

    // sequencer
    always_ff @(posedge ref_clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            state         <= OFF;
            timer         <= '0;
            refresh_timer <= '0;
            low_count     <= '0;
            gain_start    <= 1'b0;
            cal_pending   <= 1'b0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            lol           <= 1'b0;
            quiet         <= 1'b1;
            refreshing    <= 1'b0;
            ring_off      <= 1'b1;
        end else begin
            gain_start <= 1'b0;
            if (timer != 0)
                timer <= timer - 1'b1;
            if (cal_start)
                cal_pending <= 1'b1;
            if (!standby)
                refreshing <= 1'b0;

            if (!enable) begin
                state      <= OFF;
                lol        <= 1'b0;
                quiet      <= 1'b1;
                refreshing <= 1'b0;
                ring_off   <= 1'b1;

            // a reference pause seen by the watchdog
            end else if (missing_sync && watched) begin
                state <= RECOVER_HOLD;

            end else case (state)

                // wake the bias and the ring
                OFF: begin
                    state <= WAKE;
                    timer <= TIMER_BITS'(WAKE_CYCLES - 1);
                end
                WAKE:
                    if (timer == 0) begin
                        ring_off <= 1'b0;
                        if (cal_pending || (!manual && !cal_done)) begin
                            state <= SEARCH;
                        end else begin
                            state <= PRECHARGE;
                            timer <= TIMER_BITS'(C1_WAIT_CYCLES - 1);
                        end
                    end

                // band search at the middle preset
                SEARCH: begin
                    cal_pending <= 1'b0;
                    cal_done    <= 1'b0;
                    cal_fail    <= 1'b0;
                    lol         <= 1'b0;
                    quiet       <= 1'b1;
                    if (search_done) begin
                        if (search_fail) begin
                            state    <= FAILED;
                            cal_fail <= 1'b1;
                        end else begin
                            state      <= GAIN_LOW;
                            gain_start <= 1'b1;
                        end
                    end
                end

                // gain count at the quarter presets
                GAIN_LOW:
                    if (measured) begin
                        low_count  <= measure_result;
                        state      <= GAIN_HIGH;
                        gain_start <= 1'b1;
                    end
                GAIN_HIGH:
                    if (measured) begin
                        state <= TRIM;
                    end

                // codes from the gain; C1 follows the middle preset before it is released
                TRIM:
                    if (trim_valid) begin
                        state    <= PRECHARGE;
                        timer    <= TIMER_BITS'(C1_WAIT_CYCLES - 1);
                        cal_done <= 1'b1;
                    end else begin
                        state    <= FAILED;
                        cal_fail <= 1'b1;
                    end
                PRECHARGE:
                    if (timer == 0)
                        state <= RESTART;

                // divider restart, then acquisition
                RESTART:
                    state <= ACQUIRE;
                ACQUIRE:
                    if (cal_pending)
                        state <= SEARCH;
                    else if (standby && (!refreshing || lock_found)) begin
                        state         <= STANDBY;
                        refresh_timer <= REFRESH_BITS'(REFRESH_CYCLES - 1);
                        refreshing    <= 1'b0;
                    end else if (lock_found) begin
                        state <= LOCKED;
                        lol   <= 1'b0;
                        quiet <= 1'b0;
                    end

                // lock held until a count miss or too many cycles out of the window
                LOCKED:
                    if (cal_pending)
                        state <= SEARCH;
                    else if (lock_lost) begin
                        state <= EXIT_WAKE;
                        timer <= TIMER_BITS'(RING_WAKE_CYCLES - 1);
                        lol   <= 1'b1;
                    end else if (standby) begin
                        state         <= STANDBY;
                        refresh_timer <= REFRESH_BITS'(REFRESH_CYCLES - 1);
                    end

                // standby keeps the codes, with a relock every refresh interval
                // A refresh goes back to standby as soon as it locks, so the output never turns on.
                STANDBY: begin
                    ring_off <= 1'b1;
                    if (refresh_timer != 0)
                        refresh_timer <= refresh_timer - 1'b1;
                    if (!standby) begin
                        state <= EXIT_WAKE;
                        timer <= TIMER_BITS'(RING_WAKE_CYCLES - 1);
                    end else if (refresh_timer == 0) begin
                        state      <= EXIT_WAKE;
                        timer      <= TIMER_BITS'(RING_WAKE_CYCLES - 1);
                        refreshing <= 1'b1;
                    end
                end
                EXIT_WAKE:
                    if (timer == 0) begin
                        state    <= RESTART;
                        ring_off <= 1'b0;
                    end

                // nearest band kept, no lock
                FAILED:
                    if (cal_pending)
                        state <= SEARCH;

                // Take pen off and set hold before the watchdog is cleared, so pen cannot glitch.
                RECOVER_HOLD:
                    state <= RECOVER_CLEAR;
                RECOVER_CLEAR:
                    if (!missing_sync) begin
                        if (manual || cal_done) begin
                            state <= EXIT_WAKE;
                            timer <= TIMER_BITS'(RING_WAKE_CYCLES - 1);
                        end else begin
                            state <= SEARCH;
                        end
                    end

                default: state <= OFF;
            endcase
        end

    // core pins, one cycle behind the state
    logic       pd_next, en_next, wake_next, pen_next, oen_next, hold_next, rstn_next, armed_next;
    logic [1:0] pre_next;
    logic       pen_state;
    logic       hold_state;

    always_comb begin
        pd_next    = 1'b0;
        en_next    = 1'b1;
        wake_next  = 1'b0;
        pen_next   = 1'b0;
        oen_next   = 1'b0;
        hold_next  = 1'b1;
        pre_next   = PRE_NONE;
        rstn_next  = 1'b0;
        armed_next = 1'b0;
        case (state)
            OFF: begin
                pd_next   = 1'b1;
                en_next   = 1'b0;
                hold_next = 1'b0;
            end
            WAKE: begin
                wake_next = 1'b1;
                pre_next  = PRE_MIDDLE;
            end
            SEARCH: begin
                pre_next   = PRE_MIDDLE;
                rstn_next  = 1'b1;
                armed_next = 1'b1;
            end
            GAIN_LOW: begin
                pre_next   = PRE_LOWER;
                rstn_next  = 1'b1;
                armed_next = 1'b1;
            end
            GAIN_HIGH, TRIM: begin
                pre_next   = PRE_UPPER;
                rstn_next  = 1'b1;
                armed_next = 1'b1;
            end
            PRECHARGE: begin
                hold_next = 1'b0;
                pre_next  = PRE_MIDDLE;
            end
            RESTART: begin
                hold_next = 1'b0;
                oen_next  = output_allowed;
            end
            ACQUIRE, LOCKED: begin
                hold_next  = 1'b0;
                pen_next   = 1'b1;
                rstn_next  = 1'b1;
                oen_next   = output_allowed;
                armed_next = 1'b1;
            end
            FAILED:
                pre_next = PRE_MIDDLE;
            STANDBY:
                en_next = 1'b0;
            EXIT_WAKE: begin
                wake_next = ring_off;
                oen_next  = output_allowed;
            end
            RECOVER_HOLD: begin
                oen_next   = output_allowed;
                armed_next = 1'b1;
            end
            RECOVER_CLEAR:
                oen_next = output_allowed;
            default: ;
        endcase
    end

    always_ff @(posedge ref_clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            pd         <= 1'b1;
            en         <= 1'b0;
            wake       <= 1'b0;
            pen_state  <= 1'b0;
            oen        <= 1'b0;
            hold_state <= 1'b0;
            pre        <= PRE_NONE;
            rstn       <= 1'b0;
            armed      <= 1'b0;
            lock_state <= 1'b0;
        end else begin
            pd         <= pd_next;
            en         <= en_next;
            wake       <= wake_next;
            pen_state  <= pen_next;
            oen        <= oen_next;
            hold_state <= hold_next;
            pre        <= pre_next;
            rstn       <= rstn_next;
            armed      <= armed_next;
            lock_state <= state == LOCKED;
        end

    // the watchdog acts without a reference edge
    assign pen = pen_state && !missing;
    assign hold = hold_state || missing;

endmodule
