module julock_harness (
    input  logic       ref_in,
    input  logic       fpre_in,
    input  logic       fb_in,
    input  logic       m_preset,
    input  logic       m_away,
    input  logic       m_moved,
    input  logic       m_rail,
    input  logic [2:0] run,
    output logic       ref_out,
    output logic       en,
    output logic       pre,
    output logic [1:0] sel,
    output logic       div_rst,
    output logic       clr,
    output logic [2:0] band,
    output logic [3:0] trim,
    output logic [2:0] p,
    output logic [1:0] s,
    output logic       trk_en,
    output logic       trk_pre,
    output logic       heat,
    output logic       coarse,
    output logic       lock,
    output logic       written,
    output logic       finished,
    output logic       failed
);

    // script operations
    typedef enum logic [4:0] {
        OP_END,      // close the last case
        OP_CASE,     // close the last case and open case a
        OP_WAIT,     // wait b cycles
        OP_WRITE,    // write b to register a
        OP_READ,     // read register a, expect b
        OP_LOCK,     // lock within b cycles
        OP_HOLD,     // lock held and no loss of lock for b cycles
        OP_NO_LOCK,  // lock low for b cycles
        OP_FLAG,     // status bit a (0 lock, 1 lol, 2 cal_done, 3 cal_fail) high within b cycles
        OP_BAND,     // band in use is a
        OP_RATIO,    // p and s of ratio a
        OP_TRIM,     // trim code of the band's stored gain
        OP_SET,      // stimulus a on (b = 1) or off
        OP_MARK,     // write ratio b and start the lock timer
        OP_TIMED,    // lock within b cycles of the mark, printed
        OP_GAINS,    // print the gain table; b = 1 expects every band calibrated
        OP_RESTARTS, // at least one divider restart since the case opened
        OP_SEE,      // every sign of mask a high within b cycles
        OP_KEEP,     // every sign of mask a high for b cycles
        OP_RETURNS,  // a count window outside lock after M was away from its preset, since the case opened
        OP_WINDOW    // the logic's count window ends within b cycles
    } op_t;


    typedef struct packed {
        op_t op;
        logic [7:0] a;
        logic [15:0] b;
    } command_t;

    // stimuli
    localparam logic [7:0] STOP_REF = 8'd0;
    localparam logic [7:0] LATE_RELEASE = 8'd1;
    localparam logic [7:0] KILL_RING = 8'd2;
    localparam logic [7:0] DISTURB = 8'd3;
    localparam logic [7:0] HEAT = 8'd4;
    localparam logic [7:0] COARSE = 8'd5;

    function automatic command_t c(input op_t op, input int a, input int b);
        command_t value;
        value.op = op;
        value.a = a[7:0];
        value.b = b[15:0];
        return value;
    endfunction

    `include "julock_scripts.svh"

    // reset, stimuli and the logic
    logic [31:0] cycle;
    logic rst_n;
    logic stop_ref, late_release, kill_ring, disturb;
    logic late_rst, late_clr;
    logic div_rst_logic, clr_logic;
    logic [3:0] addr;
    logic [7:0] wdata, rdata;
    logic we;
    logic ref_logic;
    logic en_logic, lol;
    logic [2:0] band_logic;
    logic [4:0] signs;

    assign ref_logic = ref_in && !stop_ref;
    assign ref_out = ref_in && !stop_ref;

    julock_ctrl logic_block (
        .\ref (ref_logic),
        .rst_n(rst_n),
        .fpre(fpre_in),
        .fb(fb_in),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .en(en_logic),
        .pre(pre),
        .sel(sel),
        .div_rst(div_rst_logic),
        .clr(clr_logic),
        .band(band_logic),
        .trim(trim),
        .p(p),
        .s(s),
        .lock(lock),
        .lol(lol),
        .trk_en(trk_en),
        .trk_pre(trk_pre)
    );

    // M within 0.5% of its preset, more than 2% and 10% away from it, and tracking on or preset
    assign signs = {trk_pre, trk_en, m_moved, m_away, m_preset};

    assign en = en_logic && !kill_ring;

    // a release held to the next reference rising edge puts the first fb edge half a period late
    always @(posedge ref_in) begin
        late_rst <= div_rst_logic;
        late_clr <= clr_logic;
    end
    assign div_rst = div_rst_logic || (late_release && late_rst);
    assign clr = clr_logic || (late_release && late_clr);
    assign band = disturb ? band_logic - 3'd1 : band_logic;

    // trim rule on a stored gain G = 512 g: round(2.671875 / g) - 6 = floor((2 * 1368 + G) / (2 G)) - 6,
    // 1368 being 512 times the constant of julock/trim.py
    localparam int RULE_NUMERATOR = 1368;
    function automatic int rule_code(input logic [7:0] gain);
        if (gain == 0) return -1;
        return (2 * RULE_NUMERATOR + int'(gain)) / (2 * int'(gain)) - 6;
    endfunction

    // script engine, on the falling edge so that the logic samples settled inputs
    logic [7:0] pc;
    logic read_step;
    logic [15:0] timer;
    logic [31:0] mark;
    logic [7:0] current;
    logic case_open, case_failed;
    logic [7:0] failures;
    logic [15:0] restarts;
    logic restart_last;
    logic [2:0] gain_index;
    logic lock_last, lol_last;
    logic tracking_on, tracking_last;
    logic run_last, away_seen, window_outside;
    logic [15:0] returns;
    command_t command;
    logic [7:0] status;
    int expected_code;

    assign command = script(run, pc);
    assign status = {3'd0, trk_en, rdata[3:2], lol, lock};

    initial begin
        cycle = '0;
        rst_n = 1'b0;
        stop_ref = 1'b0;
        late_release = 1'b0;
        late_rst = 1'b1;
        late_clr = 1'b1;
        kill_ring = 1'b0;
        disturb = 1'b0;
        heat = 1'b0;
        coarse = 1'b0;
        addr = '0;
        wdata = '0;
        we = 1'b0;
        pc = '0;
        read_step = 1'b0;
        timer = '0;
        mark = '0;
        current = '0;
        case_open = 1'b0;
        case_failed = 1'b0;
        failures = '0;
        restarts = '0;
        restart_last = 1'b0;
        gain_index = '0;
        lock_last = 1'b0;
        lol_last = 1'b0;
        tracking_on = 1'b1;
        tracking_last = 1'b1;
        run_last = 1'b0;
        away_seen = 1'b0;
        window_outside = 1'b0;
        returns = '0;
        written = 1'b0;
        finished = 1'b0;
        failed = 1'b0;
    end

`define FAIL(reason) \
    begin \
        if (!failed_now) begin \
            $display("case %s failed at cycle %0d: %s", case_name(current), cycle, reason); \
            $fflush(); \
        end \
        failed_now = 1'b1; \
        case_failed <= 1'b1; \
    end

`define CLOSE \
    if (case_open) begin \
        if (case_failed) failures <= failures + 1'b1; \
        else $display("case %s passed at cycle %0d", case_name(current), cycle); \
        $fflush(); \
    end

    // one printed failure a case, however many checks fail in the same cycle
    logic failed_now;

    always @(negedge ref_in) begin
        failed_now = case_failed;
        cycle <= cycle + 1;
        if (cycle == 3) rst_n <= 1'b1;
        we <= 1'b0;

        // monitors
        lock_last <= lock;
        lol_last <= lol;
        restart_last <= logic_block.restart;
        if (logic_block.restart && !restart_last) restarts <= restarts + 1'b1;
        if (lock != lock_last || lol != lol_last) begin
            $display("cycle %0d lock %0d lol %0d band %0d trim %0d", cycle, lock, lol, band_logic, trim);
            $fflush();
        end

        // tracking monitors, in every case; ctrl writes reach trk_en two reference edges later
        tracking_last <= tracking_on;
        // a window opened in lock runs on after lock drops, and its count is never used
        run_last <= logic_block.run;
        if (logic_block.run && !run_last) window_outside <= !logic_block.lock_flag;
        if (m_away) away_seen <= 1'b1;
        if (case_open && !finished && command.op != OP_CASE && command.op != OP_END) begin
            if (trk_pre == trk_en) begin
                `FAIL($sformatf("trk_en %0d with trk_pre %0d", trk_en, trk_pre))
            end
            if (trk_en && !lock && !lock_last) begin
                `FAIL("tracking outside lock")
            end
            if (trk_en && !tracking_on && !tracking_last) begin
                `FAIL("tracking while disabled")
            end
            if (!trk_en && lock && lock_last && tracking_on && tracking_last) begin
                `FAIL("no tracking in lock")
            end
            if (m_rail) begin
                `FAIL("M at the end of its range")
            end
            if (logic_block.run && (run_last ? window_outside : !logic_block.lock_flag) && !m_preset) begin
                `FAIL("M away from its preset in a count window outside lock")
            end
            if (logic_block.run && !run_last && !logic_block.lock_flag && away_seen) begin
                returns <= returns + 1'b1;
                away_seen <= 1'b0;
            end
        end

        if (!finished && cycle >= 4) begin
            case (command.op)
                // every case starts from the state that the one before should have left, so a run
                // ends at its first failed case
                OP_CASE: if (case_open && case_failed) begin
                    `CLOSE
                    finished <= 1'b1;
                    failed <= 1'b1;
                    $display("run %0d finished at cycle %0d after a failed case", run, cycle);
                    $fflush();
                end else begin
                    `CLOSE
                    current <= command.a;
                    case_open <= 1'b1;
                    case_failed <= 1'b0;
                    restarts <= '0;
                    returns <= '0;
                    timer <= '0;
                    $display("case %s started at cycle %0d", case_name(command.a), cycle);
                    $fflush();
                    pc <= pc + 1'b1;
                end

                OP_END: begin
                    `CLOSE
                    finished <= 1'b1;
                    failed <= failures != 0 || (case_open && case_failed);
                    $display("run %0d finished at cycle %0d", run, cycle);
                    $fflush();
                end

                OP_WAIT: if (timer + 1 >= command.b) begin
                    timer <= '0;
                    pc <= pc + 1'b1;
                end else begin
                    timer <= timer + 1'b1;
                end

                OP_WRITE: begin
                    addr <= command.a[3:0];
                    wdata <= command.b[7:0];
                    we <= 1'b1;
                    if (command.a == 0) tracking_on <= command.b[4];
                    pc <= pc + 1'b1;
                end

                OP_READ: begin
                    addr <= command.a[3:0];
                    if (read_step) begin
                        if (rdata != command.b[7:0]) begin
                            `FAIL($sformatf("register %0d reads %02h, expected %02h", command.a, rdata, command.b[7:0]))
                        end
                        read_step <= 1'b0;
                        pc <= pc + 1'b1;
                    end else begin
                        read_step <= 1'b1;
                    end
                end

                OP_LOCK, OP_TIMED: if (lock) begin
                    if (command.op == OP_TIMED) begin
                        $display("lock_cycles = %0d", cycle - mark);
                        $fflush();
                    end
                    timer <= '0;
                    pc <= pc + 1'b1;
                end else if ((command.op == OP_TIMED ? cycle - mark : {16'd0, timer}) >= {16'd0, command.b}) begin
                    `FAIL($sformatf("no lock within %0d cycles", command.b))
                    timer <= '0;
                    pc <= pc + 1'b1;
                end else begin
                    timer <= timer + 1'b1;
                end

                OP_HOLD, OP_NO_LOCK: begin
                    if (command.op == OP_HOLD && (!lock || lol)) begin
                        `FAIL($sformatf("lock %0d and loss of lock %0d where lock should hold", lock, lol))
                    end
                    if (command.op == OP_NO_LOCK && lock) begin
                        `FAIL("lock asserted")
                    end
                    if (timer + 1 >= command.b) begin
                        timer <= '0;
                        pc <= pc + 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                OP_FLAG: begin
                    addr <= 4'd2;
                    if (!read_step) begin
                        read_step <= 1'b1;
                    end else if (status[command.a[1:0]]) begin
                        read_step <= 1'b0;
                        timer <= '0;
                        pc <= pc + 1'b1;
                    end else if (timer >= command.b) begin
                        `FAIL($sformatf("status bit %0d not set within %0d cycles", command.a, command.b))
                        read_step <= 1'b0;
                        timer <= '0;
                        pc <= pc + 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                OP_BAND: begin
                    if (band_logic != command.a[2:0]) begin
                        `FAIL($sformatf("band %0d in use, expected %0d", band_logic, command.a))
                    end
                    pc <= pc + 1'b1;
                end

                OP_RATIO: begin
                    if (command.a == 16 && (p != 3'd4 || s != 2'd0)) begin
                        `FAIL($sformatf("p %0d s %0d for M 16", p, s))
                    end
                    if (command.a != 16 && (p != 3'd3 || {3'd0, s} != command.a[4:0] - 5'd12)) begin
                        `FAIL($sformatf("p %0d s %0d for M %0d", p, s, command.a))
                    end
                    pc <= pc + 1'b1;
                end

                OP_TRIM: begin
                    addr <= 4'd8 + {1'b0, band_logic};
                    if (read_step) begin
                        expected_code = rule_code(rdata);
                        if (expected_code < 0 || expected_code > 15 || int'(trim) != expected_code) begin
                            `FAIL($sformatf("trim %0d on band %0d with gain %0d, the rule gives %0d", trim, band_logic, rdata, expected_code))
                        end
                        $display("band %0d gain %0d trim %0d", band_logic, rdata, trim);
                        $fflush();
                        read_step <= 1'b0;
                        pc <= pc + 1'b1;
                    end else begin
                        read_step <= 1'b1;
                    end
                end

                OP_SET: begin
                    case (command.a)
                        STOP_REF: stop_ref <= command.b[0];
                        LATE_RELEASE: late_release <= command.b[0];
                        KILL_RING: kill_ring <= command.b[0];
                        DISTURB: disturb <= command.b[0];
                        HEAT: heat <= command.b[0];
                        COARSE: coarse <= command.b[0];
                        default: ;
                    endcase
                    $display("stimulus %0d set to %0d at cycle %0d", command.a, command.b[0], cycle);
                    $fflush();
                    pc <= pc + 1'b1;
                end

                OP_SEE: if ((signs & command.a[4:0]) == command.a[4:0]) begin
                    $display("signs %02h seen at cycle %0d", command.a[4:0], cycle);
                    $fflush();
                    timer <= '0;
                    pc <= pc + 1'b1;
                end else if (timer >= command.b) begin
                    `FAIL($sformatf("signs %02h of %02h not seen within %0d cycles", signs & command.a[4:0], command.a[4:0], command.b))
                    timer <= '0;
                    pc <= pc + 1'b1;
                end else begin
                    timer <= timer + 1'b1;
                end

                OP_KEEP: begin
                    if ((signs & command.a[4:0]) != command.a[4:0]) begin
                        `FAIL($sformatf("signs %02h of %02h where all should hold", signs & command.a[4:0], command.a[4:0]))
                    end
                    if (timer + 1 >= command.b) begin
                        timer <= '0;
                        pc <= pc + 1'b1;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                OP_WINDOW: if (logic_block.window_done) begin
                    timer <= '0;
                    pc <= pc + 1'b1;
                end else if (timer >= command.b) begin
                    `FAIL($sformatf("no count window ended within %0d cycles", command.b))
                    timer <= '0;
                    pc <= pc + 1'b1;
                end else begin
                    timer <= timer + 1'b1;
                end

                OP_RETURNS: begin
                    if (returns == 0) begin
                        `FAIL("no count window outside lock after M was away from its preset")
                    end
                    pc <= pc + 1'b1;
                end

                OP_MARK: begin
                    addr <= 4'd1;
                    wdata <= command.b[7:0];
                    we <= 1'b1;
                    written <= 1'b1;
                    mark <= cycle;
                    $display("ratio %0d written at cycle %0d", command.b, cycle);
                    $fflush();
                    pc <= pc + 1'b1;
                end

                OP_GAINS: begin
                    addr <= 4'd8 + {1'b0, gain_index};
                    if (read_step) begin
                        $display("gain band %0d = %0d", gain_index, rdata);
                        $fflush();
                        if (rdata == 0 && command.b[0]) begin
                            `FAIL($sformatf("band %0d has no gain entry", gain_index))
                        end
                        gain_index <= gain_index + 1'b1;
                        read_step <= 1'b0;
                        if (gain_index == 3'd7) pc <= pc + 1'b1;
                    end else begin
                        read_step <= 1'b1;
                    end
                end

                default: begin
                    if (restarts == 0) begin
                        `FAIL("no divider restart")
                    end
                    pc <= pc + 1'b1;
                end
            endcase
        end
    end

endmodule
