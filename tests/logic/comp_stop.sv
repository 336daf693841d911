// comp_stop: the comparator and its STOP latch, as the controller sees them (bench model).
// The integrators start when RST falls; the comparator crosses t_stop later (t_stop < 0: never, the error path).
// The latch is set by the crossing or by FSTOP and cleared while CLR is high, as in the channel.
`timescale 1ns / 1ps

module comp_stop (
    input  logic rst,
    input  logic clr,
    input  logic fstop,
    input  real  t_stop,   // ns from RST falling to the crossing; negative: no crossing
    output logic stop
);
    real  t_fall = -1.0;   // time RST last fell, -1 while in reset
    logic crossed = 1'b0;

    always @(negedge rst) t_fall = $realtime;
    always @(posedge rst) t_fall = -1.0;

    // The crossing, resolved to 5 ns.
    always #5 crossed = (rst === 1'b0) && (t_stop >= 0.0) && (t_fall >= 0.0) && ($realtime - t_fall >= t_stop);

    // SR latch: CLR wins; set by the crossing or by FSTOP. Starts cleared (a defined start, as the latch's weak pull gives).
    initial stop = 1'b0;
    always @(clr or crossed or fstop)
        if (clr === 1'b1)                          stop = 1'b0;
        else if (crossed || fstop === 1'b1)        stop = 1'b1;
endmodule
