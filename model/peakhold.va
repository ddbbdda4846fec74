// Continuous-time behavioural model of the peak-hold path, from IN to OUT.
`include "constants.vams"
`include "disciplines.vams"

module peakhold(in, hold, out, vbase, rst, vss);
    inout in, hold, out, vbase, rst, vss;
    electrical in, hold, out, vbase, rst, vss;

    // HOLD PATH
    parameter real gain    = 1.0;                   // static gain of hold against in, about vbase (V/V)
    parameter real offset  = 0.0;                   // hold minus in at zero charging current (V)
    parameter real gm      = 80e-6 from (0:inf);    // rectifier transconductance, in minus hold to charge (A/V)
    parameter real imax    = 8e-6 from (0:inf);     // charging current limit, the OTA tail (A)
    parameter real fbw     = 3.7e6 from (0:inf);    // loop bandwidth, the crossover of its gain (Hz)
    parameter real vsmooth = 0.1e-3 from (0:inf);   // width of the rectifier's turn-off (V)

    // LEAKAGE
    parameter real leak    = 0.0;                   // net current out of hold at vbase (A)
    parameter real gleak   = 0.0;                   // its rise with hold above vbase (A/V)

    // RESET SWITCH
    parameter real ron     = 2e3 from (0:inf);      // on resistance to vbase (Ohm)
    parameter real vrst    = 1.65;                  // control level at half conduction (V)
    parameter real wrst    = 0.05 from (0:inf);     // width of the control's transition (V)

    // FOLLOWER
    parameter real fgain   = 1.0;                   // out against hold (V/V)
    parameter real foffset = -0.67;                 // out at hold = 0, extrapolated (V)
    parameter real rout    = 1e3 from (0:inf);      // output resistance (Ohm)

    real chold, error, drive, charge, closed;

    analog begin
        // HOLD CAPACITANCE
        // The single-pole loop gm / (s C) crosses unity at fbw. The C that does so is larger than
        // the drawn array by the share of the rectifier node's pole at the crossover.
        chold = gm / (`M_TWO_PI * fbw);

        // LOOP ERROR
        error = gain * V(in, vbase) + V(vbase, vss) + offset - V(hold, vss);

        // RECTIFIER
        // A soft rectifier, gm * vsmooth * ln(1 + exp(v / vsmooth)), limited to imax by a tanh.
        // It is written as max(v, 0) plus a term that decays on both sides, so no exponent grows.
        drive  = gm * (max(error, 0.0) + vsmooth * ln(1.0 + exp(-abs(error) / vsmooth)));
        charge = imax * tanh(drive / imax);
        I(vss, hold) <+ charge;

        // HOLD CAPACITOR AND LEAKAGE
        I(hold, vss) <+ chold * ddt(V(hold, vss));
        I(hold, vss) <+ leak + gleak * V(hold, vbase);

        // RESET SWITCH
        closed = 0.5 * (1.0 + tanh((V(rst, vss) - vrst) / wrst));
        I(hold, vbase) <+ closed * V(hold, vbase) / ron;

        // FOLLOWER
        I(out, vss) <+ (V(out, vss) - fgain * V(hold, vss) - foffset) / rout;
    end
endmodule
