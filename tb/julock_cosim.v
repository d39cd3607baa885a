module julock_cosim (
    input  wire [9:0]  inputs,
    output wire [26:0] outputs
);

    wire       ref_out, en, pre, div_rst, clr, trk_en, trk_pre, heat, coarse, lock, written, finished, failed;
    wire [1:0] sel, s;
    wire [2:0] band, p;
    wire [3:0] trim;

    julock_harness harness (
        .ref_in(inputs[9]),
        .fpre_in(inputs[8]),
        .fb_in(inputs[7]),
        .m_preset(inputs[6]),
        .m_away(inputs[5]),
        .m_moved(inputs[4]),
        .m_rail(inputs[3]),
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
        .trk_en(trk_en),
        .trk_pre(trk_pre),
        .heat(heat),
        .coarse(coarse),
        .lock(lock),
        .written(written),
        .finished(finished),
        .failed(failed)
    );

    // d_cosim lists each vector from its most significant bit
    assign outputs = {ref_out, en, pre, sel, div_rst, clr, band, trim, p, s, trk_en, trk_pre, heat, coarse, lock,
                      written, finished, failed};

endmodule
