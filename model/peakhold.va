// Continuous-time behavioural model of the peak-hold path, from IN to OUT.
//
// model/fit.py sets gain, offset, gm, imax, fbw, chold, cin, qsteer, wsteer, leak, gleak, fgain,
// foffset and ithr from block runs of the extracted cells at the corner. The others are not measured:
//   vsmooth  0.1 mV   chosen twenty times below the loop's error at 0.1 uA of charging current
//                     (gm about 55 uS), so the rounded knee moves no held value
//   vrst     VDDL/2   written by fit.py from the corner's logic supply, the middle of rst's swing
//   wrst     50 mV    chosen; the rst input of the decks switches in 1 ns
//   ron      2 kOhm   chosen to settle the hold capacitance within a few ns of reset; the drawn
//                     switch is about 15 kOhm at slow (reset switch cell), 30 ns on 2 pF, and no
//                     capture is read within 0.5 us of a reset
//   rout     10 kOhm  1/gm of the follower at its gm/ID of 13 and 8 uA (follower cell), which
//                     settles OUT on the ADC's 2 pF in about 20 ns
//   iwidth   2 nA     chosen a twentieth of the flag's threshold, so chg switches as the
//                     current crosses ithr; the cell's own delay is not modelled
`include "constants.vams"
`include "disciplines.vams"

module peakhold(in, hold, out, vbase, rst, vss, chg);
    inout in, hold, out, vbase, rst, vss, chg;
    electrical in, hold, out, vbase, rst, vss, chg;
    electrical lag;

    // HOLD PATH
    parameter real gain    = 1.0;                   // static gain of hold against in, about vbase (V/V)
    parameter real offset  = 0.0;                   // hold minus in at zero charging current (V)
    parameter real gm      = 60e-6 from (0:inf);    // rectifier transconductance at the fit's current (A/V)
    parameter real imax    = 8e-6 from (0:inf);     // charging current limit, the OTA tail (A)
    parameter real fbw     = 10e6 from (0:inf);     // pole of the charging current at that current (Hz)
    parameter real vsmooth = 0.1e-3 from (0:inf);   // width of the rectifier's turn-off (V)

    // HOLD NODE
    parameter real chold   = 2.1e-12 from (0:inf);  // all capacitance at hold with in held still (F)
    parameter real cin     = 0.0 from [0:inf);      // the part of chold that goes to in (F)
    parameter real qsteer  = 0.0;                   // charge that leaves hold as the pair steers to fb (C)
    parameter real wsteer  = 50e-3 from (0:inf);    // hold above its balance point at 76 % of that charge (V)

    // LEAKAGE
    parameter real leak    = 0.0;                   // net current out of hold at vbase (A)
    parameter real gleak   = 0.0;                   // its rise with hold above vbase (A/V)

    // RESET SWITCH
    parameter real ron     = 2e3 from (0:inf);      // on resistance to vbase (Ohm)
    parameter real vrst    = 0.6;                   // control level at half conduction (V)
    parameter real wrst    = 0.05 from (0:inf);     // width of the control's transition (V)

    // FOLLOWER
    parameter real fgain   = 1.0;                   // out against hold (V/V)
    parameter real foffset = -0.67;                 // out at hold = 0, extrapolated (V)
    parameter real rout    = 10e3 from (0:inf);     // output resistance (Ohm)

    // PEAK FLAG
    parameter real ithr    = 45e-9 from (0:inf);    // charging current at which the flag falls (A)
    parameter real iwidth  = 2e-9 from (0:inf);     // width of the flag's transition (A)

    real error, drive, target, closed;

    analog begin
        // LOOP ERROR
        error = gain * V(in, vbase) + V(vbase, vss) + offset - V(hold, vss);

        // RECTIFIER
        // A soft rectifier, gm * vsmooth * ln(1 + exp(v / vsmooth)), limited to imax by a tanh.
        // It is written as max(v, 0) plus a term that decays on both sides, so no exponent grows.
        drive  = gm * (max(error, 0.0) + vsmooth * ln(1.0 + exp(-abs(error) / vsmooth)));
        target = imax * tanh(drive / imax);

        // CHARGING POLE
        // V(lag) is the charging current as a share of imax, one pole behind its target.
        I(lag, vss) <+ V(lag, vss) - target / imax;
        I(lag, vss) <+ ddt(V(lag, vss)) / (`M_TWO_PI * fbw);
        I(vss, hold) <+ imax * V(lag, vss);

        // HOLD CAPACITANCE AND FEEDTHROUGH
        I(hold, vss) <+ ddt((chold - cin) * V(hold, vss));
        I(hold, in) <+ ddt(cin * V(hold, in));

        // STEERING CHARGE
        // As hold rises above its balance point the fb device takes the whole tail current and its
        // gate-source charge leaves hold, towards in, whose device it was shared with.
        I(hold, in) <+ ddt(qsteer * tanh(-error / wsteer));

        // LEAKAGE
        I(hold, vss) <+ leak + gleak * V(hold, vbase);

        // RESET SWITCH
        closed = 0.5 * (1.0 + tanh((V(rst, vss) - vrst) / wrst));
        I(hold, vbase) <+ closed * V(hold, vbase) / ron;

        // FOLLOWER
        I(out, vss) <+ (V(out, vss) - fgain * V(hold, vss) - foffset) / rout;

        // PEAK FLAG
        // chg is 1 V while the charging current exceeds ithr and reset is open, 0 V otherwise.
        V(chg, vss) <+ (1.0 - closed) * 0.5 * (1.0 + tanh((imax * V(lag, vss) - ithr) / iwidth));
    end
endmodule
