// PLL control logic

module pll_ctrl
    import trim_table::*;
#(
    // Times from a discharged state at the slowest corner (start-up bench at ss: the swing reference's line
    // 5.08 us, C1 3.36 us), with 25 % margin. The enlarged swing reference now settles in 2.1 us and the
    // window middle's line in 2.66 us, so the wake keeps more margin. C1 settles within the wake, so only
    // the preset's settling follows the trim.
    parameter int WAKE_NS = 6350,
    parameter int C1_NS = 4200,                     // C1 within 1 mV of the middle preset, from the wake's start
    parameter int RING_WAKE_NS = 51,                // ring_start limit
    parameter int PRESET_SETTLE_NS = 51,            // preset_settle limit
    parameter int BAND_WINDOW = 128,
    parameter int BAND_MISS = 10,                   // half the widest band span (15 %) of the window
    parameter int GAIN_COUNT_WINDOW = GAIN_WINDOW,  // a power of two up to GAIN_WINDOW
    parameter int LOCK_CYCLES = 32,
    parameter int FLAG_CYCLES = 2,
    parameter int LOSS_CYCLES = 4,
    parameter int ACQUIRE_TIMEOUT_CYCLES = 4096,
    parameter int REFRESH_CYCLES = 32768,           // 105 to 131 us, half C1's droop budget at 0.50 V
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
    localparam int CODES = 8;

    // The trim table holds for a 1024-cycle count. A shorter power-of-two window is scaled up to it.
    localparam int GAIN_SHIFT = $clog2(GAIN_WINDOW / GAIN_COUNT_WINDOW);

    localparam logic [1:0] PRE_NONE = 2'd0;
    localparam logic [1:0] PRE_LOWER = 2'd1;
    localparam logic [1:0] PRE_MIDDLE = 2'd2;
    localparam logic [1:0] PRE_UPPER = 2'd3;

    typedef logic [CODES*TIMER_BITS-1:0] wait_table_t;

    // Round each wait up to whole reference cycles for every reference code, and to at least least[code].
    // The reference runs at 250 MHz + 62.5 MHz * k / 7, which is (3500 + 125 k) / 14000 cycles a ns.
    function automatic wait_table_t in_cycles(input int nanoseconds, input wait_table_t least);
        wait_table_t table_cycles;
        longint      cycles;
        for (int code = 0; code < CODES; code++) begin
            // A wait already covered (C1_NS below WAKE_NS) is none, and the comparison below is kept to
            // non-negative counts, since Icarus compares a negative longint with the table's slice unsigned.
            cycles = nanoseconds > 0 ? (longint'(nanoseconds) * (3500 + 125 * code) + 13999) / 14000 : 0;
            table_cycles[code*TIMER_BITS +: TIMER_BITS] =
                cycles > longint'(least[code*TIMER_BITS +: TIMER_BITS]) ? TIMER_BITS'(cycles)
                                                                         : least[code*TIMER_BITS +: TIMER_BITS];
        end
        return table_cycles;
    endfunction

    // waits by reference code
    // C1 holds its charge while hold is set, so the rest after the trim counts from the wake's end.
    localparam wait_table_t ONE_CYCLE = {CODES{TIMER_BITS'(1)}};
    localparam wait_table_t WAKE_WAIT = in_cycles(WAKE_NS, ONE_CYCLE);
    localparam wait_table_t RING_WAKE_WAIT = in_cycles(RING_WAKE_NS, ONE_CYCLE);
    localparam wait_table_t PRESET_WAIT = in_cycles(PRESET_SETTLE_NS, ONE_CYCLE);
    localparam wait_table_t C1_REST_WAIT = in_cycles(C1_NS - WAKE_NS, PRESET_WAIT);

    // the longest wait, at the fastest reference, must fit the timer
    localparam int LONGEST_NS = WAKE_NS > C1_NS ? WAKE_NS : C1_NS;

    if ((longint'(LONGEST_NS) * 4375 + 13999) / 14000 >= longint'(2 ** TIMER_BITS)) begin : too_long
        $error("WAKE_NS or C1_NS overflows the wait timer");
    end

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
    logic                  code_write;

    logic [TIMER_BITS-1:0] wake_cycles;
    logic [TIMER_BITS-1:0] ring_wake_cycles;
    logic [COUNT_BITS-1:0] preset_cycles;
    logic [TIMER_BITS-1:0] c1_rest_cycles;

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
    logic                  lock_flag;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [REFRESH_BITS-1:0] refresh_timer;
    logic [COUNT_BITS-1:0] low_count;
    logic                  gain_start;
    logic                  cal_pending;
    logic                  cal_interrupted;
    logic                  cal_done;
    logic                  cal_fail;
    logic                  acq_fail_set;
    logic                  lol;
    logic                  quiet;
    logic                  refreshing;
    logic                  ring_off;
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
        .acq_fail_set(acq_fail_set),
        .enable(enable), .standby(standby), .cal_start(cal_start), .manual(manual), .gate(gate),
        .fref_code(fref_code), .band(band), .icp(ic), .rs(rs), .code_write(code_write)
    );

    band_decode thermometer (.band(band), .keep(c));

    // waits at the selected reference
    assign wake_cycles = WAKE_WAIT[fref_code*TIMER_BITS +: TIMER_BITS];
    assign ring_wake_cycles = RING_WAKE_WAIT[fref_code*TIMER_BITS +: TIMER_BITS];
    assign preset_cycles = COUNT_BITS'(PRESET_WAIT[fref_code*TIMER_BITS +: TIMER_BITS]);
    assign c1_rest_cycles = C1_REST_WAIT[fref_code*TIMER_BITS +: TIMER_BITS];

    // frequency counts
    assign measure_enable = state == SEARCH || state == GAIN_LOW || state == GAIN_HIGH;
    assign measure_start = search_measure || gain_start;
    assign measure_window = state == SEARCH ? COUNT_BITS'(BAND_WINDOW) : COUNT_BITS'(GAIN_COUNT_WINDOW);

    fb_meter #(.WIDTH(COUNT_BITS)) meter (
        .clock(ref_clk), .rst_n(rst_sync_n), .enable(measure_enable), .start(measure_start),
        .settle(preset_cycles), .window(measure_window), .count(fb_count), .done(measured),
        .result(measure_result)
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

    lock_detect #(
        .WIDTH(COUNT_BITS), .LOCK_CYCLES(LOCK_CYCLES), .FLAG_CYCLES(FLAG_CYCLES), .LOSS_CYCLES(LOSS_CYCLES)
    ) detector (
        .clock(ref_clk), .rst_n(rst_sync_n), .enable(state == ACQUIRE || state == LOCKED),
        .show(state == LOCKED), .drop(code_write), .count(fb_count), .inwin(inwin_sync), .inwin_now(inwin),
        .lock(lock_found), .loss(lock_lost), .flag(lock_flag)
    );

    // The watchdog clears lock at once, without waiting for a reference edge.
    assign lock = lock_flag && !missing;

    assign watched = calibrating || state == ACQUIRE || state == LOCKED;
    assign calibrating = state == SEARCH || state == GAIN_LOW || state == GAIN_HIGH || state == TRIM;
    assign ref_lost_set = missing_sync && state == RECOVER_HOLD;
    assign acq_fail_set = state == ACQUIRE && timer == TIMER_BITS'(1) && !lock_found;
    assign output_allowed = !quiet && !refreshing && !ring_off && !(lol && gate);

    // sequencer
    always_ff @(posedge ref_clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            state           <= OFF;
            timer           <= '0;
            refresh_timer   <= '0;
            low_count       <= '0;
            gain_start      <= 1'b0;
            cal_pending     <= 1'b0;
            cal_interrupted <= 1'b0;
            cal_done        <= 1'b0;
            cal_fail        <= 1'b0;
            lol             <= 1'b0;
            quiet           <= 1'b1;
            refreshing      <= 1'b0;
            ring_off        <= 1'b1;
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
                if (calibrating)
                    cal_interrupted <= 1'b1;

            end else case (state)

                // wake the bias with C1 charging, the ring for the last part
                OFF: begin
                    state <= WAKE;
                    timer <= wake_cycles - 1'b1;
                end
                WAKE:
                    if (timer == 0) begin
                        ring_off <= 1'b0;
                        if (cal_pending || cal_interrupted || (!manual && !cal_done)) begin
                            state <= SEARCH;
                        end else begin
                            state <= PRECHARGE;
                            timer <= c1_rest_cycles - 1'b1;
                        end
                    end

                // band search at the middle preset
                SEARCH: begin
                    cal_pending     <= 1'b0;
                    cal_interrupted <= 1'b0;
                    cal_done        <= 1'b0;
                    cal_fail        <= 1'b0;
                    lol             <= 1'b0;
                    quiet           <= 1'b1;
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

                // codes from the gain; C1 follows the middle preset for the rest of its settling
                TRIM:
                    if (trim_valid) begin
                        state    <= PRECHARGE;
                        timer    <= c1_rest_cycles - 1'b1;
                        cal_done <= 1'b1;
                    end else begin
                        state    <= FAILED;
                        cal_fail <= 1'b1;
                    end
                PRECHARGE:
                    if (timer == 0)
                        state <= RESTART;

                // divider restart, then acquisition
                RESTART: begin
                    state <= ACQUIRE;
                    timer <= TIMER_BITS'(ACQUIRE_TIMEOUT_CYCLES);
                end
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
                    end else if (acq_fail_set && !manual) begin
                        // Calibrate again with the output off, since the codes no longer reach lock.
                        state <= SEARCH;
                    end

                // lock held until a count miss or too many cycles out of the window
                LOCKED:
                    if (cal_pending)
                        state <= SEARCH;
                    else if (lock_lost) begin
                        state <= EXIT_WAKE;
                        timer <= ring_wake_cycles - 1'b1;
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
                        timer <= ring_wake_cycles - 1'b1;
                    end else if (refresh_timer == 0) begin
                        state      <= EXIT_WAKE;
                        timer      <= ring_wake_cycles - 1'b1;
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
                        if (cal_interrupted || (!manual && !cal_done)) begin
                            state <= SEARCH;
                        end else begin
                            state <= EXIT_WAKE;
                            timer <= ring_wake_cycles - 1'b1;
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
            // The ring's tails stay off while their filters settle, and the ring starts for the last part.
            WAKE: begin
                en_next   = timer < ring_wake_cycles;
                wake_next = 1'b1;
                hold_next = 1'b0;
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
        end

    // the watchdog acts without a reference edge
    assign pen = pen_state && !missing;
    assign hold = hold_state || missing;

endmodule
