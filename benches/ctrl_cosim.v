// ctrl_cosim: the top module that ngspice's d_cosim runs in Icarus for the whole-channel benches.
// It wraps the synthesised netlist (build/ctrl/meisense_ctrl.v, sky130_fd_sc_hd cells through the kit's
// functional Verilog models) so that the ports that d_cosim sees have a fixed order, whatever order Yosys
// writes: inputs first, then outputs, as in the d_cosim instance of build/ctrl/meisense_ctrl_cosim.spice.
`timescale 1ns / 1ps
module ctrl_cosim (
    input  wire CLK, EN, STOP, DEC, RANGE,
    output wire CAL, TRIM_0, TRIM_1, TRIM_2, TRIM_3, TRIM_4, TRIM_5, RST, CLR, FSTOP, HS, DONE, DRDY, ERR,
                DEM_0, DEM_1, DEM_2, DEM_3, DEM_4, DEM_5, DEM_6, DEM_7, DEM_8, DEM_9, DEM_10, ARANGE
);
    meisense_ctrl u_ctrl (
        .CLK(CLK), .EN(EN), .STOP(STOP), .DEC(DEC), .RANGE(RANGE), .CAL(CAL),
        .TRIM_0(TRIM_0), .TRIM_1(TRIM_1), .TRIM_2(TRIM_2), .TRIM_3(TRIM_3), .TRIM_4(TRIM_4), .TRIM_5(TRIM_5),
        .RST(RST), .CLR(CLR), .FSTOP(FSTOP), .HS(HS), .DONE(DONE), .DRDY(DRDY), .ERR(ERR),
        .DEM_0(DEM_0), .DEM_1(DEM_1), .DEM_2(DEM_2), .DEM_3(DEM_3), .DEM_4(DEM_4), .DEM_5(DEM_5), .DEM_6(DEM_6),
        .DEM_7(DEM_7), .DEM_8(DEM_8), .DEM_9(DEM_9), .DEM_10(DEM_10), .ARANGE(ARANGE)
    );
endmodule
