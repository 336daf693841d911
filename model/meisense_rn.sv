// meisense_rn: the meisense channel as a real-number model: the blocks of top/meisense.spice, one module each, and
// the controller's RTL (rtl/meisense_ctrl.sv).
//
//   data mirror          IN = Isense + IKA                      the feedback device carries the sense current
//                                                               and the keep-alive (model/keepalive_rn.sv)
//   data integrator      I = I(OA, data) - IKC                  the keep-alive cancelled at its input
//   reference integrator I = I(OA, reference), IN = IREF
//   zero integrator      I = I(OB, reference)                   half the reference's slope: the zero level
//   comparator           the reference integrator's VO against VREF sets STOP, which stops all three
//   held output          HOLDP - HOLDN = VH(data) - VH(zero)
//   amplifier            calibrated by the controller's SAR on DEC; its error in conversion is reported (verr),
//                        the sense current is the loop's (the copy error is the amplifier's row, not the held output's)
//
// Ideally HOLDP - HOLDN = (VREF - VCM) (Isense / IREF - 1/2); each block's departure from that is its own
// module's equation, with the figures of its block run at the corner.
`timescale 1ns / 1ps

module meisense_rn (
    input  logic       CLK,
    input  logic       EN,
    input  real        isense,   // A, the sense device's current that the loop holds
    input  real        iref,     // A
    input  real        vref,     // V
    input  real        vcm,      // V
    input  real        dv,       // V, the amplifier error's change with PWR and load (see vgamp_rn)
    output real        holdp,
    output real        holdn,
    output real        verr,     // V, the virtual-ground error in conversion
    output logic       DONE,
    output logic       DRDY,
    output logic       ERR,
    output logic [5:0] TRIM,
    output logic       RST,
    output logic       STOP,
    output logic       CAL
);
    logic CLR, FSTOP, HS, DEC;
    real  ika, ikc, id_a, id_b, ir_a, ir_b, vo_d, vo_r, vo_z, vh_r;

    meisense_ctrl ctrl (
        .CLK(CLK), .EN(EN), .STOP(STOP), .DEC(DEC), .RANGE(1'b0), .CAL(CAL), .TRIM(TRIM), .RST(RST), .CLR(CLR),
        .FSTOP(FSTOP), .HS(HS), .DONE(DONE), .DRDY(DRDY), .ERR(ERR), .DEM(), .ARANGE()
    );

    // the amplifier's parameters are set from the block runs (benches/model.py) through these variables
    real vos = 0.0, lsb_up = 0.3e-3, lsb_dn = 0.3e-3, t_dec = 1000.0;
    vgamp_rn     xvg  (.vos(vos), .lsb_up(lsb_up), .lsb_dn(lsb_dn), .t_dec(t_dec), .dv(dv), .cal(CAL), .code(TRIM),
                       .verr(verr), .dec(DEC));
    keepalive_rn xka  (.ika(ika), .ikc(ikc));
    mirror_rn    xmd  (.iin(isense + ika), .ia(id_a), .ib(id_b));
    mirror_rn    xmr  (.iin(iref), .ia(ir_a), .ib(ir_b));
    integrator_rn xid (.rst(RST), .stop(STOP), .hs(HS), .iin(id_a - ikc), .vcm(vcm), .vo(vo_d), .vh(holdp));
    integrator_rn xir (.rst(RST), .stop(STOP), .hs(HS), .iin(ir_a), .vcm(vcm), .vo(vo_r), .vh(vh_r));
    integrator_rn xiz (.rst(RST), .stop(STOP), .hs(HS), .iin(ir_b), .vcm(vcm), .vo(vo_z), .vh(holdn));
    comparator_rn xcmp (.inp(vo_r), .inn(vref), .clr(CLR), .fstop(FSTOP), .stop(STOP));
endmodule
