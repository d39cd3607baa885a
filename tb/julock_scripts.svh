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

function automatic command_t script(input logic [2:0] run_index, input logic [7:0] index);
    case (run_index)
        // nominal ring, 800 MHz from reset
        3'd0: case (index)
            8'd0: return c(OP_CASE, 0, 0);
            8'd1: return c(OP_WAIT, 0, 4);
            8'd2: return c(OP_READ, 0, 1);
            8'd3: return c(OP_READ, 1, 16);
            8'd4: return c(OP_READ, 2, 0);
            8'd5: return c(OP_READ, 5, 0);
            8'd6: return c(OP_READ, 6, 0);
            8'd7: return c(OP_READ, 7, 0);
            8'd8: return c(OP_WRITE, 1, 11);
            8'd9: return c(OP_READ, 1, 16);
            8'd10: return c(OP_WRITE, 1, 17);
            8'd11: return c(OP_READ, 1, 16);
            8'd12: return c(OP_WRITE, 1, 13);
            8'd13: return c(OP_READ, 1, 13);
            8'd14: return c(OP_WRITE, 1, 16);
            8'd15: return c(OP_READ, 1, 16);
            8'd16: return c(OP_WRITE, 3, 5);
            8'd17: return c(OP_WRITE, 0, 5);
            8'd18: return c(OP_READ, 0, 5);
            8'd19: return c(OP_READ, 3, 5);
            8'd20: return c(OP_WRITE, 4, 9);
            8'd21: return c(OP_WRITE, 0, 13);
            8'd22: return c(OP_READ, 0, 13);
            8'd23: return c(OP_READ, 4, 9);
            8'd24: return c(OP_WRITE, 3, 254);
            8'd25: return c(OP_READ, 3, 6);
            8'd26: return c(OP_WRITE, 4, 243);
            8'd27: return c(OP_READ, 4, 3);
            8'd28: return c(OP_WRITE, 0, 1);
            8'd29: return c(OP_READ, 0, 1);
            8'd30: return c(OP_WRITE, 5, 255);
            8'd31: return c(OP_READ, 5, 0);
            8'd32: return c(OP_WRITE, 8, 170);
            8'd33: return c(OP_READ, 8, 0);
            8'd34: return c(OP_WRITE, 15, 85);
            8'd35: return c(OP_READ, 15, 0);
            8'd36: return c(OP_WRITE, 11, 255);
            8'd37: return c(OP_READ, 9, 0);
            8'd38: return c(OP_READ, 10, 0);
            8'd39: return c(OP_READ, 11, 0);
            8'd40: return c(OP_READ, 12, 0);
            8'd41: return c(OP_READ, 13, 0);
            8'd42: return c(OP_READ, 14, 0);
            8'd43: return c(OP_WRITE, 2, 255);
            8'd44: return c(OP_READ, 2, 0);
            8'd45: return c(OP_WRITE, 6, 255);
            8'd46: return c(OP_READ, 6, 0);
            8'd47: return c(OP_WRITE, 7, 255);
            8'd48: return c(OP_READ, 7, 0);
            8'd49: return c(OP_CASE, 1, 0);
            8'd50: return c(OP_LOCK, 0, 6000);
            8'd51: return c(OP_BAND, 4, 0);
            8'd52: return c(OP_RATIO, 16, 0);
            8'd53: return c(OP_TRIM, 0, 0);
            8'd54: return c(OP_READ, 2, 5);
            8'd55: return c(OP_GAINS, 0, 1);
            8'd56: return c(OP_READ, 5, 0);
            8'd57: return c(OP_HOLD, 0, 300);
            8'd58: return c(OP_CASE, 2, 0);
            8'd59: return c(OP_WRITE, 1, 15);
            8'd60: return c(OP_WAIT, 0, 4);
            8'd61: return c(OP_LOCK, 0, 1500);
            8'd62: return c(OP_BAND, 4, 0);
            8'd63: return c(OP_RATIO, 15, 0);
            8'd64: return c(OP_TRIM, 0, 0);
            8'd65: return c(OP_HOLD, 0, 300);
            8'd66: return c(OP_CASE, 3, 0);
            8'd67: return c(OP_WRITE, 1, 13);
            8'd68: return c(OP_WAIT, 0, 4);
            8'd69: return c(OP_LOCK, 0, 1500);
            8'd70: return c(OP_BAND, 2, 0);
            8'd71: return c(OP_RATIO, 13, 0);
            8'd72: return c(OP_TRIM, 0, 0);
            8'd73: return c(OP_HOLD, 0, 200);
            8'd74: return c(OP_WRITE, 1, 14);
            8'd75: return c(OP_WAIT, 0, 4);
            8'd76: return c(OP_LOCK, 0, 1500);
            8'd77: return c(OP_BAND, 3, 0);
            8'd78: return c(OP_RATIO, 14, 0);
            8'd79: return c(OP_TRIM, 0, 0);
            8'd80: return c(OP_HOLD, 0, 200);
            8'd81: return c(OP_WRITE, 1, 15);
            8'd82: return c(OP_WAIT, 0, 4);
            8'd83: return c(OP_LOCK, 0, 1500);
            8'd84: return c(OP_BAND, 4, 0);
            8'd85: return c(OP_RATIO, 15, 0);
            8'd86: return c(OP_TRIM, 0, 0);
            8'd87: return c(OP_HOLD, 0, 200);
            8'd88: return c(OP_CASE, 4, 0);
            8'd89: return c(OP_WRITE, 1, 12);
            8'd90: return c(OP_WAIT, 0, 4);
            8'd91: return c(OP_LOCK, 0, 1500);
            8'd92: return c(OP_BAND, 2, 0);
            8'd93: return c(OP_HOLD, 0, 100);
            8'd94: return c(OP_MARK, 0, 16);
            8'd95: return c(OP_WAIT, 0, 4);
            8'd96: return c(OP_TIMED, 0, 500);
            8'd97: return c(OP_BAND, 4, 0);
            8'd98: return c(OP_RATIO, 16, 0);
            8'd99: return c(OP_TRIM, 0, 0);
            8'd100: return c(OP_HOLD, 0, 200);
            8'd101: return c(OP_CASE, 5, 0);
            8'd102: return c(OP_SET, 3, 1);
            8'd103: return c(OP_FLAG, 1, 200);
            8'd104: return c(OP_SET, 3, 0);
            8'd105: return c(OP_NO_LOCK, 0, 2);
            8'd106: return c(OP_LOCK, 0, 1500);
            8'd107: return c(OP_READ, 2, 7);
            8'd108: return c(OP_WRITE, 2, 2);
            8'd109: return c(OP_READ, 2, 5);
            8'd110: return c(OP_HOLD, 0, 200);
            8'd111: return c(OP_CASE, 6, 0);
            8'd112: return c(OP_SET, 0, 1);
            8'd113: return c(OP_WAIT, 0, 40);
            8'd114: return c(OP_NO_LOCK, 0, 8);
            8'd115: return c(OP_FLAG, 1, 1);
            8'd116: return c(OP_SET, 0, 0);
            8'd117: return c(OP_LOCK, 0, 1500);
            8'd118: return c(OP_READ, 2, 7);
            8'd119: return c(OP_WRITE, 2, 2);
            8'd120: return c(OP_HOLD, 0, 200);
            8'd121: return c(OP_CASE, 7, 0);
            8'd122: return c(OP_SET, 1, 1);
            8'd123: return c(OP_WRITE, 1, 16);
            8'd124: return c(OP_WAIT, 0, 4);
            8'd125: return c(OP_NO_LOCK, 0, 1000);
            8'd126: return c(OP_RESTARTS, 0, 0);
            8'd127: return c(OP_SET, 1, 0);
            8'd128: return c(OP_LOCK, 0, 1500);
            8'd129: return c(OP_WRITE, 2, 2);
            8'd130: return c(OP_READ, 2, 5);
            8'd131: return c(OP_HOLD, 0, 200);
            default: return c(OP_END, 0, 0);
        endcase

        // nominal ring, a ratio write inside the calibration after reset
        3'd1: case (index)
            8'd0: return c(OP_CASE, 8, 0);
            8'd1: return c(OP_WAIT, 0, 1400);
            8'd2: return c(OP_READ, 2, 0);
            8'd3: return c(OP_WRITE, 1, 12);
            8'd4: return c(OP_RATIO, 16, 0);
            8'd5: return c(OP_NO_LOCK, 0, 100);
            8'd6: return c(OP_READ, 2, 0);
            8'd7: return c(OP_FLAG, 2, 2500);
            8'd8: return c(OP_GAINS, 0, 1);
            8'd9: return c(OP_READ, 5, 0);
            8'd10: return c(OP_CASE, 9, 0);
            8'd11: return c(OP_LOCK, 0, 1500);
            8'd12: return c(OP_BAND, 2, 0);
            8'd13: return c(OP_RATIO, 12, 0);
            8'd14: return c(OP_TRIM, 0, 0);
            8'd15: return c(OP_READ, 2, 5);
            8'd16: return c(OP_HOLD, 0, 300);
            default: return c(OP_END, 0, 0);
        endcase

        // fast ring: 600 MHz on band 0, band 2 without gain, band 7 below the trim range
        3'd2: case (index)
            8'd0: return c(OP_CASE, 10, 0);
            8'd1: return c(OP_WAIT, 0, 4);
            8'd2: return c(OP_WRITE, 1, 12);
            8'd3: return c(OP_WAIT, 0, 4);
            8'd4: return c(OP_LOCK, 0, 6000);
            8'd5: return c(OP_BAND, 0, 0);
            8'd6: return c(OP_RATIO, 12, 0);
            8'd7: return c(OP_TRIM, 0, 0);
            8'd8: return c(OP_HOLD, 0, 200);
            8'd9: return c(OP_CASE, 11, 0);
            8'd10: return c(OP_READ, 5, 132);
            8'd11: return c(OP_READ, 2, 5);
            8'd12: return c(OP_GAINS, 0, 0);
            8'd13: return c(OP_WRITE, 1, 16);
            8'd14: return c(OP_WAIT, 0, 4);
            8'd15: return c(OP_LOCK, 0, 1500);
            8'd16: return c(OP_BAND, 3, 0);
            8'd17: return c(OP_RATIO, 16, 0);
            8'd18: return c(OP_TRIM, 0, 0);
            8'd19: return c(OP_HOLD, 0, 200);
            8'd20: return c(OP_CASE, 12, 0);
            8'd21: return c(OP_WRITE, 1, 14);
            8'd22: return c(OP_WAIT, 0, 4);
            8'd23: return c(OP_FLAG, 3, 600);
            8'd24: return c(OP_NO_LOCK, 0, 600);
            8'd25: return c(OP_READ, 2, 12);
            8'd26: return c(OP_READ, 3, 2);
            8'd27: return c(OP_WRITE, 1, 12);
            8'd28: return c(OP_WAIT, 0, 4);
            8'd29: return c(OP_LOCK, 0, 1500);
            8'd30: return c(OP_BAND, 0, 0);
            8'd31: return c(OP_READ, 2, 5);
            8'd32: return c(OP_HOLD, 0, 200);
            default: return c(OP_END, 0, 0);
        endcase

        // ring held off
        3'd3: case (index)
            8'd0: return c(OP_CASE, 13, 0);
            8'd1: return c(OP_SET, 2, 1);
            8'd2: return c(OP_FLAG, 2, 4000);
            8'd3: return c(OP_FLAG, 3, 400);
            8'd4: return c(OP_READ, 5, 255);
            8'd5: return c(OP_READ, 2, 12);
            8'd6: return c(OP_NO_LOCK, 0, 300);
            default: return c(OP_END, 0, 0);
        endcase

        // the model bench's sequence: cold start at 600 MHz, then a ratio write to 800 MHz
        3'd4: case (index)
            8'd0: return c(OP_CASE, 14, 0);
            8'd1: return c(OP_WAIT, 0, 4);
            8'd2: return c(OP_WRITE, 1, 12);
            8'd3: return c(OP_WAIT, 0, 4);
            8'd4: return c(OP_LOCK, 0, 6000);
            8'd5: return c(OP_HOLD, 0, 100);
            8'd6: return c(OP_MARK, 0, 16);
            8'd7: return c(OP_WAIT, 0, 4);
            8'd8: return c(OP_TIMED, 0, 1000);
            8'd9: return c(OP_HOLD, 0, 300);
            default: return c(OP_END, 0, 0);
        endcase

        default: return c(OP_END, 0, 0);
    endcase
endfunction
