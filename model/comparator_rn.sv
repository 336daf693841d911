// comparator_rn: the comparator and its STOP latch (cells/comparator.spice) as a real-number model.
//
//   crossing   INP rises through INN + offset                  interpolated between INP's updates (the ramp is
//                                                              straight between them)
//   STOP       set td after the crossing, or at once by FSTOP; cleared while CLR is high (CLR wins)
//
// td (ns) and offset (V) are comp_td's td_ns and offset_mv, taken on the real 0.16 V/us ramp with the three
// integrators as load. A crossing whose STOP would fall before the update that found it is an error (late).
`timescale 1ns / 1ps

module comparator_rn (
    input  real  inp,     // V, the reference integrator's VO
    input  real  inn,     // V, VREF
    input  logic clr,
    input  logic fstop,
    output logic stop
);
    real td     = 17.0;   // ns
    real offset = 0.0;    // V
    real v_prev = 0.0, t_prev = 0.0, t_cross;
    int  late = 0;        // crossings found too late to place STOP (must stay 0)

    initial stop = 1'b0;

    always @(inp) begin
        if (clr !== 1'b1 && stop !== 1'b1 && v_prev < inn + offset && inp >= inn + offset) begin
            t_cross = t_prev + (inn + offset - v_prev) / (inp - v_prev) * ($realtime - t_prev);
            if (t_cross + td < $realtime) late++;
            fork
                begin
                    #((t_cross + td > $realtime) ? t_cross + td - $realtime : 0.0);
                    if (clr !== 1'b1) stop = 1'b1;
                end
            join_none
        end
        v_prev = inp;
        t_prev = $realtime;
    end

    always @(clr or fstop)
        if (clr === 1'b1)          stop = 1'b0;
        else if (fstop === 1'b1)   stop = 1'b1;
endmodule
