// cal_tb: calibrations of the real-number model over 200 fixed-seed offsets (make model-cal).
//
// The channel model (model/meisense_rn.sv) with its block parameters from a corner's params.svh (written by the model
// bench; make model-cal runs that bench first), the controller's RTL doing the real search on the amplifier model's
// DEC. Each case draws the amplifier's untrimmed offset as the corner's vos (vgerr's os_mv) plus a normal draw of
// sigma 2 mV (the plan's budget for the untrimmed offset's sigma; seed 20261223, fixed), holds EN low for 4 cycles,
// raises it and waits for DONE. Prints a line per case
//   cal case K vos_mv V code C residual_mv R cycles N
// (residual: the conversion error at the final code, PWR 1.2 V), then cal_cases, residual_min_mv, residual_max_mv,
// cycles_max, rail_codes (cases ending at code 0 or 63), target_miss (cases whose code is not
// vgamp_model::target_code of their offset), and a last line "cal_tb complete".
`timescale 1ns / 1ps

module cal_tb;
    import vgamp_model::*;

    real isense = 1.0e-6;   // A
    `include "tb_channel.svh"

    int  seed = 20261223;
    real vos0, rmin = 1.0, rmax = -1.0;
    int  cycles, cmax = 0, rails = 0, miss = 0;

    initial begin
        `include "params.svh"
        vos0 = dut.vos;
        for (int k = 0; k < 200; k++) begin
            EN = 1'b0;
            dut.vos = vos0 + $dist_normal(seed, 0, 2000) * 1.0e-6;
            repeat (4) @(posedge CLK);
            #100 EN = 1'b1;
            wait_done(cycles);
            if (DONE !== 1'b1) begin
                $display("cal_tb: case %0d: no DONE within 70 clock edges", k);
                $finish;
            end
            #10;
            $display("cal case %0d vos_mv %0.4f code %0d residual_mv %0.4f cycles %0d", k, dut.vos * 1e3, TRIM,
                     verr * 1e3, cycles);
            if (verr < rmin) rmin = verr;
            if (verr > rmax) rmax = verr;
            if (cycles > cmax) cmax = cycles;
            if (TRIM == 0 || TRIM == 63) rails++;
            if (TRIM != target_code(dut.vos, dut.lsb_up, dut.lsb_dn)) miss++;
        end
        $display("cal_cases = 200");
        $display("residual_min_mv = %0.4f", rmin * 1e3);
        $display("residual_max_mv = %0.4f", rmax * 1e3);
        $display("cycles_max = %0d", cmax);
        $display("rail_codes = %0d", rails);
        $display("target_miss = %0d", miss);
        $display("cal_tb complete");
        $finish;
    end
endmodule
