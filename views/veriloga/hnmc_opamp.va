// ---------------------------------------------------------------------------
// hnmc_opamp.va    behavioural model of hnmc_opamp
// ---------------------------------------------------------------------------
// Written by laz-nester views from the sign-off run whose spec/values.csv has the SHA-256 c29ad782717e.
// The defaults are the figures at tt. hnmc_opamp_corners.spice holds a
// model card for each corner.

`include "disciplines.vams"
`include "constants.vams"

module hnmc_opamp_va(vdd, vss, inp, inn, out, ibias, trim0, trim1, trim2);
    inout vdd, vss, inp, inn, out, ibias, trim0, trim1, trim2;
    electrical vdd, vss, inp, inn, out, ibias, trim0, trim1, trim2;
    electrical n1, n2, n3;

    // Small signal
    parameter real a0    = 1.06083e+06; // DC gain (V/V)
    parameter real fp1   = 5.14452;     // dominant pole (Hz)
    parameter real fp2   = 1.25663e+07; // second pole (Hz)
    parameter real fp3   = 5.04009e+07; // third pole (Hz)
    parameter real vos   = 0;           // input offset (V)

    // Large signal
    parameter real iq    = 0.000297228; // supply current besides the reference (A)
    parameter real dlow  = 0.00690037;  // lowest output above vss (V)
    parameter real dhigh = 0.0111223;   // highest output below vdd (V)
    parameter real rout  = 10;          // output resistance (Ohm)
    parameter real rref  = 100e3;       // ibias to vss (Ohm)
    parameter real rtrim = 1e9;         // trim pins to vss (Ohm)

    real half, span, x, target;

    analog begin
        // Supply and control pins
        I(vdd, vss)   <+ iq;
        I(ibias, vss) <+ V(ibias, vss) / rref;
        I(trim0, vss) <+ V(trim0, vss) / rtrim;
        I(trim1, vss) <+ V(trim1, vss) / rtrim;
        I(trim2, vss) <+ V(trim2, vss) / rtrim;

        // Three poles on unit conductances, zero at mid-supply
        I(n1, vss) <+ -a0 * (V(inp, inn) + vos) + V(n1, vss) + ddt(V(n1, vss)) / (`M_TWO_PI * fp1);
        I(n2, vss) <+ -V(n1, vss) + V(n2, vss) + ddt(V(n2, vss)) / (`M_TWO_PI * fp2);
        I(n3, vss) <+ -V(n2, vss) + V(n3, vss) + ddt(V(n3, vss)) / (`M_TWO_PI * fp3);

        // Output limited smoothly to the swing, its current returned at vss
        half = V(vdd, vss) / 2;
        x = V(n3, vss);
        span = (x >= 0) ? half - dhigh : half - dlow;
        target = half + span * tanh(x / span);
        I(out, vss) <+ (V(out, vss) - target) / rout;
    end
endmodule
