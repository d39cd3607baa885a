module julock_ctrl #(
    parameter int BIAS_CYCLES = 64,
    parameter int PRESET_CYCLES = 13,
    parameter int BAND_CYCLES = 5,
    parameter int CAL_WINDOW = 128,
    parameter int WINDOW = 32,
    parameter int HANDBACK_TIMEOUT = 8,
    parameter int MIN_DIFFERENCE = 32,
    parameter int ACQUIRE_WINDOWS = 16,
    parameter int LOCK_WINDOWS = 4,
    parameter int RESTART_CYCLES = 2,
    parameter int WATCHDOG = 64,
    parameter int TRACK_SETTLE = 25
) (
    input  logic       \ref ,
    input  logic       rst_n,
    input  logic       fpre,
    input  logic       fb,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       en,
    output logic       pre,
    output logic [1:0] sel,
    output logic       div_rst,
    output logic       clr,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic [2:0] p,
    output logic [1:0] s,
    output logic       lock,
    output logic       lol,
    output logic       trk_en,
    output logic       trk_pre
);

    localparam int COUNT_BITS = 12;

    // preset taps as decoded by vpre
    localparam logic [1:0] TAP_LOW = 2'b00;
    localparam logic [1:0] TAP_MID = 2'b01;
    localparam logic [1:0] TAP_HIGH = 2'b10;

    // the stored gain G = round(512 g) gives code round(1368 / G) - 6 (2.671875 times 512, the
    // trim rule of julock/trim.py), and round(1368 / G) reaches u while G <= 2736 / (2u - 1);
    // comparisons stand in for a divider
    localparam int GAIN_RANGE = 2736;
    localparam int FIXED_UNITS = 6;

    function automatic logic [7:0] gain_limit(input int units);
        return 8'(GAIN_RANGE / (2 * units - 1));
    endfunction

    // exact codes from -0.5 to 15.5
    function automatic logic gain_in_range(input logic [7:0] gain);
        return gain <= gain_limit(FIXED_UNITS) && gain > gain_limit(FIXED_UNITS + 16);
    endfunction

    function automatic logic [3:0] trim_code(input logic [7:0] gain);
        logic [3:0] code;
        code = 4'd0;
        for (int units = FIXED_UNITS + 1; units <= FIXED_UNITS + 15; units++) begin
            if (gain <= gain_limit(units)) begin
                code = code + 4'd1;
            end
        end
        return code;
    endfunction

    localparam logic [6:0] QUIET_START = 7'd1;

    function automatic logic [6:0] quiet_step(input logic [6:0] state);
        return {state[5:0], state[6] ^ state[5]};
    endfunction

    function automatic logic [6:0] quiet_after(input int steps);
        logic [6:0] state;
        state = QUIET_START;
        for (int index = 0; index < steps; index++) state = quiet_step(state);
        return state;
    endfunction

    localparam logic [6:0] QUIET_END = quiet_after(WATCHDOG - 1);

    function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] a, input logic [COUNT_BITS-1:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    // reset release on each clock
    logic ref_rst_n, ref_rst_meta;
    always_ff @(posedge \ref or negedge rst_n) begin
        if (!rst_n) begin
            ref_rst_meta <= 1'b0;
            ref_rst_n <= 1'b0;
        end else begin
            ref_rst_meta <= 1'b1;
            ref_rst_n <= ref_rst_meta;
        end
    end

    logic pre_rst_n, pre_rst_meta;
    always_ff @(posedge fpre or negedge rst_n) begin
        if (!rst_n) begin
            pre_rst_meta <= 1'b0;
            pre_rst_n <= 1'b0;
        end else begin
            pre_rst_meta <= 1'b1;
            pre_rst_n <= pre_rst_meta;
        end
    end

    // prescaler domain: window counters
    //
    // The counts are held carry-save (julock_counter) and their start and enable are registered
    // a cycle ahead from the synchronisers, so that the domain closes at the fastest fpre at the
    // slow corner. The falling-edge sample is added a cycle late, so only a flip-flop sits in half
    // a period; the reference domain takes the counts well after that last addition.
    logic run;
    logic run_meta, run_sync, run_last;
    logic window_clear, count_enable, pre_full, fb_full;
    logic fb_meta, fb_sync, fb_armed;
    logic xor_sample, xor_late, xor_clear, xor_count;
    logic [COUNT_BITS-1:0] pre_count, xor_high;
    logic [5:0] fb_edges;
    logic pre_near_top, fb_near_top;
    /* verilator lint_off UNUSEDSIGNAL */
    logic xor_near_top;
    /* verilator lint_on UNUSEDSIGNAL */
    logic pre_next_full, fb_next_full, fb_step;

    // no reset, to avoid a recovery check in half a period; nothing reads the sample before
    // a window has started, by which time it has been taken afresh
    always_ff @(negedge fpre) begin
        xor_sample <= \ref ^ fb;
    end

    assign pre_next_full = !window_clear && (pre_full || (count_enable && pre_near_top));
    assign fb_step = count_enable && fb_armed;
    assign fb_next_full = !window_clear && (fb_full || (fb_step && fb_near_top));

    always_ff @(posedge fpre or negedge pre_rst_n) begin
        if (!pre_rst_n) begin
            run_meta <= 1'b0;
            run_sync <= 1'b0;
            run_last <= 1'b0;
            window_clear <= 1'b0;
            count_enable <= 1'b0;
            pre_full <= 1'b0;
            fb_meta <= 1'b0;
            fb_sync <= 1'b0;
            fb_armed <= 1'b0;
            fb_full <= 1'b0;
            xor_late <= 1'b0;
            xor_clear <= 1'b0;
            xor_count <= 1'b0;
        end else begin
            run_meta <= run;
            run_sync <= run_meta;
            run_last <= run_sync;
            window_clear <= run_meta && !run_sync;
            count_enable <= run_meta && run_sync && !pre_next_full;
            pre_full <= pre_next_full;
            fb_meta <= fb;
            fb_sync <= fb_meta;
            fb_armed <= fb_meta && !fb_sync && !fb_next_full;
            fb_full <= fb_next_full;
            xor_late <= xor_sample;
            xor_clear <= window_clear;
            xor_count <= count_enable;
        end
    end

    julock_counter #(.WIDTH(COUNT_BITS), .GROUP(3)) pre_counter (
        .clk(fpre), .rst_n(pre_rst_n), .clear(window_clear), .step(count_enable),
        .near_top(pre_near_top), .total(pre_count));

    julock_counter #(.WIDTH(6), .GROUP(3)) fb_counter (
        .clk(fpre), .rst_n(pre_rst_n), .clear(window_clear), .step(fb_step),
        .near_top(fb_near_top), .total(fb_edges));

    julock_counter #(.WIDTH(COUNT_BITS), .GROUP(3)) xor_counter (
        .clk(fpre), .rst_n(pre_rst_n), .clear(xor_clear), .step(xor_count && xor_late),
        .near_top(xor_near_top), .total(xor_high));

    // prescaler domain: reference watchdog
    logic ref_meta, ref_sync, ref_rise;
    logic [6:0] ref_quiet;
    logic quiet_top, quiet_next_top;
    logic ref_lost, lost_ack, lost_ack_meta, lost_ack_sync;

    // quiet_top is the quiet count reaching WATCHDOG, a clock ahead. The count is a 7-bit LFSR
    // (x^7 + x^6 + 1, period 127, so WATCHDOG up to 127), one gate deep where a binary count's carry
    // missed setup at the slow corner.
    assign quiet_next_top = !ref_rise && (quiet_top || ref_quiet == QUIET_END);

    always_ff @(posedge fpre or negedge pre_rst_n) begin
        if (!pre_rst_n) begin
            ref_meta <= 1'b0;
            ref_sync <= 1'b0;
            ref_rise <= 1'b0;
            ref_quiet <= QUIET_START;
            quiet_top <= 1'b0;
            ref_lost <= 1'b0;
            lost_ack_meta <= 1'b0;
            lost_ack_sync <= 1'b0;
        end else begin
            ref_meta <= \ref ;
            ref_sync <= ref_meta;
            ref_rise <= ref_meta && !ref_sync;
            lost_ack_meta <= lost_ack;
            lost_ack_sync <= lost_ack_meta;
            quiet_top <= quiet_next_top;
            if (ref_rise) begin
                ref_quiet <= QUIET_START;
            end else if (!quiet_top) begin
                ref_quiet <= quiet_step(ref_quiet);
            end
            if (quiet_top) begin
                ref_lost <= 1'b1;
            end else if (lost_ack_sync) begin
                ref_lost <= 1'b0;
            end
        end
    end

    // reference domain: window hand-back
    logic run_ack_meta, run_ack_sync;
    logic lost_meta, lost_sync;
    always_ff @(posedge \ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            run_ack_meta <= 1'b0;
            run_ack_sync <= 1'b0;
            lost_meta <= 1'b0;
            lost_sync <= 1'b0;
        end else begin
            run_ack_meta <= run_last;
            run_ack_sync <= run_ack_meta;
            lost_meta <= ref_lost;
            lost_sync <= lost_meta;
        end
    end

    typedef enum logic [1:0] {W_IDLE, W_RUN, W_STOP} window_state_t;
    window_state_t window_state;
    logic window_start, window_done, window_seen;
    logic [7:0] window_length, window_timer;
    logic [COUNT_BITS-1:0] count;
    logic [5:0] count_fb;
    logic [COUNT_BITS-1:0] count_xor;

    always_ff @(posedge \ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            window_state <= W_IDLE;
            window_done <= 1'b0;
            window_seen <= 1'b0;
            window_timer <= '0;
            run <= 1'b0;
            count <= '0;
            count_fb <= '0;
            count_xor <= '0;
        end else begin
            window_done <= 1'b0;
            case (window_state)
                W_IDLE: if (window_start) begin
                    run <= 1'b1;
                    window_seen <= 1'b0;
                    window_timer <= window_length - 1'b1;
                    window_state <= W_RUN;
                end
                W_RUN: begin
                    if (run_ack_sync) window_seen <= 1'b1;
                    if (window_timer == 0) begin
                        run <= 1'b0;
                        window_timer <= 8'(HANDBACK_TIMEOUT);
                        window_state <= W_STOP;
                    end else begin
                        window_timer <= window_timer - 1'b1;
                    end
                end
                default: begin
                    // a dead or stalled prescaler reads as zero counts
                    if (window_seen && !run_ack_sync) begin
                        count <= pre_count;
                        count_fb <= fb_edges;
                        count_xor <= xor_high;
                        window_done <= 1'b1;
                        window_state <= W_IDLE;
                    end else if (window_timer == 0) begin
                        count <= '0;
                        count_fb <= '0;
                                    count_xor <= '0;
                        window_done <= 1'b1;
                        window_state <= W_IDLE;
                    end else begin
                        window_timer <= window_timer - 1'b1;
                    end
                end
            endcase
        end
    end

    // registers
    logic enable, cal_request, manual_band, manual_trim, track_enable;
    logic [4:0] ratio, ratio_used;
    logic ratio_pending;
    logic [2:0] band_manual;
    logic [3:0] trim_manual;
    logic lock_flag, lol_flag, cal_done, cal_fail;
    logic [7:0] bad, calibrated;
    logic [7:0] gain [8];
    logic [2:0] band_code;
    logic [3:0] trim_code_used;

    // sequencer
    typedef enum logic [2:0] {S_RESET, S_BIAS, S_CALIBRATE, S_SEARCH, S_ACQUIRE, S_LOCKED, S_FAILED} state_t;
    typedef enum logic [2:0] {P_START, P_SETTLE, P_COUNT, P_DIVIDE, P_STORE, P_PICK, P_RELEASE, P_RESTART} phase_t;
    state_t state;
    phase_t phase;
    logic [7:0] timer;
    logic [1:0] tap;
    logic [COUNT_BITS-1:0] count_low, count_mid;
    logic [2:0] trial, result;
    logic [1:0] step;
    logic [COUNT_BITS-1:0] kept_count, dropped_count;
    logic dropped;
    logic [4:0] windows;
    logic [2:0] good_windows;
    logic [22:0] remainder;
    logic [12:0] divisor;
    logic [8:0] quotient;
    logic [3:0] bit_index;
    logic hold_divider, hold_preset, restart;
    logic [1:0] tap_select;

    // M returns to its preset within TRACK_SETTLE cycles of the end of tracking, so no count
    // window opens outside lock before then
    logic tracking;
    logic [4:0] track_age;
    logic track_settled;
    assign track_settled = track_age == 5'(TRACK_SETTLE);

    logic [COUNT_BITS-1:0] search_target, lock_target, lock_error, edge_error;
    logic window_good, window_lost, window_false, window_idle;
    assign search_target = {3'd0, ratio_used, 4'd0};
    assign lock_target = (ratio_used == 5'd16) ? 12'd256 : 12'd192;
    assign lock_error = distance(count, lock_target);
    assign edge_error = distance({6'd0, count_fb}, 12'(WINDOW));
    assign window_good = lock_error <= 1 && edge_error <= 1 && {count_xor, 3'd0} < {3'd0, count};
    assign window_lost = lock_error > 2 || edge_error > 2;
    assign window_false = {count_xor, 1'b0} > {1'b0, count};
    assign window_idle = window_state == W_IDLE && !window_start && track_settled;

    logic slow;
    logic [2:0] kept;
    assign slow = count < search_target;
    assign kept = slow ? trial : result;

    logic [COUNT_BITS-1:0] difference;
    assign difference = count - count_low;

    logic write_ctrl, write_ratio, write_status, write_band, write_trim;
    assign write_ctrl = we && addr == 4'd0;
    assign write_ratio = we && addr == 4'd1 && wdata >= 8'd12 && wdata <= 8'd16;
    assign write_status = we && addr == 4'd2;
    assign write_band = we && addr == 4'd3;
    assign write_trim = we && addr == 4'd4;

    logic running;
    assign running = state == S_SEARCH || state == S_ACQUIRE || state == S_LOCKED || state == S_FAILED;

    always_ff @(posedge \ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            enable <= 1'b1;
            cal_request <= 1'b0;
            manual_band <= 1'b0;
            manual_trim <= 1'b0;
            track_enable <= 1'b1;
            ratio <= 5'd16;
            ratio_used <= 5'd16;
            ratio_pending <= 1'b0;
            band_manual <= '0;
            trim_manual <= '0;
            lock_flag <= 1'b0;
            lol_flag <= 1'b0;
            lost_ack <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            bad <= '0;
            calibrated <= '0;
            for (int i = 0; i < 8; i++) gain[i] <= '0;
            band_code <= '0;
            trim_code_used <= 4'd8;
            state <= S_RESET;
            phase <= P_START;
            timer <= '0;
            tap <= '0;
            count_low <= '0;
            count_mid <= '0;
            trial <= '0;
            result <= '0;
            step <= '0;
            kept_count <= '0;
            dropped_count <= '0;
            dropped <= 1'b0;
            windows <= '0;
            good_windows <= '0;
            remainder <= '0;
            divisor <= '0;
            quotient <= '0;
            bit_index <= '0;
            window_start <= 1'b0;
            window_length <= 8'(WINDOW);
            hold_divider <= 1'b1;
            hold_preset <= 1'b0;
            restart <= 1'b0;
            tap_select <= TAP_MID;
        end else begin
            window_start <= 1'b0;

            // register writes
            if (write_ctrl) begin
                enable <= wdata[0];
                manual_band <= wdata[2];
                manual_trim <= wdata[3];
                track_enable <= wdata[4];
                if (wdata[1]) cal_request <= 1'b1;
            end
            if (write_ratio) begin
                ratio <= wdata[4:0];
                ratio_pending <= 1'b1;
            end
            if (write_status && wdata[1]) lol_flag <= 1'b0;
            if (write_band) band_manual <= wdata[2:0];
            if (write_trim) trim_manual <= wdata[3:0];
            // the watchdog's flag is acknowledged only once lock is down here, so lock never glitches high
            lost_ack <= lost_sync;
            if (lost_sync) begin
                lol_flag <= 1'b1;
                lock_flag <= 1'b0;
            end

            // requests are taken only where the sequence may be left
            if (!enable) begin
                state <= S_RESET;
                lock_flag <= 1'b0;
                hold_divider <= 1'b1;
                hold_preset <= 1'b0;
                restart <= 1'b0;
            end else if (running && cal_request) begin
                state <= S_CALIBRATE;
                phase <= P_START;
                lock_flag <= 1'b0;
                hold_divider <= 1'b1;
                hold_preset <= 1'b1;
                restart <= 1'b0;
            end else if (running && (ratio_pending || (lost_sync && (state == S_ACQUIRE || state == S_LOCKED)))) begin
                if (ratio_pending) ratio_used <= ratio;
                ratio_pending <= write_ratio;
                state <= S_SEARCH;
                phase <= P_START;
                lock_flag <= 1'b0;
                hold_divider <= 1'b1;
                hold_preset <= 1'b1;
                restart <= 1'b0;
            end else begin
                case (state)
                    S_RESET: begin
                        timer <= '0;
                        state <= S_BIAS;
                    end

                    S_BIAS: begin
                        hold_preset <= 1'b1;
                        tap_select <= TAP_MID;
                        if (timer == 8'(BIAS_CYCLES - 1)) begin
                            if (!cal_done || cal_request) state <= S_CALIBRATE;
                            else state <= S_SEARCH;
                            phase <= P_START;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    S_CALIBRATE: case (phase)
                        P_START: begin
                            cal_request <= 1'b0;
                            cal_done <= 1'b0;
                            cal_fail <= 1'b0;
                            bad <= '0;
                            calibrated <= '0;
                            band_code <= '0;
                            tap <= '0;
                            tap_select <= TAP_LOW;
                            timer <= '0;
                            phase <= P_SETTLE;
                        end

                        P_SETTLE: if (timer >= 8'(PRESET_CYCLES - 1) && window_idle) begin
                            window_length <= 8'(CAL_WINDOW);
                            window_start <= 1'b1;
                            phase <= P_COUNT;
                        end else if (timer < 8'(PRESET_CYCLES - 1)) begin
                            timer <= timer + 1'b1;
                        end

                        P_COUNT: if (window_done) begin
                            timer <= '0;
                            if (tap == 2'd0) begin
                                count_low <= count;
                                tap <= 2'd1;
                                tap_select <= TAP_MID;
                                phase <= P_SETTLE;
                            end else if (tap == 2'd1) begin
                                count_mid <= count;
                                tap <= 2'd2;
                                tap_select <= TAP_HIGH;
                                phase <= P_SETTLE;
                            end else begin
                                // rounded 512 (high - low) / mid by restoring division
                                quotient <= '0;
                                bit_index <= 4'd8;
                                phase <= P_DIVIDE;
                                if (count < count_low + COUNT_BITS'(MIN_DIFFERENCE) || count_mid == 0) begin
                                    bad[band_code] <= 1'b1;
                                    remainder <= '0;
                                    divisor <= 13'd1;
                                end else begin
                                    remainder <= {1'b0, difference, 10'd0} + {11'd0, count_mid};
                                    divisor <= {count_mid, 1'b0};
                                end
                            end
                        end

                        P_DIVIDE: begin
                            if (remainder >= ({10'd0, divisor} << bit_index)) begin
                                remainder <= remainder - ({10'd0, divisor} << bit_index);
                                quotient[bit_index] <= 1'b1;
                            end
                            if (bit_index == 0) begin
                                phase <= P_STORE;
                            end else begin
                                bit_index <= bit_index - 1'b1;
                            end
                        end

                        default: begin
                            gain[band_code] <= quotient[8] ? 8'hff : quotient[7:0];
                            calibrated[band_code] <= 1'b1;
                            if (quotient[8] || !gain_in_range(quotient[7:0])) bad[band_code] <= 1'b1;
                            tap <= 2'd0;
                            tap_select <= TAP_LOW;
                            phase <= P_SETTLE;
                            if (band_code == 3'd7) begin
                                cal_done <= 1'b1;
                                state <= S_SEARCH;
                                phase <= P_START;
                            end else begin
                                band_code <= band_code + 1'b1;
                            end
                        end
                    endcase

                    S_SEARCH: case (phase)
                        P_START: begin
                            hold_divider <= 1'b1;
                            hold_preset <= 1'b1;
                            tap_select <= TAP_MID;
                            timer <= '0;
                            step <= '0;
                            trial <= 3'd4;
                            band_code <= manual_band ? band_manual : 3'd4;
                            result <= '0;
                            dropped <= 1'b0;
                            if (manual_band) phase <= P_PICK;
                            else phase <= P_SETTLE;
                        end

                        P_SETTLE: if (timer >= 8'((step == 0) ? PRESET_CYCLES - 1 : BAND_CYCLES - 1) && window_idle) begin
                            window_length <= 8'(WINDOW);
                            window_start <= 1'b1;
                            phase <= P_COUNT;
                        end else if (timer < 8'((step == 0) ? PRESET_CYCLES - 1 : BAND_CYCLES - 1)) begin
                            timer <= timer + 1'b1;
                        end

                        P_COUNT: if (window_done) begin
                            timer <= '0;
                            if (step == 2'd3) begin
                                // band 0 counted as a fourth step
                                kept_count <= count;
                                phase <= P_PICK;
                            end else begin
                                result <= kept;
                                if (slow) begin
                                    kept_count <= count;
                                end else begin
                                    dropped_count <= count;
                                    dropped <= 1'b1;
                                end
                                if (step != 2'd2) begin
                                    trial <= kept | (3'd2 >> step);
                                    band_code <= kept | (3'd2 >> step);
                                    step <= step + 1'b1;
                                    phase <= P_SETTLE;
                                end else if (kept == 3'd0) begin
                                    trial <= 3'd0;
                                    band_code <= 3'd0;
                                    step <= 2'd3;
                                    phase <= P_SETTLE;
                                end else begin
                                    band_code <= kept;
                                    phase <= P_PICK;
                                end
                            end
                        end

                        default: begin
                            // the next band up when its count lies nearer the target
                            if (!manual_band && dropped && band_code != 3'd7
                                    && distance(dropped_count, search_target) < distance(kept_count, search_target)) begin
                                band_code <= band_code + 1'b1;
                            end
                            state <= S_ACQUIRE;
                            phase <= P_START;
                        end
                    endcase

                    S_ACQUIRE, S_LOCKED: case (phase)
                        P_START: begin
                            windows <= '0;
                            good_windows <= '0;
                            timer <= '0;
                            // a band without a usable gain entry is refused
                            if (!manual_trim && (!calibrated[band_code] || bad[band_code])) begin
                                cal_fail <= 1'b1;
                                state <= S_FAILED;
                            end else begin
                                cal_fail <= 1'b0;
                                trim_code_used <= trim_code(gain[band_code]);
                                phase <= P_RELEASE;
                            end
                        end

                        P_RELEASE: if (window_idle) begin
                            hold_divider <= 1'b0;
                            hold_preset <= 1'b0;
                            restart <= 1'b0;
                            window_length <= 8'(WINDOW);
                            window_start <= 1'b1;
                            phase <= P_COUNT;
                        end

                        P_RESTART: if (timer == 8'(RESTART_CYCLES - 1)) begin
                            timer <= '0;
                            phase <= P_RELEASE;
                        end else begin
                            timer <= timer + 1'b1;
                        end

                        default: if (window_done) begin
                            if (state == S_LOCKED) begin
                                if (window_false || window_lost) begin
                                    lol_flag <= 1'b1;
                                    lock_flag <= 1'b0;
                                end
                                if (window_false) begin
                                    // half-period false lock of the dual detector
                                    restart <= 1'b1;
                                    state <= S_ACQUIRE;
                                    phase <= P_RESTART;
                                    windows <= '0;
                                    good_windows <= '0;
                                end else if (window_lost) begin
                                    hold_divider <= 1'b1;
                                    hold_preset <= 1'b1;
                                    state <= S_SEARCH;
                                    phase <= P_START;
                                end else begin
                                    window_start <= 1'b1;
                                end
                            end else if (window_good && good_windows == 3'(LOCK_WINDOWS - 1)) begin
                                lock_flag <= 1'b1;
                                state <= S_LOCKED;
                                window_start <= 1'b1;
                            end else if (windows == 5'(ACQUIRE_WINDOWS - 1)) begin
                                lol_flag <= 1'b1;
                                hold_divider <= 1'b1;
                                hold_preset <= 1'b1;
                                state <= S_SEARCH;
                                phase <= P_START;
                            end else begin
                                windows <= windows + 1'b1;
                                good_windows <= window_good ? good_windows + 1'b1 : 3'd0;
                                if (window_false) begin
                                    restart <= 1'b1;
                                    phase <= P_RESTART;
                                end else begin
                                    window_start <= 1'b1;
                                end
                            end
                        end
                    endcase

                    default: begin
                        hold_divider <= 1'b1;
                        hold_preset <= 1'b1;
                        tap_select <= TAP_MID;
                    end
                endcase
            end
        end
    end

    // release on the reference falling edge
    logic div_rst_q, clr_q, pre_q;
    always_ff @(negedge \ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            div_rst_q <= 1'b1;
            clr_q <= 1'b1;
            pre_q <= 1'b0;
        end else begin
            div_rst_q <= hold_divider || restart;
            clr_q <= hold_divider || hold_preset || restart;
            pre_q <= hold_preset;
        end
    end

    // tracking in lock only; lost_sync drops it on the clock that acknowledges the watchdog,
    // before the watchdog's own gate opens again
    always_ff @(posedge \ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            tracking <= 1'b0;
            track_age <= 5'(TRACK_SETTLE);
        end else begin
            tracking <= state == S_LOCKED && lock_flag && track_enable && enable && !lost_sync;
            if (tracking) begin
                track_age <= '0;
            end else if (!track_settled) begin
                track_age <= track_age + 1'b1;
            end
        end
    end

    // register read
    always_ff @(posedge \ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                4'd0: rdata <= {3'd0, track_enable, manual_trim, manual_band, cal_request, enable};
                4'd1: rdata <= {3'd0, ratio};
                4'd2: rdata <= {3'd0, trk_en, cal_fail, cal_done, lol, lock};
                4'd3: rdata <= {5'd0, manual_band ? band_manual : band_code};
                4'd4: rdata <= {4'd0, trim};
                4'd5: rdata <= bad;
                4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13, 4'd14, 4'd15: rdata <= gain[addr[2:0]];
                default: rdata <= '0;
            endcase
        end
    end

    assign en = state != S_RESET;
    assign pre = pre_q;
    assign sel = tap_select;
    assign div_rst = div_rst_q;
    assign clr = clr_q;
    assign band = band_code;
    assign trim = manual_trim ? trim_manual : trim_code_used;
    assign p = (ratio_used == 5'd16) ? 3'd4 : 3'd3;
    assign s = (ratio_used == 5'd16) ? 2'd0 : ratio_used[1:0];
    assign lock = lock_flag && !ref_lost;
    assign lol = lol_flag || ref_lost;

    // the watchdog's flag gates tracking directly, since the reference domain stops with the reference
    assign trk_en = tracking && !ref_lost;
    assign trk_pre = !trk_en;

endmodule


/* verilator lint_off DECLFILENAME */
// A counter held carry-save in groups of GROUP bits. A group that wraps leaves a carry that the
// next group takes on the following clock, so total (held plus the pending carries) is the
// count at every clock, and is read only while the counter is still. A carry is pending only
// while its group is zero, so near_top (the count is the largest but one) needs no carry.
// The upper groups cannot change on the clock before the lowest reaches its largest but one,
// so their compare is taken a clock early.
module julock_counter #(
    parameter int WIDTH = 12,
    parameter int GROUP = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,
    input  logic             step,
    output logic             near_top,
    output logic [WIDTH-1:0] total
);

    localparam int GROUPS = WIDTH / GROUP;

    logic [WIDTH-1:0] held;
    logic [GROUPS-1:0] carry_in;
    logic [GROUPS-2:0] carry;
    logic upper_top;

    assign carry_in = {carry, step};
    assign near_top = upper_top && held[GROUP-1:0] == GROUP'((1 << GROUP) - 2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held <= '0;
            carry <= '0;
            upper_top <= 1'b0;
        end else begin
            upper_top <= &held[WIDTH-1:GROUP];
            if (clear) begin
                held <= '0;
                carry <= '0;
            end else begin
                for (int index = 0; index < GROUPS; index++) begin
                    if (carry_in[index]) held[index*GROUP +: GROUP] <= held[index*GROUP +: GROUP] + 1'b1;
                    if (index < GROUPS - 1) carry[index] <= carry_in[index] && &held[index*GROUP +: GROUP];
                end
            end
        end
    end

    always_comb begin
        total = held;
        for (int index = 0; index < GROUPS - 1; index++) begin
            total = total + (WIDTH'(carry[index]) << ((index + 1) * GROUP));
        end
    end

endmodule
/* verilator lint_on DECLFILENAME */
