// ctrl_tb: self-checking bench of the synthesised meisense controller around the model.
//
// The DUT is build/ctrl/meisense_ctrl.v (sky130_fd_sc_hd cells, kit Verilog models). Around it: the real-number
// model's amplifier with its trim (model/vgamp_rn.sv: error(code) = vos - trim(code), trim (code - 32) lsb_up above
// code 32 and (code - 32) lsb_dn below, half an LSB more in CAL, DEC = CAL error > 0 after t_dec) and the comparator's
// STOP latch (tests/logic/comp_stop.sv). A 2 MHz clock; EN, STOP and DEC change off the clock edges. The cases
// cycle through the trim DAC's LSBs at tt, ss_cold and ff_hot (trimdac_dc's ranges in the CI run of 2026-12-23,
// extracted core: +9.68 / -9.42, +9.00 / -8.76, +10.60 / -10.32 mV, over 31 and 32 codes).
//
// Each case sets an offset and a decision delay, holds EN low, then raises EN and checks:
//   reset     with EN low every output is at its reset value (also right after EN falls mid-run)
//   done      DONE rises within 60 clock edges of EN rising, and CAL falls on the same edge
//   code      the final TRIM is vgamp_model::target_code(vos, lsb_up, lsb_dn): the code leaving the smallest
//             positive CAL error, 63 when every code leaves a positive error, 0 when none does (the rule rejects
//             every trial); where the target lies inside the range (1 to 62) the conversion error at the final
//             code lies in (-h, step - h], h = (lsb_up + lsb_dn) / 4 the CAL-only half unit and step the LSB to the
//             next code: within about half an LSB of zero (the residual that the half unit centres)
//   frames    frames of 20 cycles: RST and CLR in 0-1; with STOP in time, HS in 17-18 and DRDY in 19, except
//             no DRDY in the first frame after DONE; with no STOP by cycle 16 (none, or late), FSTOP in 17-19,
//             ERR from 17 until the next frame's decision, no HS and no DRDY; TRIM, DONE, CAL held
//   abort     EN low in mid-calibration (some cases) and mid-conversion (every case) returns to reset
//   dem       DEM one-hot at every check: pair 0 at reset, in calibration and at DONE, and in each frame pair 0 in
//             cycles 0-2, then pair (cycle - 2) mod 11; with EN high it changes only within T_DEM of a rising clock
//             edge, at most once a cycle
//   range     ARANGE, the applied range: 0 at reset and through calibration, RANGE's value from DONE when RANGE
//             holds still (every fourth case runs with RANGE high throughout, and calibrates as the others do)
// The range cases (run_range_case) change RANGE once, off the clock edges, and check HS, DRDY and ARANGE at every
// cycle of six frames against the rule of rtl/meisense_ctrl.sv as the plan states it. RANGE passes a two-flop
// synchroniser, so a change in cycle k is seen from cycle k + 2:
//   in conversion, a change in cycle k of frame f with k <= 14 is seen before HS: frames f and f + 1 have no HS
//             and no DRDY, and ARANGE takes the new value in cycle 0 of frame f + 1; with k >= 15 frame f is as
//             usual and the same happens one frame later (frames f + 1 and f + 2, ARANGE from frame f + 2)
//   in calibration, a change in the cycle after clock edge m (counted from EN) with DONE at edge d is applied
//             with DONE when m <= d - 3, and costs no frame; later, it is seen in frame 0, which loses HS (it has
//             no DRDY anyway), frame 1 has no HS and no DRDY and ARANGE changes in its cycle 0
//   toggling  RANGE changing in cycle 5 of every frame from frame 1: no HS and no DRDY from frame 1 on, and ARANGE
//             following at each frame's cycle 0 from frame 2
// All in both directions. range_cases counts the range cases run.
// A STOP counts as in time when it comes at most 6.2 us after RST falls (the two-flop synchroniser must see it by
// the end of cycle 16, 6.5 us); late ones come 8 us after, in cycle 18. Nothing in between is used.
// Prints failures (failed checks), cases_up and cases_down (cases run and checked whose target code is above or
// below 32), cases_mid (target 32), cases (all run), done_cycles_max (most clock edges from EN to DONE), dem_checks
// (DEM checks run, sampled and at its changes), and a last line "ctrl_tb complete" that the script requires.
`timescale 1ns / 1ps

module ctrl_tb;
    import vgamp_model::*;

    localparam real TCLK     = 500.0;   // 2 MHz
    localparam int  DONE_MAX = 60;      // clock edges from EN to DONE
    localparam int  NF       = 5;       // frames checked per case
    localparam real T_OK_MAX = 6200.0;  // latest STOP (ns after RST falls) that must count as in time
    localparam int  STDERR   = 32'h8000_0002;
    localparam int  PAIRS    = 11;      // data mirror output pairs on DEM
    localparam time T_DEM    = 5;       // latest DEM change (ns after the rising clock edge)

    logic CLK = 1'b0, EN = 1'b0, RANGE = 1'b0;
    wire  STOP, DEC;
    wire  CAL, RST, CLR, FSTOP, HS, DONE, DRDY, ERR, ARANGE;
    wire  [5:0] TRIM;
    wire  [PAIRS-1:0] DEM;
    real  vos = 0.0, t_dec = 2000.0, t_stop = -1.0, lsb_up = 0.3e-3, lsb_dn = 0.3e-3;

    meisense_ctrl dut (
        .CLK(CLK), .EN(EN), .STOP(STOP), .DEC(DEC), .RANGE(RANGE), .CAL(CAL),
        .TRIM_0(TRIM[0]), .TRIM_1(TRIM[1]), .TRIM_2(TRIM[2]), .TRIM_3(TRIM[3]), .TRIM_4(TRIM[4]), .TRIM_5(TRIM[5]),
        .RST(RST), .CLR(CLR), .FSTOP(FSTOP), .HS(HS), .DONE(DONE), .DRDY(DRDY), .ERR(ERR),
        .DEM_0(DEM[0]), .DEM_1(DEM[1]), .DEM_2(DEM[2]), .DEM_3(DEM[3]), .DEM_4(DEM[4]), .DEM_5(DEM[5]),
        .DEM_6(DEM[6]), .DEM_7(DEM[7]), .DEM_8(DEM[8]), .DEM_9(DEM[9]), .DEM_10(DEM[10]), .ARANGE(ARANGE)
    );
    vgamp_rn    vg (.vos(vos), .lsb_up(lsb_up), .lsb_dn(lsb_dn), .t_dec(t_dec), .dv(0.0), .cal(CAL), .code(TRIM),
                    .verr(), .dec(DEC));
    comp_stop   cmp (.rst(RST), .clr(CLR), .fstop(FSTOP), .t_stop(t_stop), .stop(STOP));

    always #(TCLK / 2) CLK = ~CLK;

    int failures = 0, cases_up = 0, cases_down = 0, cases_mid = 0, cases_run = 0, done_max = 0, dem_checks = 0;
    int range_cases = 0;
    int case_id = -1;

    task automatic fail(input int id, input string what);
        failures++;
        $fdisplay(STDERR, "ctrl_tb: case %0d (vos %0.4f mV) t=%0t ns: %s", id, vos * 1e3, $time, what);
    endtask

    function automatic string outs();
        return $sformatf("CAL=%b TRIM=%0d(%b) RST=%b CLR=%b FSTOP=%b HS=%b DONE=%b DRDY=%b ERR=%b DEM=%b RANGE=%b ARANGE=%b",
                         CAL, TRIM, TRIM, RST, CLR, FSTOP, HS, DONE, DRDY, ERR, DEM, RANGE, ARANGE);
    endfunction

    function automatic bit at_reset();
        return CAL === 1'b1 && TRIM === 6'd32 && RST === 1'b1 && CLR === 1'b1 && FSTOP === 1'b0 &&
               HS === 1'b0 && DONE === 1'b0 && DRDY === 1'b0 && ERR === 1'b0 && ARANGE === 1'b0;
    endfunction

    // ---- DEM ----
    // the pair of frame cycle k, counted on from pair 0 in cycle 2
    function automatic int frame_pair(input int k);
        int pair = 0;
        for (int c = 3; c <= k; c++) pair = (pair == PAIRS - 1) ? 0 : pair + 1;
        return pair;
    endfunction

    // "" when DEM is one-hot at the pair wanted, else what is wrong
    function automatic string dem_error(input int pair);
        dem_checks++;
        if ($isunknown(DEM) || $countones(DEM) != 1) return $sformatf("DEM=%b is not one-hot", DEM);
        if (DEM !== PAIRS'(1) << pair) return $sformatf("DEM=%b, pair %0d wanted", DEM, pair);
        return "";
    endfunction

    task automatic check_reset(input int id, input string where);
        string what;
        if (!at_reset()) fail(id, {where, ": not at reset: ", outs()});
        what = dem_error(0);
        if (what != "") fail(id, {where, ": ", what});
    endtask

    // Changes of DEM while EN is high: each within T_DEM of a rising clock edge and at most one a cycle (EN low
    // clears DEM at once). One report per case.
    time t_edge = 0, t_dem = 0;
    bit  dem_timing_bad = 1'b0;
    always @(posedge CLK) t_edge = $time;
    always @(DEM)
        if (EN === 1'b1 && $time != t_dem) begin
            dem_checks++;
            if (!dem_timing_bad && t_dem > t_edge) begin
                fail(case_id, $sformatf("DEM changed twice in one cycle, to %b at %0t ns after the clock edge", DEM,
                                        $time - t_edge));
                dem_timing_bad = 1'b1;
            end else if (!dem_timing_bad && $time - t_edge > T_DEM) begin
                fail(case_id, $sformatf("DEM changed to %b %0t ns after the clock edge", DEM, $time - t_edge));
                dem_timing_bad = 1'b1;
            end
            t_dem = $time;
        end

    // ---- The model's own known answers (model/vgamp_rn.sv), on a spare instance, LSB 0.3 mV both ways ----
    real        m_vos = 1.0e-3, m_tdec = 1000.0, m_lsb = 0.3e-3;
    logic       m_cal = 1'b1;
    logic [5:0] m_code = 6'd32;
    wire        m_dec;
    vgamp_rn    vg_check (.vos(m_vos), .lsb_up(m_lsb), .lsb_dn(m_lsb), .t_dec(m_tdec), .dv(0.0), .cal(m_cal),
                          .code(m_code), .verr(), .dec(m_dec));

    task automatic model_checks();
        // target codes, CAL error vos + 0.15 mV - (code - 32) 0.3 mV: 1 mV: 1.15 / 0.3 = 3.8 steps, so code 35;
        // 0 V: 0.15 mV at code 32, so 32; +9 mV: 30.5 steps, so 62; -9 mV: -29.5 steps, so 2; past the ends 63, 0.
        int want [6] = '{35, 32, 62, 2, 63, 0};
        real v [6]   = '{1.0e-3, 0.0, 9.0e-3, -9.0e-3, 20.0e-3, -20.0e-3};
        for (int j = 0; j < 6; j++)
            if (target_code(v[j], m_lsb, m_lsb) != want[j])
                fail(-1, $sformatf("model: target_code(%0.1f mV) = %0d, not %0d", v[j] * 1e3,
                                   target_code(v[j], m_lsb, m_lsb), want[j]));
        if (error_v(1.0e-3, 40, m_lsb, m_lsb) > -1.39e-3 || error_v(1.0e-3, 40, m_lsb, m_lsb) < -1.41e-3)
            fail(-1, $sformatf("model: error(40) at 1 mV is %g V, not -1.4 mV", error_v(1.0e-3, 40, m_lsb, m_lsb)));
        // unequal LSBs: 0.2 mV above code 32, 0.4 mV below; trim(40) = 1.6 mV, trim(24) = -3.2 mV
        if (error_v(0.0, 40, 0.2e-3, 0.4e-3) > -1.59e-3 || error_v(0.0, 40, 0.2e-3, 0.4e-3) < -1.61e-3 ||
            error_v(0.0, 24, 0.2e-3, 0.4e-3) < 3.19e-3 || error_v(0.0, 24, 0.2e-3, 0.4e-3) > 3.21e-3)
            fail(-1, "model: the trim's LSB above and below code 32 are not kept apart");
        #1100;
        if (m_dec !== 1'b1) fail(-1, "model: DEC not 1 at code 32 with vos = +1 mV");
        m_code = 6'd40;                 // error -1.4 mV: DEC falls t_dec later, holds 1 meanwhile
        #500;
        if (m_dec !== 1'b1) fail(-1, "model: DEC did not hold the previous decision during t_dec");
        #600;
        if (m_dec !== 1'b0) fail(-1, "model: DEC not 0 at code 40 with vos = +1 mV after t_dec");
        m_code = 6'd34; #1100;
        if (m_dec !== 1'b1) fail(-1, "model: DEC not 1 at code 34 with vos = +1 mV");
        m_cal = 1'b0; #1;
        if (m_dec !== 1'b0) fail(-1, "model: DEC not 0 with CAL low");
    endtask

    // ---- One case ----
    // stops: the STOP of each frame: >= 0 in time (ns after RST falls), 8000 late, -1 none
    real stops [NF];
    task automatic run_case(input int id, input real v, input real td, input int abort_at, input real up, input real dn);
        int    want, n, k_abort;
        bit    done_seen, ok, err_exp, frame_bad, dem_bad;
        string what, kind;

        case_id = id;
        dem_timing_bad = 1'b0;
        vos = v; t_dec = td; t_stop = -1.0; lsb_up = up; lsb_dn = dn;
        want = target_code(v, up, dn);
        // EN is low here; the model settles on the new offset within t_dec (< 3 us) while in reset.
        repeat (8) @(posedge CLK);
        #50 check_reset(id, "EN low");

        // Calibration cut short by EN low.
        if (abort_at > 0) begin
            #(97 + 13 * (id % 7)) EN = 1'b1;
            repeat (abort_at) @(posedge CLK);
            #(211) EN = 1'b0;
            #20 check_reset(id, $sformatf("EN low after %0d cycles of calibration", abort_at));
            repeat (3) @(posedge CLK);
            #50 check_reset(id, "EN low, 3 cycles after the abort");
            repeat (5) @(posedge CLK);
        end

        // EN rises between clock edges.
        @(posedge CLK);
        #(60 + 29 * (id % 13)) EN = 1'b1;
        n = 0;
        done_seen = 1'b0;
        dem_bad = 1'b0;
        while (n < 70 && !done_seen) begin
            @(posedge CLK);
            n++;
            #50;
            what = dem_error(0);
            if (!dem_bad && what != "") begin
                fail(id, $sformatf("calibration cycle %0d, DONE=%b: %s", n, DONE, what));
                dem_bad = 1'b1;
            end
            if (DONE === 1'b1) done_seen = 1'b1;
            else if (!(CAL === 1'b1 && RST === 1'b1 && CLR === 1'b1 && DONE === 1'b0 && FSTOP === 1'b0 &&
                       HS === 1'b0 && DRDY === 1'b0 && ERR === 1'b0 && ARANGE === 1'b0)) begin
                fail(id, {$sformatf("calibration cycle %0d: ", n), outs()});
                n = 1000;     // one report for the case
            end
        end
        if (!done_seen) begin
            fail(id, $sformatf("no DONE within %0d clock edges of EN", n));
            EN = 1'b0;
            return;
        end
        if (n > done_max) done_max = n;
        if (n > DONE_MAX) fail(id, $sformatf("DONE %0d clock edges after EN (at most %0d)", n, DONE_MAX));
        if (CAL !== 1'b0) fail(id, "CAL did not fall with DONE");
        if (ARANGE !== RANGE) fail(id, $sformatf("ARANGE is %b at DONE with RANGE %b throughout", ARANGE, RANGE));
        if (TRIM !== want[5:0])
            fail(id, $sformatf("final code %0d, target %0d (error there %0.4f mV)", TRIM, want,
                               error_v(v, want, up, dn) * 1e3));
        else if (want >= 1 && want <= 62 &&
                 (error_v(v, want, up, dn) <= -(up + dn) / 4.0 - 1.0e-9 ||
                  error_v(v, want, up, dn) > trim_v(want + 1, up, dn) - trim_v(want, up, dn) - (up + dn) / 4.0 + 1.0e-9))
            fail(id, $sformatf("residual %0.4f mV at code %0d is outside (-h, step - h]", error_v(v, want, up, dn) * 1e3,
                               want));
        cases_run++;
        if (want > MID) cases_up++;
        else if (want < MID) cases_down++;
        else cases_mid++;

        // Conversion frames: the edge after DONE starts frame 0, cycle 0.
        err_exp = 1'b0;
        for (int f = 0; f < NF; f++) begin
            ok = (stops[f] >= 0.0 && stops[f] <= T_OK_MAX);
            if (ok) kind = "STOP in time";
            else if (stops[f] < 0.0) kind = "no STOP";
            else kind = "late STOP";
            if (f == 0) kind = {kind, ", first"};
            frame_bad = 1'b0;
            dem_bad = 1'b0;
            for (int k = 0; k < 20; k++) begin
                @(posedge CLK);
                #50;
                if (k == 0) t_stop = stops[f];      // RST is high: the next crossing counts from RST falling
                if (k == 17) err_exp = !ok;
                if (!frame_bad && !(
                        RST   === (k <= 1) && CLR === (k <= 1) &&
                        HS    === (ok && (k == 17 || k == 18)) &&
                        DRDY  === (ok && k == 19 && f >= 1) &&
                        FSTOP === (!ok && k >= 17) &&
                        ERR   === err_exp &&
                        DONE  === 1'b1 && CAL === 1'b0 && TRIM === want[5:0] && ARANGE === RANGE)) begin
                    fail(id, $sformatf("frame %0d (%s) cycle %0d: %s", f, kind, k, outs()));
                    frame_bad = 1'b1;
                end
                what = dem_error(frame_pair(k));
                if (!dem_bad && what != "") begin
                    fail(id, $sformatf("frame %0d (%s) cycle %0d: %s", f, kind, k, what));
                    dem_bad = 1'b1;
                end
            end
        end

        // EN low mid-conversion.
        k_abort = id % 20;
        repeat (k_abort) @(posedge CLK);
        #(37 + 17 * (id % 11)) EN = 1'b0;
        #20 check_reset(id, $sformatf("EN low in frame cycle %0d", k_abort));
        repeat (2) @(posedge CLK);
        #50 check_reset(id, "EN low, 2 cycles after");
    endtask

    // ---- Cases ----
    // Each case runs with one of three LSB pairs (the trim DAC at tt, ss_cold, ff_hot: range_pos / 31 and
    // -range_neg / 32 of trimdac_dc in the CI run named at the top); offsets on code boundaries are placed by the
    // case's own pair.
    real offs [$];
    int  sets [$];
    int  seed = 20240611;   // fixed
    real ok_t [4] = '{400.0, 2500.0, 5000.0, 6200.0};
    real tdec [4] = '{1000.0, 2000.0, 2500.0, 2900.0};
    real ups  [3] = '{9.68e-3 / 31, 9.00e-3 / 31, 10.60e-3 / 31};
    real dns  [3] = '{9.42e-3 / 32, 8.76e-3 / 32, 10.32e-3 / 32};
    int  cal_edges [6] = '{5, 40, 56, 57, 58, 59};   // range changes after these edges of calibration (DONE at 60)

    task automatic add(input real v);
        sets.push_back(offs.size() % 3);
        offs.push_back(v);
    endtask

    // the offset at which the CAL error at code 32 + k is exactly 0 (DEC = 0 there), with the next case's LSBs
    function automatic real edge_at(input int k);
        int s = offs.size() % 3;
        return trim_v(MID + k, ups[s], dns[s]) - (ups[s] + dns[s]) / 4.0;
    endfunction

    // ---- Range cases ----
    // Calibration at offset 0 with the first LSB pair, STOP 2.5 us after RST falls in every frame, RANGE at r0
    // before EN; then one change, or toggling, as the header states, and NRF frames checked at every cycle.
    // kind 0: a change in cycle kc of frame 1; kind 1: a change in the cycle after clock edge kc (from EN) of
    // calibration; kind 2: a change in cycle 5 of every frame from frame 1.
    localparam int NRF = 6;
    task automatic run_range_case(input int id, input int kind, input int kc, input bit r0);
        int    n, d, want, fa, fs0, fs1;   // DONE's edge; ARANGE's new value from frame fa; no HS/DRDY in fs0 .. fs1
        bit    done_seen, frame_bad, dem_bad, want_a, sup, at_done;
        string what, kname;

        case_id = id;
        dem_timing_bad = 1'b0;
        vos = 0.0; t_dec = 1000.0; t_stop = -1.0; lsb_up = ups[0]; lsb_dn = dns[0];
        want = target_code(vos, lsb_up, lsb_dn);
        if (kind == 0) kname = $sformatf("change in frame 1, cycle %0d", kc);
        else if (kind == 1) kname = $sformatf("change after calibration edge %0d", kc);
        else kname = "toggling";
        kname = $sformatf("range %0d to %0d, %s", r0, !r0, kname);
        RANGE = r0;
        repeat (8) @(posedge CLK);
        #50 check_reset(id, {kname, ": EN low"});
        @(posedge CLK);
        #(60 + 29 * (id % 13)) EN = 1'b1;
        n = 0;
        done_seen = 1'b0;
        while (n < 70 && !done_seen) begin
            @(posedge CLK);
            n++;
            #50;
            if (DONE === 1'b1) done_seen = 1'b1;
            else if (!(CAL === 1'b1 && DONE === 1'b0 && HS === 1'b0 && DRDY === 1'b0 && ARANGE === 1'b0)) begin
                fail(id, {kname, $sformatf(": calibration cycle %0d: ", n), outs()});
                n = 1000;
            end
            if (kind == 1 && n == kc) #80 RANGE = !r0;
        end
        if (!done_seen) begin
            fail(id, {kname, ": no DONE"});
            EN = 1'b0; RANGE = 1'b0;
            return;
        end
        d = n;
        if (TRIM !== want[5:0]) fail(id, {kname, $sformatf(": final code %0d, target %0d", TRIM, want)});

        // what the rule gives
        at_done = 1'b0;
        fa = NRF; fs0 = NRF; fs1 = -1;
        case (kind)
            0: if (kc <= 14) begin fa = 2; fs0 = 1; fs1 = 2; end
               else          begin fa = 3; fs0 = 2; fs1 = 3; end
            1: if (kc >= d) fail(id, {kname, $sformatf(": the change is not in calibration (DONE at edge %0d)", d)});
               else if (kc <= d - 3) at_done = 1'b1;
               else begin fa = 1; fs0 = 0; fs1 = 1; end
            default: begin fa = 2; fs0 = 1; fs1 = NRF - 1; end
        endcase
        if (ARANGE !== (at_done ? !r0 : r0))
            fail(id, {kname, $sformatf(": ARANGE %b at DONE (edge %0d)", ARANGE, d)});

        for (int f = 0; f < NRF; f++) begin
            frame_bad = 1'b0;
            dem_bad = 1'b0;
            sup = (f >= fs0 && f <= fs1);
            for (int k = 0; k < 20; k++) begin
                @(posedge CLK);
                #50;
                if (k == 0) t_stop = 2500.0;
                if (at_done) want_a = !r0;
                else if (kind == 2) want_a = (f < fa) ? r0 : r0 ^ ((f - 1) % 2);
                else want_a = (f < fa) ? r0 : !r0;
                if (!frame_bad && !(
                        RST   === (k <= 1) && CLR === (k <= 1) &&
                        HS    === (!sup && (k == 17 || k == 18)) &&
                        DRDY  === (!sup && k == 19 && f >= 1) &&
                        FSTOP === 1'b0 && ERR === 1'b0 &&
                        DONE  === 1'b1 && CAL === 1'b0 && TRIM === want[5:0] && ARANGE === want_a)) begin
                    fail(id, {kname, $sformatf(": frame %0d cycle %0d (HS and DRDY suppressed %b, ARANGE %b wanted): ",
                                               f, k, sup, want_a), outs()});
                    frame_bad = 1'b1;
                end
                what = dem_error(frame_pair(k));
                if (!dem_bad && what != "") begin
                    fail(id, {kname, $sformatf(": frame %0d cycle %0d: ", f, k), what});
                    dem_bad = 1'b1;
                end
                if ((kind == 0 && f == 1 && k == kc) || (kind == 2 && f >= 1 && k == 5)) #80 RANGE = !RANGE;
            end
        end
        range_cases++;
        #(37 + 17 * (id % 11)) EN = 1'b0;
        #20 check_reset(id, {kname, ": EN low after the frames"});
        RANGE = 1'b0;
        repeat (2) @(posedge CLK);
    endtask

    initial begin
        int  pat;
        $timeformat(-9, 0, "", 0);
        model_checks();

        // Ends of the range and beyond: +-9 mV, the last codes' boundaries, past them.
        add( 9.0e-3);  add(-9.0e-3);
        add(edge_at(31)); add(edge_at(-31));
        add(edge_at(31) + 0.01e-3); add(edge_at(-31) + 0.01e-3);
        add(edge_at(32) + 0.01e-3); add(edge_at(-32) - 0.01e-3);
        add( 12.0e-3); add(-12.0e-3);
        // On a code boundary (CAL error exactly 0 at a code: DEC = 0 there) and 10 uV beside it, both signs.
        for (int k = 1; k <= 29; k += 4) begin
            add(edge_at(k));  add(edge_at(k) + 0.01e-3);  add(edge_at(k) - 0.01e-3);
            add(edge_at(-k)); add(edge_at(-k) + 0.01e-3); add(edge_at(-k) - 0.01e-3);
        end
        add(0.0); add(0.15e-3); add(0.01e-3); add(-0.01e-3);
        // A fixed-seed spread over +-11 mV.
        for (int j = 0; j < 16; j++) add($dist_uniform(seed, -11000, 11000) * 1.0e-6);

        repeat (8) @(posedge CLK);
        foreach (offs[i]) begin
            pat = i % 5;
            for (int f = 0; f < NF; f++) stops[f] = ok_t[(i + f) % 4];
            case (pat)
                1: stops[2] = -1.0;
                2: begin stops[0] = -1.0; stops[2] = 8000.0; end
                3: begin stops[1] = -1.0; stops[2] = -1.0; end
                4: begin stops[1] = 8000.0; stops[3] = -1.0; end
                default: ;
            endcase
            RANGE = (i % 4 == 3);
            run_case(i, offs[i], tdec[i % 4], (i % 3 == 0) ? 3 + (i * 7) % 45 : 0, ups[sets[i]], dns[sets[i]]);
            RANGE = 1'b0;
        end

        // Range changes in every cycle of a frame, around DONE and in calibration, and toggling; both directions.
        for (int r = 0; r < 2; r++) begin
            for (int kc = 0; kc < 20; kc++) run_range_case(1000 + 100 * r + kc, 0, kc, r[0]);
            foreach (cal_edges[j]) run_range_case(1040 + 100 * r + j, 1, cal_edges[j], r[0]);
            run_range_case(1060 + 100 * r, 2, 0, r[0]);
        end

        $display("failures = %0d", failures);
        $display("cases_up = %0d", cases_up);
        $display("cases_down = %0d", cases_down);
        $display("cases_mid = %0d", cases_mid);
        $display("cases = %0d", cases_run);
        $display("done_cycles_max = %0d", done_max);
        $display("dem_checks = %0d", dem_checks);
        $display("range_cases = %0d", range_cases);
        $display("ctrl_tb complete");
        $finish;
    end

    // A hung bench ends without its last line, which the script reads as a failure to run.
    initial begin
        #50ms;
        $fdisplay(STDERR, "ctrl_tb: time-out");
        $finish;
    end
endmodule
