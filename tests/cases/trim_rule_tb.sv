module trim_rule_tb;

    wire [7:0] rdata;
    wire en, pre, div_rst, clr, lock, lol;
    wire [1:0] sel, s;
    wire [2:0] band, p;
    wire [3:0] trim;

    julock_ctrl dut (
        .\ref (1'b0), .rst_n(1'b0), .fpre(1'b0), .fb(1'b0), .addr(4'd0), .wdata(8'd0), .we(1'b0),
        .rdata(rdata), .en(en), .pre(pre), .sel(sel), .div_rst(div_rst), .clr(clr), .band(band), .trim(trim),
        .p(p), .s(s), .lock(lock), .lol(lol)
    );

    initial begin
        for (int gain = 0; gain < 256; gain++) begin
            $display("gain %0d code %0d usable %0d", gain, dut.trim_code(8'(gain)), dut.gain_in_range(8'(gain)));
        end
        $finish;
    end

endmodule
