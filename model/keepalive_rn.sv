// keepalive_rn: the keep-alive (cells/keepalive.spice) as a real-number model.
//
//   IKA = ika                                  into IN: it flows through the feedback device and the data mirror
//   IKC = (ika + cancel / 100 * 10 uA) / 10    into the data integrator's input, against the mirrored IKA / 10
//
// ika (A) and cancel (% of full scale: 10 IKC - IKA over 10 uA) are keepalive_dc's ika_ua and cancel_pct_fs.
// What the data mirror's ratio does to IKA is the mirror's part (model/mirror_rn.sv).
`timescale 1ns / 1ps

module keepalive_rn (
    output real ika,   // A
    output real ikc    // A
);
    real ika_set = 2.0e-6;   // A
    real cancel  = 0.0;      // % of full scale

    always @(ika_set or cancel) begin
        ika = ika_set;
        ikc = (ika_set + cancel / 100.0 * 10.0e-6) / 10.0;
    end
endmodule
