// table_rn: a measured curve y(x) for the real-number model: up to 16 points, x rising, read by linear
// interpolation between points and linear extrapolation past the ends. The block that owns a table fills xs, ys
// and n from its block run (the model's parameter file, written by benches/model.py).
`timescale 1ns / 1ps

module table_rn;
    real xs [0:15];
    real ys [0:15];
    int  n = 0;

    // y(x): the segment that holds x (the first or last past the ends)
    function automatic real at(input real x);
        int k = 0;
        if (n == 1) return ys[0];
        while (k < n - 2 && x > xs[k + 1]) k++;
        return ys[k] + (x - xs[k]) * (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k]);
    endfunction
endmodule
