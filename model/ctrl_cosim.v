module ctrl_cosim #(
    parameter logic [7:0] FIRST_RATIO = 8'd12,
    parameter logic [7:0] SECOND_RATIO = 8'd16,
    parameter int HOLD_CYCLES = 16
) (
    input  wire [3:0]  inputs,
    output wire [22:0] outputs
);

    // one vector each way because vlnggen reorders ports, and xspice lists bit 3 and bit 22 first
    wire       clock = inputs[3];
    wire       rst_n = inputs[2];
    wire [7:0] rdata;
    wire       en, pre, div_rst, clr, lock, lol, trk_en, trk_pre;
    wire [1:0] sel, s;
    wire [2:0] band, p;
    wire [3:0] trim;

    logic [3:0] addr;
    logic [7:0] wdata;
    logic       we, written;
    logic [1:0] step;
    logic [7:0] held;

    julock_ctrl ctrl (
        .\ref (clock),
        .rst_n(rst_n),
        .fpre(inputs[1]),
        .fb(inputs[0]),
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

    // the first ratio is written once after reset and the second after lock has held for HOLD_CYCLES,
    // and the writes change on the falling edge because the port samples on the rising one
    always_ff @(negedge clock or negedge rst_n) begin
        if (!rst_n) begin
            addr <= 4'd0;
            wdata <= 8'd0;
            we <= 1'b0;
            written <= 1'b0;
            step <= 2'd0;
            held <= 8'd0;
        end else begin
            we <= 1'b0;
            case (step)
                2'd0: begin
                    addr <= 4'd1;
                    wdata <= FIRST_RATIO;
                    we <= 1'b1;
                    step <= 2'd1;
                end
                2'd1: begin
                    held <= lock ? held + 8'd1 : 8'd0;
                    if (lock && held == 8'(HOLD_CYCLES)) begin
                        wdata <= SECOND_RATIO;
                        we <= 1'b1;
                        written <= 1'b1;
                        step <= 2'd2;
                    end
                end
                default: ;
            endcase
        end
    end

    assign outputs = {en, pre, sel, div_rst, clr, band, trim, p, s, lock, lol, written, trk_en, trk_pre};

endmodule
