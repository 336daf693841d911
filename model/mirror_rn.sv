// mirror_rn: the cascoded current mirror (cells/mirror.spice) as a real-number model.
//
//   I(OA) = I(IN) / 10 * (1 + ra(I(IN)) / 100)        2 units of 20
//   I(OB) = I(IN) / 20 * (1 + rb(I(IN)) / 100)        1 unit of 20
//
// ra and rb (% of ratio) against the input current are the block run model_mirror's table (2 to 12 uA entering IN,
// OA and OB at the summing nodes' 0.4 V). The data mirror carries the sense current and the keep-alive (2 to 12 uA),
// the reference mirror IREF (10 uA). Currents in amperes; the mirror is static (its input pole is a few tens of ns
// in the channel, mirror_dc's tau_us, against 5 us of integration).
`timescale 1ns / 1ps

module mirror_rn (
    input  real iin,   // A, entering IN
    output real ia,    // A, drawn by OA from the integrator's summing node
    output real ib     // A, drawn by OB
);
    table_rn ra ();    // x: entering current (A), y: OA ratio error (%)
    table_rn rb ();    // x: entering current (A), y: OB ratio error (%)

    always @(iin or ra.n or rb.n) begin   // also when the tables are filled
        ia = iin / 10.0 * (1.0 + ra.at(iin) / 100.0);
        ib = iin / 20.0 * (1.0 + rb.at(iin) / 100.0);
    end
endmodule
