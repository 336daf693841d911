// model_tb: the real-number model's transfer curve (benches/model.py compiles and runs it in Icarus).
//
// The channel model (model/meisense_rn.sv) with its block parameters from the run folder's params.svh (written by
// benches/model.py from the block runs at the corner, each value naming its run): a 2 MHz clock, EN rising at
// 1 us, the real calibration (the controller's RTL around the amplifier model), then one conversion frame for each
// level: the invalid frame after DONE at 0 %, a 0 % frame, 1 % to 100 % of full scale (56 levels, denser at the
// bottom; 397 with +fine), and a last 0 % frame. The sense current steps 0.25 us into each frame's RST. PWR stays
// at 1.2 V, where the amplifier was calibrated; the amplifier error's change with load is vgerr's (dv).
// Prints, for each valid frame, a line
//   frame level_pct L isense_ua I held_v H ideal_v D window_us W verr_mv E
// (held: HOLDP - HOLDN 0.2 us into DRDY; ideal: (VREF - VCM) (Isense / IREF - 1/2); window: RST falling to STOP),
// then code, cal_cycles (clock edges from EN to DONE), late (comparator crossings placed late, must be 0), and a
// last line "model_tb complete". A frame with no DRDY, or no DONE within 70 cycles, ends the run without that line.
`timescale 1ns / 1ps

module model_tb;
    real isense = 0.0;   // A
    `include "tb_channel.svh"
    always @(isense) dv = (dv_load.n > 0) ? dv_load.at(isense) : 0.0;

    real levels [0:499];
    int  nlev = 0;

    task automatic add(input real pct);
        levels[nlev] = pct;
        nlev++;
    endtask

    int  cycles = 0;
    real t_fall, t_stop, held;

    initial begin
        `include "params.svh"
        // 0 %, then 1 % to 10 % in 0.5 % steps, 11 % to 20 % in 1 % steps, 22 % to 100 % in 3 % steps, then 0 %;
        // with +fine (make model-curves): 1 % to 100 % in 0.25 % steps
        add(0.0);
        if ($test$plusargs("fine")) begin
            for (int k = 4; k <= 400; k++) add(0.25 * k);
        end else begin
            for (int k = 2; k <= 20; k++) add(0.5 * k);
            for (int k = 11; k <= 20; k++) add(k);
            for (int k = 22; k <= 100; k += 3) add(k);
        end
        add(0.0);

        #1000 EN = 1'b1;
        wait_done(cycles);
        if (DONE !== 1'b1) begin
            $display("model_tb: no DONE within 70 clock edges of EN");
            $finish;
        end
        $display("code = %0d", TRIM);
        $display("cal_cycles = %0d", cycles);
        // the frame after DONE is the invalid one (no DRDY): its RST is already high
        isense = 0.0;
        for (int f = 0; f < nlev; f++) begin
            @(posedge RST);
            #250 isense = levels[f] / 100.0 * 10.0e-6;
            @(negedge RST) t_fall = $realtime;
            @(posedge STOP) t_stop = $realtime;
            @(posedge DRDY);
            #200 held = holdp - holdn;
            $display("frame level_pct %0.2f isense_ua %0.6f held_v %0.9f ideal_v %0.9f window_us %0.6f verr_mv %0.6f",
                     levels[f], isense * 1.0e6, held, (vref - vcm) * (isense / iref - 0.5), (t_stop - t_fall) * 1.0e-3,
                     verr * 1.0e3);
        end
        $display("late = %0d", dut.xcmp.late);
        $display("model_tb complete");
        $finish;
    end

    // an ERR frame has no DRDY: the run ends without its last line
    always @(posedge ERR) if (DONE === 1'b1) begin
        $display("model_tb: ERR in a conversion frame");
        $finish;
    end
    initial begin
        #10ms;
        $display("model_tb: time-out");
        $finish;
    end
endmodule
