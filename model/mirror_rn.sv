// mirror_rn: a cascoded current mirror (cells/mirror.spice, cells/mirror_ref.spice) as a real-number model.
//
//   I(OA) = I(IN) / 10 * (1 + ra(I(IN)) / 100)
//   I(OB) = I(IN) / 20 * (1 + rb(I(IN)) / 100)
//
// ra and rb (% of ratio) against the input current are the block run model_mirror's tables, OA and OB at the
// summing nodes' 0.4 V: the data mirror over 2 to 12 uA (the sense current and the keep-alive; it has no OB), the
// reference mirror over 9.5 to 10.5 uA (IREF). The data mirror's rotating output pair is not modelled: on the
// nominal sample every pair gives the same ratio. Currents in amperes; the mirror is static (its input pole is a
// few tens of ns in the channel, mirror_dc's tau_us, against 5 us of integration).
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
