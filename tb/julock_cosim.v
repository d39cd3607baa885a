module julock_cosim (
    input  wire [5:0]  inputs,
    output wire [22:0] outputs
);

    wire       ref_out, en, pre, div_rst, clr, lock, written, finished, failed;
    wire [1:0] sel, s;
    wire [2:0] band, p;
    wire [3:0] trim;

    julock_harness harness (
        .ref_in(inputs[5]),
        .fpre_in(inputs[4]),
        .fb_in(inputs[3]),
        .run(inputs[2:0]),
        .ref_out(ref_out),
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
        .written(written),
        .finished(finished),
        .failed(failed)
    );

    // d_cosim lists each vector from its most significant bit
    assign outputs = {ref_out, en, pre, sel, div_rst, clr, band, trim, p, s, lock, written, finished, failed};

endmodule
