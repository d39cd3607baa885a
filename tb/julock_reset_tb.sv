`timescale 1ns / 1ps

module julock_reset_tb;

    logic refclk = 1'b0;
    logic rst_n;
    logic fpre = 1'b0;
    logic fb = 1'b0;
    logic [3:0] addr = 4'd0;
    logic [7:0] wdata = 8'd0;
    logic we = 1'b0;
    logic clocks = 1'b0;

    wire [7:0] rdata;
    wire en, pre, div_rst, clr, lock, lol, trk_en, trk_pre;
    wire [1:0] sel, s;
    wire [2:0] band, p;
    wire [3:0] trim;

    julock_ctrl dut (
        .\ref (refclk),
        .rst_n(rst_n),
        .fpre(fpre),
        .fb(fb),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .en(en),
        .pre(pre),
        .sel(sel),
        .div_rst(div_rst),
        .clr(clr),
        .band(band),
        .trim(trim),
        .p(p),
        .s(s),
        .lock(lock),
        .lol(lol),
        .trk_en(trk_en),
        .trk_pre(trk_pre)
    );

    // clocks start only after reset is asserted, so that reset alone must define every output
    always #20 if (clocks) refclk = ~refclk;
    always #2.6 if (clocks) fpre = ~fpre;
    always #20.5 if (clocks) fb = ~fb;

    localparam int OUTPUTS = 14;
    logic [OUTPUTS-1:0] seen;
    string names [OUTPUTS] = '{"rdata", "en", "pre", "sel", "div_rst", "clr", "band", "trim", "p", "s", "lock", "lol", "trk_en", "trk_pre"};

    function automatic logic [OUTPUTS-1:0] unknown();
        unknown = '0;
        unknown[0] = $isunknown(rdata);
        unknown[1] = $isunknown(en);
        unknown[2] = $isunknown(pre);
        unknown[3] = $isunknown(sel);
        unknown[4] = $isunknown(div_rst);
        unknown[5] = $isunknown(clr);
        unknown[6] = $isunknown(band);
        unknown[7] = $isunknown(trim);
        unknown[8] = $isunknown(p);
        unknown[9] = $isunknown(s);
        unknown[10] = $isunknown(lock);
        unknown[11] = $isunknown(lol);
        unknown[12] = $isunknown(trk_en);
        unknown[13] = $isunknown(trk_pre);
    endfunction

    task automatic check(input string when);
        logic [OUTPUTS-1:0] now;
        now = unknown();
        for (int i = 0; i < OUTPUTS; i++) begin
            if (now[i] && !seen[i]) $display("unknown output %s %s at %t", names[i], when, $realtime);
        end
        seen = seen | now;
    endtask

    // reset is asserted from an unknown level, as at power-up
    initial begin
        $timeformat(-9, 1, " ns", 0);
        seen = '0;
        #0.5 rst_n = 1'b0;
        #0.5 check("in reset before any clock");
        #99 clocks = 1'b1;
        repeat (5) @(posedge refclk) check("in reset");
        #7 rst_n = 1'b1;
        repeat (400) begin
            @(posedge refclk) check("after reset");
            @(negedge refclk) check("after reset");
        end

        // register port after reset
        for (int a = 0; a < 16; a++) begin
            @(negedge refclk) addr = 4'(a);
            @(negedge refclk) check("on a register read");
        end

        // reset again while running, with the prescaler stopped
        clocks = 1'b0;
        #3 rst_n = 1'b0;
        #1 check("in reset with the clocks stopped");
        #50 clocks = 1'b1;
        repeat (3) @(posedge refclk) check("in reset");
        rst_n = 1'b1;
        repeat (50) @(posedge refclk) check("after reset");

        $display("unknowns = %0d", $countones(seen));
        $finish;
    end

endmodule
