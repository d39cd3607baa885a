module julock_harness (
    input  logic       ref_in,
    input  logic       fpre_in,
    input  logic       fb_in,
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
        OP_RESTARTS  // at least one divider restart since the case opened
    } op_t;


    typedef struct packed {
        op_t op;
        logic [7:0] a;
        logic [15:0] b;
    } command_t;

    // stimuli
    localparam logic [7:0] STOP_REF = 8'd0;
    localparam logic [7:0] INVERT_REF = 8'd1;
    localparam logic [7:0] KILL_RING = 8'd2;
    localparam logic [7:0] DISTURB = 8'd3;

    // case names
    localparam logic [7:0] C_REGISTERS = 8'd0;
    localparam logic [7:0] C_COLD_800 = 8'd1;
    localparam logic [7:0] C_COLD_600 = 8'd2;
    localparam logic [7:0] C_RATIO_CHANGE = 8'd3;
    localparam logic [7:0] C_LOSS = 8'd4;
    localparam logic [7:0] C_CAL_FAIL = 8'd5;
    localparam logic [7:0] C_ABOVE_CENTRE = 8'd6;
    localparam logic [7:0] C_OUT_OF_RANGE = 8'd7;
    localparam logic [7:0] C_WRITE_IN_CAL = 8'd8;
    localparam logic [7:0] C_REF_STOP = 8'd9;
    localparam logic [7:0] C_DEAD_RING = 8'd10;
    localparam logic [7:0] C_BAND0 = 8'd11;
    localparam logic [7:0] C_COUNT_RULE = 8'd12;
    localparam logic [7:0] C_FALSE_LOCK = 8'd13;
    localparam logic [7:0] C_MODEL = 8'd14;

    function automatic string case_name(input logic [7:0] index);
        case (index)
            C_REGISTERS: return "registers";
            C_COLD_800: return "cold_start_800";
            C_COLD_600: return "cold_start_600";
            C_RATIO_CHANGE: return "ratio_change_600_800";
            C_LOSS: return "loss_of_lock_relock";
            C_CAL_FAIL: return "calibration_fails";
            C_ABOVE_CENTRE: return "target_above_band_centre";
            C_OUT_OF_RANGE: return "band_out_of_range_600_800";
            C_WRITE_IN_CAL: return "ratio_write_in_calibration";
            C_REF_STOP: return "reference_stops";
            C_DEAD_RING: return "dead_ring";
            C_BAND0: return "band0_fourth_step";
            C_COUNT_RULE: return "lock_m13_m14_m15";
            C_FALSE_LOCK: return "half_period_false_lock";
            C_MODEL: return "model_ratio_change";
            default: return "unknown";
        endcase
    endfunction

    function automatic command_t c(input op_t op, input int a, input int b);
        command_t value;
        value.op = op;
        value.a = a[7:0];
        value.b = b[15:0];
        return value;
    endfunction

    // scripts, one a run; cycle counts are reference periods
    function automatic command_t script(input logic [2:0] run_index, input logic [6:0] index);
        case (run_index)
            // nominal ring, 800 MHz from reset
            3'd0: case (index)
                7'd0: return c(OP_CASE, C_REGISTERS, 0);
                7'd1: return c(OP_WAIT, 0, 4);
                7'd2: return c(OP_READ, 0, 8'h01);
                7'd3: return c(OP_READ, 1, 16);
                7'd4: return c(OP_READ, 2, 8'h00);
                7'd5: return c(OP_READ, 5, 8'h00);
                7'd6: return c(OP_READ, 6, 8'h00);
                7'd7: return c(OP_READ, 7, 8'h00);
                7'd8: return c(OP_WRITE, 1, 11);
                7'd9: return c(OP_READ, 1, 16);
                7'd10: return c(OP_WRITE, 1, 17);
                7'd11: return c(OP_READ, 1, 16);
                7'd12: return c(OP_WRITE, 1, 13);
                7'd13: return c(OP_READ, 1, 13);
                7'd14: return c(OP_WRITE, 1, 16);
                7'd15: return c(OP_READ, 1, 16);
                7'd16: return c(OP_WRITE, 3, 5);
                7'd17: return c(OP_WRITE, 0, 8'h05);
                7'd18: return c(OP_READ, 0, 8'h05);
                7'd19: return c(OP_READ, 3, 5);
                7'd20: return c(OP_WRITE, 4, 9);
                7'd21: return c(OP_WRITE, 0, 8'h0d);
                7'd22: return c(OP_READ, 0, 8'h0d);
                7'd23: return c(OP_READ, 4, 9);
                7'd24: return c(OP_WRITE, 3, 8'hfe);
                7'd25: return c(OP_READ, 3, 6);
                7'd26: return c(OP_WRITE, 4, 8'hf3);
                7'd27: return c(OP_READ, 4, 3);
                7'd28: return c(OP_WRITE, 0, 8'h01);
                7'd29: return c(OP_READ, 0, 8'h01);
                7'd30: return c(OP_WRITE, 5, 8'hff);
                7'd31: return c(OP_READ, 5, 8'h00);
                7'd32: return c(OP_WRITE, 8, 8'haa);
                7'd33: return c(OP_READ, 8, 8'h00);
                7'd34: return c(OP_WRITE, 15, 8'h55);
                7'd35: return c(OP_READ, 15, 8'h00);
                7'd36: return c(OP_WRITE, 2, 8'hff);
                7'd37: return c(OP_READ, 2, 8'h00);
                7'd38: return c(OP_WRITE, 6, 8'hff);
                7'd39: return c(OP_READ, 6, 8'h00);
                7'd40: return c(OP_CASE, C_COLD_800, 0);
                7'd41: return c(OP_LOCK, 0, 6000);
                7'd42: return c(OP_BAND, 4, 0);
                7'd43: return c(OP_RATIO, 16, 0);
                7'd44: return c(OP_TRIM, 0, 0);
                7'd45: return c(OP_READ, 2, 8'h05);
                7'd46: return c(OP_GAINS, 0, 1);
                7'd47: return c(OP_READ, 5, 8'h00);
                7'd48: return c(OP_HOLD, 0, 300);
                7'd49: return c(OP_CASE, C_ABOVE_CENTRE, 0);
                7'd50: return c(OP_WRITE, 1, 15);
                7'd51: return c(OP_WAIT, 0, 4);
                7'd52: return c(OP_LOCK, 0, 1500);
                7'd53: return c(OP_BAND, 4, 0);
                7'd54: return c(OP_RATIO, 15, 0);
                7'd55: return c(OP_TRIM, 0, 0);
                7'd56: return c(OP_HOLD, 0, 300);
                7'd57: return c(OP_CASE, C_COUNT_RULE, 0);
                7'd58: return c(OP_WRITE, 1, 13);
                7'd59: return c(OP_WAIT, 0, 4);
                7'd60: return c(OP_LOCK, 0, 1500);
                7'd61: return c(OP_BAND, 2, 0);
                7'd62: return c(OP_RATIO, 13, 0);
                7'd63: return c(OP_TRIM, 0, 0);
                7'd64: return c(OP_HOLD, 0, 200);
                7'd65: return c(OP_WRITE, 1, 14);
                7'd66: return c(OP_WAIT, 0, 4);
                7'd67: return c(OP_LOCK, 0, 1500);
                7'd68: return c(OP_BAND, 3, 0);
                7'd69: return c(OP_RATIO, 14, 0);
                7'd70: return c(OP_TRIM, 0, 0);
                7'd71: return c(OP_HOLD, 0, 200);
                7'd72: return c(OP_WRITE, 1, 15);
                7'd73: return c(OP_WAIT, 0, 4);
                7'd74: return c(OP_LOCK, 0, 1500);
                7'd75: return c(OP_BAND, 4, 0);
                7'd76: return c(OP_RATIO, 15, 0);
                7'd77: return c(OP_TRIM, 0, 0);
                7'd78: return c(OP_HOLD, 0, 200);
                7'd79: return c(OP_CASE, C_RATIO_CHANGE, 0);
                7'd80: return c(OP_WRITE, 1, 12);
                7'd81: return c(OP_WAIT, 0, 4);
                7'd82: return c(OP_LOCK, 0, 1500);
                7'd83: return c(OP_BAND, 2, 0);
                7'd84: return c(OP_HOLD, 0, 100);
                7'd85: return c(OP_MARK, 0, 16);
                7'd86: return c(OP_WAIT, 0, 4);
                7'd87: return c(OP_TIMED, 0, 500);
                7'd88: return c(OP_BAND, 4, 0);
                7'd89: return c(OP_RATIO, 16, 0);
                7'd90: return c(OP_TRIM, 0, 0);
                7'd91: return c(OP_HOLD, 0, 200);
                7'd92: return c(OP_CASE, C_LOSS, 0);
                7'd93: return c(OP_SET, DISTURB, 1);
                7'd94: return c(OP_FLAG, 1, 200);
                7'd95: return c(OP_SET, DISTURB, 0);
                7'd96: return c(OP_NO_LOCK, 0, 2);
                7'd97: return c(OP_LOCK, 0, 1500);
                7'd98: return c(OP_READ, 2, 8'h07);
                7'd99: return c(OP_WRITE, 2, 8'h02);
                7'd100: return c(OP_READ, 2, 8'h05);
                7'd101: return c(OP_HOLD, 0, 200);
                7'd102: return c(OP_CASE, C_REF_STOP, 0);
                7'd103: return c(OP_SET, STOP_REF, 1);
                7'd104: return c(OP_WAIT, 0, 40);
                7'd105: return c(OP_NO_LOCK, 0, 8);
                7'd106: return c(OP_FLAG, 1, 1);
                7'd107: return c(OP_SET, STOP_REF, 0);
                7'd108: return c(OP_LOCK, 0, 1500);
                7'd109: return c(OP_READ, 2, 8'h07);
                7'd110: return c(OP_WRITE, 2, 8'h02);
                7'd111: return c(OP_HOLD, 0, 200);
                7'd112: return c(OP_CASE, C_FALSE_LOCK, 0);
                7'd113: return c(OP_SET, INVERT_REF, 1);
                7'd114: return c(OP_NO_LOCK, 0, 1000);
                7'd115: return c(OP_RESTARTS, 0, 0);
                7'd116: return c(OP_SET, INVERT_REF, 0);
                7'd117: return c(OP_LOCK, 0, 1500);
                7'd118: return c(OP_HOLD, 0, 200);
                default: return c(OP_END, 0, 0);
            endcase

            // nominal ring, a ratio write inside the calibration after reset
            3'd1: case (index)
                7'd0: return c(OP_CASE, C_WRITE_IN_CAL, 0);
                7'd1: return c(OP_WAIT, 0, 1400);
                7'd2: return c(OP_READ, 2, 8'h00);
                7'd3: return c(OP_WRITE, 1, 12);
                7'd4: return c(OP_RATIO, 16, 0);
                7'd5: return c(OP_NO_LOCK, 0, 100);
                7'd6: return c(OP_READ, 2, 8'h00);
                7'd7: return c(OP_FLAG, 2, 2500);
                7'd8: return c(OP_GAINS, 0, 1);
                7'd9: return c(OP_READ, 5, 8'h00);
                7'd10: return c(OP_CASE, C_COLD_600, 0);
                7'd11: return c(OP_LOCK, 0, 1500);
                7'd12: return c(OP_BAND, 2, 0);
                7'd13: return c(OP_RATIO, 12, 0);
                7'd14: return c(OP_TRIM, 0, 0);
                7'd15: return c(OP_READ, 2, 8'h05);
                7'd16: return c(OP_HOLD, 0, 300);
                default: return c(OP_END, 0, 0);
            endcase

            // fast ring: 600 MHz on band 0, band 2 without gain, band 7 below the trim range
            3'd2: case (index)
                7'd0: return c(OP_CASE, C_BAND0, 0);
                7'd1: return c(OP_WAIT, 0, 4);
                7'd2: return c(OP_WRITE, 1, 12);
                7'd3: return c(OP_WAIT, 0, 4);
                7'd4: return c(OP_LOCK, 0, 6000);
                7'd5: return c(OP_BAND, 0, 0);
                7'd6: return c(OP_RATIO, 12, 0);
                7'd7: return c(OP_TRIM, 0, 0);
                7'd8: return c(OP_HOLD, 0, 200);
                7'd9: return c(OP_CASE, C_OUT_OF_RANGE, 0);
                7'd10: return c(OP_READ, 5, 8'h84);
                7'd11: return c(OP_READ, 2, 8'h05);
                7'd12: return c(OP_GAINS, 0, 0);
                7'd13: return c(OP_WRITE, 1, 16);
                7'd14: return c(OP_WAIT, 0, 4);
                7'd15: return c(OP_LOCK, 0, 1500);
                7'd16: return c(OP_BAND, 3, 0);
                7'd17: return c(OP_RATIO, 16, 0);
                7'd18: return c(OP_TRIM, 0, 0);
                7'd19: return c(OP_HOLD, 0, 200);
                7'd20: return c(OP_CASE, C_CAL_FAIL, 0);
                7'd21: return c(OP_WRITE, 1, 14);
                7'd22: return c(OP_WAIT, 0, 4);
                7'd23: return c(OP_FLAG, 3, 600);
                7'd24: return c(OP_NO_LOCK, 0, 600);
                7'd25: return c(OP_READ, 2, 8'h0c);
                7'd26: return c(OP_READ, 3, 2);
                7'd27: return c(OP_WRITE, 1, 12);
                7'd28: return c(OP_WAIT, 0, 4);
                7'd29: return c(OP_LOCK, 0, 1500);
                7'd30: return c(OP_BAND, 0, 0);
                7'd31: return c(OP_READ, 2, 8'h05);
                7'd32: return c(OP_HOLD, 0, 200);
                default: return c(OP_END, 0, 0);
            endcase

            // ring held off
            3'd3: case (index)
                7'd0: return c(OP_CASE, C_DEAD_RING, 0);
                7'd1: return c(OP_SET, KILL_RING, 1);
                7'd2: return c(OP_FLAG, 2, 4000);
                7'd3: return c(OP_FLAG, 3, 400);
                7'd4: return c(OP_READ, 5, 8'hff);
                7'd5: return c(OP_READ, 2, 8'h0c);
                7'd6: return c(OP_NO_LOCK, 0, 300);
                default: return c(OP_END, 0, 0);
            endcase

            // the model bench's sequence: cold start at 600 MHz, then a ratio write to 800 MHz
            3'd4: case (index)
                7'd0: return c(OP_CASE, C_MODEL, 0);
                7'd1: return c(OP_WAIT, 0, 4);
                7'd2: return c(OP_WRITE, 1, 12);
                7'd3: return c(OP_WAIT, 0, 4);
                7'd4: return c(OP_LOCK, 0, 6000);
                7'd5: return c(OP_HOLD, 0, 100);
                7'd6: return c(OP_MARK, 0, 16);
                7'd7: return c(OP_WAIT, 0, 4);
                7'd8: return c(OP_TIMED, 0, 1000);
                7'd9: return c(OP_HOLD, 0, 300);
                default: return c(OP_END, 0, 0);
            endcase

            default: return c(OP_END, 0, 0);
        endcase
    endfunction

    // reset, stimuli and the logic
    logic [31:0] cycle;
    logic rst_n;
    logic stop_ref, invert_ref, kill_ring, disturb;
    logic [3:0] addr;
    logic [7:0] wdata, rdata;
    logic we;
    logic ref_logic;
    logic en_logic, lol;
    logic [2:0] band_logic;

    assign ref_logic = ref_in && !stop_ref;
    assign ref_out = (ref_in ^ invert_ref) && !stop_ref;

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
        .div_rst(div_rst),
        .clr(clr),
        .band(band_logic),
        .trim(trim),
        .p(p),
        .s(s),
        .lock(lock),
        .lol(lol)
    );

    assign en = en_logic && !kill_ring;
    assign band = disturb ? band_logic - 3'd1 : band_logic;

    // trim rule on a stored gain G = 512 g: round(4.84 / g) - 16
    function automatic int rule_code(input logic [7:0] gain);
        if (gain == 0) return -1;
        return (2 * 4840 * 512 / int'(gain) + 1000) / 2000 - 16;
    endfunction

    // script engine, on the falling edge so that the logic samples settled inputs
    logic [6:0] pc;
    logic read_step;
    logic [15:0] timer;
    logic [31:0] mark;
    logic [7:0] current;
    logic case_open, case_failed;
    logic [7:0] failures;
    logic [15:0] restarts;
    logic div_rst_last;
    logic [2:0] gain_index;
    logic lock_last, lol_last;
    command_t command;
    logic [7:0] status;
    int expected_code;

    assign command = script(run, pc);
    assign status = {4'd0, rdata[3:2], lol, lock};

    initial begin
        cycle = '0;
        rst_n = 1'b0;
        stop_ref = 1'b0;
        invert_ref = 1'b0;
        kill_ring = 1'b0;
        disturb = 1'b0;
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
        div_rst_last = 1'b1;
        gain_index = '0;
        lock_last = 1'b0;
        lol_last = 1'b0;
        written = 1'b0;
        finished = 1'b0;
        failed = 1'b0;
    end

`define FAIL(reason) \
    begin \
        if (!case_failed) begin \
            $display("case %s failed at cycle %0d: %s", case_name(current), cycle, reason); \
            $fflush(); \
        end \
        case_failed <= 1'b1; \
    end

`define CLOSE \
    if (case_open) begin \
        if (case_failed) failures <= failures + 1'b1; \
        else $display("case %s passed at cycle %0d", case_name(current), cycle); \
        $fflush(); \
    end

    always @(negedge ref_in) begin
        cycle <= cycle + 1;
        if (cycle == 3) rst_n <= 1'b1;
        we <= 1'b0;

        // monitors
        lock_last <= lock;
        lol_last <= lol;
        div_rst_last <= div_rst;
        if (div_rst && !div_rst_last) restarts <= restarts + 1'b1;
        if (lock != lock_last || lol != lol_last) begin
            $display("cycle %0d lock %0d lol %0d band %0d trim %0d", cycle, lock, lol, band_logic, trim);
            $fflush();
        end

        if (!finished && cycle >= 4) begin
            case (command.op)
                OP_CASE: begin
                    `CLOSE
                    current <= command.a;
                    case_open <= 1'b1;
                    case_failed <= 1'b0;
                    restarts <= '0;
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
                        INVERT_REF: invert_ref <= command.b[0];
                        KILL_RING: kill_ring <= command.b[0];
                        default: disturb <= command.b[0];
                    endcase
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
