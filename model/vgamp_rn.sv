// vgamp_rn: the virtual-ground amplifier with its trim DAC, as a real-number model.
//
//   trim(code)  = (code - 32) * lsb_up      for code >= 32     the trim DAC's input-referred shift, volts
//               = (code - 32) * lsb_dn      for code <  32     (trimdac_dc: lsb_up = range_pos / 31,
//                                                               lsb_dn = -range_neg / 32)
//   error(code) = vos - trim(code) + dv                         the virtual-ground error V(SNS) - V(PWR) in
//                                                               conversion; vos is vgerr's os_mv (code 32,
//                                                               10 % of full scale, before trim); dv its change
//                                                               from that point with PWR and load (vgerr's points)
//   in CAL      = vos - trim(code) + (lsb_up + lsb_dn) / 4      the inputs shorted at PWR, and one more DAC unit
//                                                               on TRN (half an LSB), which centres the SAR's
//                                                               residual in conversion (cells/trimdac.spice)
//   DEC         = error_cal(code) > 0                           once the decision has stood for t_dec (resolved
//                                                               to 5 ns); until then DEC keeps the previous
//                                                               code's decision. DEC is read through CAL: the
//                                                               reader is off (DEC = 0) in conversion.
// An unknown code gives an unknown decision, so x from the controller shows at DEC.
// In the channel model (model/meisense_rn.sv) the loop holds the sense current whatever the error; the error is
// reported (the copy error is error / the sense device's drop), and does not enter the held output.
`timescale 1ns / 1ps

package vgamp_model;
    localparam int MID = 32;   // the code the search starts from, zero trim

    function automatic real trim_v(input int code, input real lsb_up, input real lsb_dn);
        return (code >= MID) ? real'(code - MID) * lsb_up : real'(code - MID) * lsb_dn;
    endfunction

    // error(code) in conversion, before dv
    function automatic real error_v(input real vos, input int code, input real lsb_up, input real lsb_dn);
        return vos - trim_v(code, lsb_up, lsb_dn);
    endfunction

    // error(code) in CAL: half an LSB more
    function automatic real cal_error_v(input real vos, input int code, input real lsb_up, input real lsb_dn);
        return error_v(vos, code, lsb_up, lsb_dn) + (lsb_up + lsb_dn) / 4.0;
    endfunction

    // The search's target: the code that leaves the smallest positive CAL error (the SAR keeps a trial bit while
    // DEC = 1). At the ends of the range: if every code leaves a positive error that is code 63; if no code does,
    // the rule rejects every trial and ends at code 0. Codes 1..63 are the only ones the rule tries, so when
    // error(1) <= 0 the result is 0 whatever error(0) is, which this definition also gives.
    function automatic int target_code(input real vos, input real lsb_up, input real lsb_dn);
        int  best = -1;
        real e;
        for (int c = 0; c < 64; c++) begin
            e = cal_error_v(vos, c, lsb_up, lsb_dn);
            if (e > 0.0 && (best < 0 || e < cal_error_v(vos, best, lsb_up, lsb_dn))) best = c;
        end
        return (best < 0) ? 0 : best;
    endfunction
endpackage

module vgamp_rn (
    input  real        vos,      // volts: untrimmed offset (vgerr os_mv)
    input  real        lsb_up,   // volts per code above 32 (trimdac_dc)
    input  real        lsb_dn,   // volts per code below 32 (trimdac_dc)
    input  real        t_dec,    // ns: how long a decision takes to stand
    input  real        dv,       // volts: the error's change with PWR and load (0 at vgerr's os_mv point)
    input  logic       cal,      // the reader is on only in calibration
    input  logic [5:0] code,     // TRIM
    output real        verr,     // volts: the error in conversion
    output logic       dec
);
    import vgamp_model::*;

    logic decision;   // the decision for the present code, without delay
    logic decided;    // the same once it has stood for t_dec; the previous code's decision is held meanwhile
    real  t_change = 0.0;

    always_comb decision = $isunknown(code) ? 1'bx : (cal_error_v(vos, int'(code), lsb_up, lsb_dn) > 0.0);
    always @(decision) t_change = $realtime;
    always #5 if ($realtime - t_change >= t_dec) decided = decision;

    always @* verr = $isunknown(code) ? 0.0 : error_v(vos, int'(code), lsb_up, lsb_dn) + dv;

    assign dec = (cal === 1'b1) ? decided : (cal === 1'b0) ? 1'b0 : 1'bx;
endmodule
