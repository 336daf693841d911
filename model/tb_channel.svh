// tb_channel.svh: the channel model's instance and its bench signals, shared by model/model_tb.sv and
// model/cal_tb.sv (included inside each module): a 2 MHz clock, EN, the sense and reference currents, VREF and VCM,
// and dv_load, the amplifier error's change with load (x: sense current in A, y: V), filled by params.svh.
    logic CLK = 1'b0, EN = 1'b0;
    real  iref = 10.0e-6, vref = 1.2, vcm = 0.4, dv = 0.0;
    wire  real holdp, holdn, verr;
    wire  DONE, DRDY, ERR, RST, STOP, CAL;
    wire  [5:0] TRIM;

    meisense_rn dut (
        .CLK(CLK), .EN(EN), .isense(isense), .iref(iref), .vref(vref), .vcm(vcm), .dv(dv),
        .holdp(holdp), .holdn(holdn), .verr(verr), .DONE(DONE), .DRDY(DRDY), .ERR(ERR), .TRIM(TRIM),
        .RST(RST), .STOP(STOP), .CAL(CAL)
    );
    table_rn dv_load ();

    always #250 CLK = ~CLK;

    // clock edges from the call until DONE rises; 70 when it has not risen by then (the controller takes 52)
    task automatic wait_done(output int edges);
        edges = 0;
        while (DONE !== 1'b1 && edges < 70) begin
            @(posedge CLK);
            edges++;
            #1;
        end
    endtask
