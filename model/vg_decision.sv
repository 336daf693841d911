// vg_decision: the virtual-ground amplifier's decision during calibration, as a real-number model.
//
//   error(code) = vos - (code - 32) * lsb     volts; lsb = 0.3 mV, the trim DAC's step at the virtual ground:
//                                             a higher code makes the error more negative by one lsb
//   DEC         = error(code) > 0             once the decision has stood for t_dec (resolved to 5 ns);
//                                             until then DEC keeps the decision of the previous code
//   DEC is read through CAL: the reader is off (DEC = 0) in conversion.
//
// vos is the amplifier's untrimmed input offset referred to the virtual ground (volts, either sign).
// An unknown code gives an unknown decision, so x from the controller shows at DEC.
`timescale 1ns / 1ps

package vg_model;
    localparam real LSB = 0.3e-3;   // volts per code step
    localparam int  MID = 32;       // the code the search starts from

    // error(code) = vos - (code - 32) * lsb
    function automatic real error_v(input real vos, input int code);
        return vos - real'(code - MID) * LSB;
    endfunction

    // The search's target: the code that leaves the smallest positive error. At the ends of the range:
    // if every code leaves a positive error (vos > 31 lsb) that is code 63; if no code does (vos <= -32 lsb)
    // the rule rejects every trial and ends at code 0. Codes 1..63 are the only ones the rule tries, so
    // when error(1) <= 0 the result is 0 whatever error(0) is, which this definition also gives.
    function automatic int target_code(input real vos);
        int  best = -1;
        real e;
        for (int c = 0; c < 64; c++) begin
            e = error_v(vos, c);
            if (e > 0.0 && (best < 0 || e < error_v(vos, best))) best = c;
        end
        return (best < 0) ? 0 : best;
    endfunction
endpackage

module vg_decision (
    input  real        vos,     // volts
    input  real        t_dec,   // decision delay, ns
    input  logic       cal,     // the reader is on only in calibration
    input  logic [5:0] code,    // TRIM
    output logic       dec
);
    import vg_model::*;

    logic decision;   // the decision for the present code, without delay
    logic decided;    // the same once it has stood for t_dec; the previous code's decision is held meanwhile
    real  t_change = 0.0;

    always_comb decision = $isunknown(code) ? 1'bx : (error_v(vos, int'(code)) > 0.0);
    always @(decision) t_change = $realtime;
    always #5 if ($realtime - t_change >= t_dec) decided = decision;

    assign dec = (cal === 1'b1) ? decided : (cal === 1'b0) ? 1'b0 : 1'bx;
endmodule
