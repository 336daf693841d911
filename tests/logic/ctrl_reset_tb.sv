// ctrl_reset_tb: reset test of the synthesised meisense controller (build/ctrl/meisense_ctrl.v).
// Every flip-flop starts unknown (the kit's models have no initial value). EN is held low from time 0 and the clock
// runs; after some clocks, with STOP, DEC and RANGE at 0, at 1 and unknown, every output must be 0 or 1 and at its
// reset value: TRIM = 32, CAL 1, RST 1, CLR 1, DONE 0, DRDY 0, ERR 0, FSTOP 0, HS 0, DEM pair 0 (DEM_0 1, the rest
// 0), ARANGE 0.
// Prints unknown_outputs (outputs that were x, z or off their reset value at any check; the list goes to stderr)
// and a last line "ctrl_reset complete".
`timescale 1ns / 1ps

module ctrl_reset_tb;
    localparam int STDERR = 32'h8000_0002;
    localparam int NOUT   = 26;

    logic CLK = 1'b0, EN = 1'b0, STOP = 1'b0, DEC = 1'b0, RANGE = 1'b0;
    wire  CAL, RST, CLR, FSTOP, HS, DONE, DRDY, ERR, ARANGE;
    wire  [5:0] TRIM;
    wire  [10:0] DEM;

    meisense_ctrl dut (
        .CLK(CLK), .EN(EN), .STOP(STOP), .DEC(DEC), .RANGE(RANGE), .CAL(CAL),
        .TRIM_0(TRIM[0]), .TRIM_1(TRIM[1]), .TRIM_2(TRIM[2]), .TRIM_3(TRIM[3]), .TRIM_4(TRIM[4]), .TRIM_5(TRIM[5]),
        .RST(RST), .CLR(CLR), .FSTOP(FSTOP), .HS(HS), .DONE(DONE), .DRDY(DRDY), .ERR(ERR),
        .DEM_0(DEM[0]), .DEM_1(DEM[1]), .DEM_2(DEM[2]), .DEM_3(DEM[3]), .DEM_4(DEM[4]), .DEM_5(DEM[5]),
        .DEM_6(DEM[6]), .DEM_7(DEM[7]), .DEM_8(DEM[8]), .DEM_9(DEM[9]), .DEM_10(DEM[10]), .ARANGE(ARANGE)
    );

    always #250 CLK = ~CLK;   // 2 MHz

    wire [NOUT-1:0] got  = {ARANGE, CAL, TRIM, RST, CLR, FSTOP, HS, DONE, DRDY, ERR, DEM};
    localparam logic [NOUT-1:0] WANT = {1'b0, 1'b1, 6'd32, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 11'd1};
    string names [NOUT] = '{"DEM_0", "DEM_1", "DEM_2", "DEM_3", "DEM_4", "DEM_5", "DEM_6", "DEM_7", "DEM_8",
                            "DEM_9", "DEM_10", "ERR", "DRDY", "DONE", "HS", "FSTOP", "CLR", "RST",
                            "TRIM_0", "TRIM_1", "TRIM_2", "TRIM_3", "TRIM_4", "TRIM_5", "CAL", "ARANGE"};   // bit 0 first
    bit [NOUT-1:0] bad = '0;
    int checks = 0;

    task automatic check(input string when);
        checks++;
        for (int b = 0; b < NOUT; b++)
            if (got[b] !== WANT[b]) begin
                if (!bad[b]) $fdisplay(STDERR, "ctrl_reset: %s is %b, reset value %b (%s)", names[b], got[b], WANT[b], when);
                bad[b] = 1'b1;
            end
    endtask

    initial begin
        repeat (4) @(posedge CLK);
        #100 check("EN low, 4 clocks, STOP = DEC = RANGE = 0");
        STOP = 1'b1; DEC = 1'b1; RANGE = 1'b1;
        repeat (3) @(posedge CLK);
        #100 check("EN low, STOP = DEC = RANGE = 1");
        STOP = 1'bx; DEC = 1'bx; RANGE = 1'bx;
        repeat (3) @(posedge CLK);
        #100 check("EN low, STOP, DEC and RANGE unknown");
        $display("unknown_outputs = %0d", $countones(bad));
        $display("reset_checks = %0d", checks);
        $display("ctrl_reset complete");
        $finish;
    end
endmodule
