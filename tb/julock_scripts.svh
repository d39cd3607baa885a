// written by tb/scripts.py from its run table; edit that file and run it again

function automatic string case_name(input logic [7:0] index);
    case (index)
        8'd0: return "registers";
        8'd1: return "cold_start_800";
        8'd2: return "target_above_band_centre";
        8'd3: return "lock_m13_m14_m15";
        8'd4: return "ratio_change_600_800";
        8'd5: return "loss_of_lock_relock";
        8'd6: return "reference_stops";
        8'd7: return "half_period_false_lock";
        8'd8: return "ratio_write_in_calibration";
        8'd9: return "cold_start_600";
        8'd10: return "band0_fourth_step";
        8'd11: return "band_out_of_range_600_800";
        8'd12: return "calibration_fails";
        8'd13: return "dead_ring";
        8'd14: return "model_ratio_change";
        default: return "unknown";
    endcase
endfunction

function automatic command_t script(input logic [2:0] run_index, input logic [6:0] index);
    case (run_index)
        // nominal ring, 800 MHz from reset
        3'd0: case (index)
            7'd0: return c(OP_CASE, 0, 0);
            7'd1: return c(OP_WAIT, 0, 4);
            7'd2: return c(OP_READ, 0, 1);
            7'd3: return c(OP_READ, 1, 16);
            7'd4: return c(OP_READ, 2, 0);
            7'd5: return c(OP_READ, 5, 0);
            7'd6: return c(OP_READ, 6, 0);
            7'd7: return c(OP_READ, 7, 0);
            7'd8: return c(OP_WRITE, 1, 11);
            7'd9: return c(OP_READ, 1, 16);
            7'd10: return c(OP_WRITE, 1, 17);
            7'd11: return c(OP_READ, 1, 16);
            7'd12: return c(OP_WRITE, 1, 13);
            7'd13: return c(OP_READ, 1, 13);
            7'd14: return c(OP_WRITE, 1, 16);
            7'd15: return c(OP_READ, 1, 16);
            7'd16: return c(OP_WRITE, 3, 5);
            7'd17: return c(OP_WRITE, 0, 5);
            7'd18: return c(OP_READ, 0, 5);
            7'd19: return c(OP_READ, 3, 5);
            7'd20: return c(OP_WRITE, 4, 9);
            7'd21: return c(OP_WRITE, 0, 13);
            7'd22: return c(OP_READ, 0, 13);
            7'd23: return c(OP_READ, 4, 9);
            7'd24: return c(OP_WRITE, 3, 254);
            7'd25: return c(OP_READ, 3, 6);
            7'd26: return c(OP_WRITE, 4, 243);
            7'd27: return c(OP_READ, 4, 3);
            7'd28: return c(OP_WRITE, 0, 1);
            7'd29: return c(OP_READ, 0, 1);
            7'd30: return c(OP_WRITE, 5, 255);
            7'd31: return c(OP_READ, 5, 0);
            7'd32: return c(OP_WRITE, 8, 170);
            7'd33: return c(OP_READ, 8, 0);
            7'd34: return c(OP_WRITE, 15, 85);
            7'd35: return c(OP_READ, 15, 0);
            7'd36: return c(OP_WRITE, 2, 255);
            7'd37: return c(OP_READ, 2, 0);
            7'd38: return c(OP_WRITE, 6, 255);
            7'd39: return c(OP_READ, 6, 0);
            7'd40: return c(OP_CASE, 1, 0);
            7'd41: return c(OP_LOCK, 0, 6000);
            7'd42: return c(OP_BAND, 4, 0);
            7'd43: return c(OP_RATIO, 16, 0);
            7'd44: return c(OP_TRIM, 0, 0);
            7'd45: return c(OP_READ, 2, 5);
            7'd46: return c(OP_GAINS, 0, 1);
            7'd47: return c(OP_READ, 5, 0);
            7'd48: return c(OP_HOLD, 0, 300);
            7'd49: return c(OP_CASE, 2, 0);
            7'd50: return c(OP_WRITE, 1, 15);
            7'd51: return c(OP_WAIT, 0, 4);
            7'd52: return c(OP_LOCK, 0, 1500);
            7'd53: return c(OP_BAND, 4, 0);
            7'd54: return c(OP_RATIO, 15, 0);
            7'd55: return c(OP_TRIM, 0, 0);
            7'd56: return c(OP_HOLD, 0, 300);
            7'd57: return c(OP_CASE, 3, 0);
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
            7'd79: return c(OP_CASE, 4, 0);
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
            7'd92: return c(OP_CASE, 5, 0);
            7'd93: return c(OP_SET, 3, 1);
            7'd94: return c(OP_FLAG, 1, 200);
            7'd95: return c(OP_SET, 3, 0);
            7'd96: return c(OP_NO_LOCK, 0, 2);
            7'd97: return c(OP_LOCK, 0, 1500);
            7'd98: return c(OP_READ, 2, 7);
            7'd99: return c(OP_WRITE, 2, 2);
            7'd100: return c(OP_READ, 2, 5);
            7'd101: return c(OP_HOLD, 0, 200);
            7'd102: return c(OP_CASE, 6, 0);
            7'd103: return c(OP_SET, 0, 1);
            7'd104: return c(OP_WAIT, 0, 40);
            7'd105: return c(OP_NO_LOCK, 0, 8);
            7'd106: return c(OP_FLAG, 1, 1);
            7'd107: return c(OP_SET, 0, 0);
            7'd108: return c(OP_LOCK, 0, 1500);
            7'd109: return c(OP_READ, 2, 7);
            7'd110: return c(OP_WRITE, 2, 2);
            7'd111: return c(OP_HOLD, 0, 200);
            7'd112: return c(OP_CASE, 7, 0);
            7'd113: return c(OP_SET, 1, 1);
            7'd114: return c(OP_WRITE, 1, 16);
            7'd115: return c(OP_WAIT, 0, 4);
            7'd116: return c(OP_NO_LOCK, 0, 1000);
            7'd117: return c(OP_RESTARTS, 0, 0);
            7'd118: return c(OP_SET, 1, 0);
            7'd119: return c(OP_LOCK, 0, 1500);
            7'd120: return c(OP_WRITE, 2, 2);
            7'd121: return c(OP_READ, 2, 5);
            7'd122: return c(OP_HOLD, 0, 200);
            default: return c(OP_END, 0, 0);
        endcase

        // nominal ring, a ratio write inside the calibration after reset
        3'd1: case (index)
            7'd0: return c(OP_CASE, 8, 0);
            7'd1: return c(OP_WAIT, 0, 1400);
            7'd2: return c(OP_READ, 2, 0);
            7'd3: return c(OP_WRITE, 1, 12);
            7'd4: return c(OP_RATIO, 16, 0);
            7'd5: return c(OP_NO_LOCK, 0, 100);
            7'd6: return c(OP_READ, 2, 0);
            7'd7: return c(OP_FLAG, 2, 2500);
            7'd8: return c(OP_GAINS, 0, 1);
            7'd9: return c(OP_READ, 5, 0);
            7'd10: return c(OP_CASE, 9, 0);
            7'd11: return c(OP_LOCK, 0, 1500);
            7'd12: return c(OP_BAND, 2, 0);
            7'd13: return c(OP_RATIO, 12, 0);
            7'd14: return c(OP_TRIM, 0, 0);
            7'd15: return c(OP_READ, 2, 5);
            7'd16: return c(OP_HOLD, 0, 300);
            default: return c(OP_END, 0, 0);
        endcase

        // fast ring: 600 MHz on band 0, band 2 without gain, band 7 below the trim range
        3'd2: case (index)
            7'd0: return c(OP_CASE, 10, 0);
            7'd1: return c(OP_WAIT, 0, 4);
            7'd2: return c(OP_WRITE, 1, 12);
            7'd3: return c(OP_WAIT, 0, 4);
            7'd4: return c(OP_LOCK, 0, 6000);
            7'd5: return c(OP_BAND, 0, 0);
            7'd6: return c(OP_RATIO, 12, 0);
            7'd7: return c(OP_TRIM, 0, 0);
            7'd8: return c(OP_HOLD, 0, 200);
            7'd9: return c(OP_CASE, 11, 0);
            7'd10: return c(OP_READ, 5, 132);
            7'd11: return c(OP_READ, 2, 5);
            7'd12: return c(OP_GAINS, 0, 0);
            7'd13: return c(OP_WRITE, 1, 16);
            7'd14: return c(OP_WAIT, 0, 4);
            7'd15: return c(OP_LOCK, 0, 1500);
            7'd16: return c(OP_BAND, 3, 0);
            7'd17: return c(OP_RATIO, 16, 0);
            7'd18: return c(OP_TRIM, 0, 0);
            7'd19: return c(OP_HOLD, 0, 200);
            7'd20: return c(OP_CASE, 12, 0);
            7'd21: return c(OP_WRITE, 1, 14);
            7'd22: return c(OP_WAIT, 0, 4);
            7'd23: return c(OP_FLAG, 3, 600);
            7'd24: return c(OP_NO_LOCK, 0, 600);
            7'd25: return c(OP_READ, 2, 12);
            7'd26: return c(OP_READ, 3, 2);
            7'd27: return c(OP_WRITE, 1, 12);
            7'd28: return c(OP_WAIT, 0, 4);
            7'd29: return c(OP_LOCK, 0, 1500);
            7'd30: return c(OP_BAND, 0, 0);
            7'd31: return c(OP_READ, 2, 5);
            7'd32: return c(OP_HOLD, 0, 200);
            default: return c(OP_END, 0, 0);
        endcase

        // ring held off
        3'd3: case (index)
            7'd0: return c(OP_CASE, 13, 0);
            7'd1: return c(OP_SET, 2, 1);
            7'd2: return c(OP_FLAG, 2, 4000);
            7'd3: return c(OP_FLAG, 3, 400);
            7'd4: return c(OP_READ, 5, 255);
            7'd5: return c(OP_READ, 2, 12);
            7'd6: return c(OP_NO_LOCK, 0, 300);
            default: return c(OP_END, 0, 0);
        endcase

        // the model bench's sequence: cold start at 600 MHz, then a ratio write to 800 MHz
        3'd4: case (index)
            7'd0: return c(OP_CASE, 14, 0);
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
