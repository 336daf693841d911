// integrator_rn: one meisense integrator (top/integrator.spice: integ_ota, 6.25 pF MIM, offset-storing reset,
// steering and hold switches, 2 pF hold capacitor) as a real-number model.
//
//   RST high       VO = VCM                                    the offset-storing reset
//   integrating    VO = VCM + s_ramp(I) + Q / C                Q = the charge drawn from the summing node since
//                  s_ramp(I) = end(0) + (ramp - end(0)) I / I_ramp      RST fell; s_ramp is the start step as the
//                                                              ramp sees it: the reset's step plus the OTA's
//                                                              tracking lag, which grows with the slope
//   STOP rises     VO = VCM + Q / C + end(Q / C)               the input is steered to VDD; end() is the residual
//                                                              left at the end of integration against the
//                                                              integrated voltage (reset and steering steps, leak
//                                                              during the ramp, the capacitor's voltage coefficient)
//   after STOP     dVO/dt = leak(VO) / C                       what leaks once the input is steered away
//   HS high        VH = VO + hold(VO)                          the hold transfer, settled (hold_settle)
//
// Every figure is the block run model_integ's at the corner: C its c_pf (the full-scale ramp's slope), ramp and
// I_ramp its ramp_mv and ifs_ua (at the reference's 1.2 V trip point), end, leak and hold its end_mv_L, leak_pa_L
// and hold_mv_L at 0, 10, 50 and 100 % of full scale (x: the integrated voltage, or VO). The input current changes
// only while RST is high (the sense current steps there); the state advances every TICK and at each RST, STOP and HS
// edge.
`timescale 1ns / 1ps

module integrator_rn (
    input  logic rst,
    input  logic stop,
    input  logic hs,
    input  real  iin,    // A drawn from the summing node (the NMOS mirror sinks it): VO rises
    input  real  vcm,    // V
    output real  vo,     // V, the capacitor's output plate
    output real  vh      // V, the hold capacitor
);
    localparam real TICK = 2.0;   // ns

    real c      = 6.25e-12;  // F: the integrating capacitance (model_integ c_pf; 6.25 pF by design)
    real ramp   = -2.0e-3;   // V: the start step on the full-scale ramp (model_integ ramp_mv)
    real i_ramp = 1.0e-6;    // A: the current it was taken at (model_integ ifs_ua)
    table_rn endv ();        // x: Q / C (V), y: residual (V)
    table_rn leak ();        // x: VO (V), y: leak current (A)
    table_rn hold ();        // x: VO (V), y: VH - VO (V)

    real q = 0.0, t_last = 0.0, v_end = 0.0;
    bit  integrating = 1'b0, stopped = 1'b0;

    initial begin
        vo = 0.4;
        vh = 0.0;   // the hold capacitor starts empty, as after power-up
    end

    function automatic real s_ramp(input real i);
        return endv.at(0.0) + (ramp - endv.at(0.0)) * i / i_ramp;
    endfunction

    task automatic advance();
        real dt = ($realtime - t_last) * 1.0e-9;
        t_last = $realtime;
        if (integrating) q = q + iin * dt;
        else if (stopped) v_end = v_end + leak.at(v_end) / c * dt;
    endtask

    task automatic show();
        if (rst === 1'b1)     vo = vcm;
        else if (integrating) vo = vcm + s_ramp(iin) + q / c;
        else if (stopped)     vo = v_end;
        if (hs === 1'b1) vh = vo + hold.at(vo);
    endtask

    always @(posedge rst) begin
        advance();
        integrating = 1'b0;
        stopped = 1'b0;
        q = 0.0;
        show();
    end
    always @(negedge rst) begin
        t_last = $realtime;
        q = 0.0;
        integrating = (stop !== 1'b1);
        stopped = (stop === 1'b1);
        v_end = vcm + endv.at(0.0);
        show();
    end
    always @(posedge stop) if (integrating) begin
        advance();
        integrating = 1'b0;
        stopped = 1'b1;
        v_end = vcm + q / c + endv.at(q / c);
        show();
    end
    always @(hs) begin
        advance();
        show();
    end
    always #(TICK) begin
        advance();
        show();
    end
endmodule
