# Design notes

Each design failure met while building the macro, with its cause and the fix. Figures are from the
schematic, run with `signoff sim signoff/peakhold.toml BENCH --corner C` unless a line says otherwise.

## Hold path

- **C_x over budget.** With a 20 um OTA load and a 2 um rectifier, the x node carried 42 fF and the
  loop had 49 deg at fast. The load was narrowed to 12 um and the rectifier to 1.5 um, which gives
  33 to 34 fF and at least 54 deg (loop bench, every corner at -40, 27 and 85 C).
- **Rectifier off current is mostly gate-induced drain leakage.** At W = 3 um, ff and 85 C, the
  output leaks 5.8 pA with its drain at 1.3 V and 24 pA at 0.3 V. The bleed's replica sits with its
  drain near VSS, so it leaks about five times more than the output it copies. The ratio is used as
  part of the bleed and the rectifier width was cut to 1.5 um (3 pA at ff, 85 C).
- **Bleed ratio against droop.** A 1:10 bleed mirror settles the armed level faster but takes the
  droop of a 1 V capture at ff to -127 uV/us, over the 100 uV/us limit. The mirror is 1:5.
- **Armed level approaches from below.** After reset opens, the loop brings hold to about 3.5 mV
  above IN within 100 us. The last millivolts are supplied by a rectifier in deep subthreshold
  against the bleed, so hold keeps rising slowly for milliseconds at tt and ss (85 C). The armed
  drift row of DR2 (at most 0 uV/us) is therefore unmet and stays on signoff/pending.
- **Armed drift, three attempts.** DR2's own row asks that hold does not rise while armed at
  85 C (least-squares slope over 200 us to 1 ms after reset opens). Each attempt was run on the
  schematic with `signoff sim signoff/peakhold.toml droop --schematic --at temp=85`, where the
  present design reads +2.46 (typical), +2.30 (slow) and +0.002 uV/us (fast).
  1. A 1:10 bleed mirror settles the armed level faster but breaks the droop limit at fast
     (-127 uV/us on a 1 V capture).
  2. A 1:7 bleed (the two dummy rows wired as outputs) gives +1.54, +1.96 and +0.0001 uV/us, with
     the droop at fast at -86 uV/us. The drift falls by about a third for a 40% stronger bleed, so
     the ratio that the droop limit leaves cannot bring it to zero.
  3. A 10 fF capacitor from the rst shifter's complement to hold lifts hold at the opening of
     reset, so hold approaches its armed level from above: -1.30, -0.015 and -2.18 uV/us, which
     meets the row. It does so by starting hold 12.1 mV above IN (2.2 mV without it) and leaving
     it 10.7 mV above IN after 1 ms (6.7 mV without it), which hides small pulses that the
     present design captures. It was not taken.
  The row stays unmet on the extracted path (+3.35, +2.28 and +1.55 uV/us in the droop bench of
  the clean-clone run of the rerouted layout). It is now the armed_drift row of
  signoff/peakhold.toml, judged at every corner, with these three attempts recorded in
  records/armed_drift/ as its out_of_reach records, and it stands on signoff/pending.
- **Hold lifts while reset is closed.** With reset closed and IN at 2.3 V the OTA steers its whole
  8 uA tail through the rectifier into the reset switch, which lifts hold 51.7 to 55.8 mV above
  VBASE (reset_lift bench, extracted analog, `signoff sim signoff/peakhold.toml reset_lift` at the
  three corners). Once IN is back at the baseline hold is within 0.25 mV of VBASE. Reset is open in
  READY, where the ADC converts, so nothing was changed; the datasheet states the lift.
- **.meas rounds to seven digits.** A two-point slope of the armed hold level read exactly zero.
  The droop bench now fits a least-squares line to the resampled full-precision vector.

## Readout and bias

- **False operating point with the isolbox.** At ngspice's default reltol of 1e-3, the follower and
  its isolbox diode converged to a point with OUT at -1.47 V and 3.8 mA from VDDA. The huge diode
  current loosens the relative convergence test. Every run uses reltol=1e-4 (the [spice] options of
  signoff/peakhold.toml), which finds the right point.
- **A .meas window past the end of a run returns 0 without an error.** The offset and sleep benches
  check the run's last time point and a plausible peak before printing, and the linearity post
  script fails on a sample past the data.
- **Sampled input peak.** With free time steps the sampled maximum of a 1 V pulse missed the true
  peak by about 1 mV. A 5 ns step limit brings that near 20 uV.
- **Pulse tails.** A 1 V pulse is still about 350 mV above the baseline 1.9 us after its peak. Reset
  opens 4.5 us after each pulse starts in the linearity bench, so a tail cannot recharge hold above
  the next small pulse.
- **OUT range.** The follower's Vgs at the sink's gm/ID is 0.67 V at typical, so OUT spans 0.63 to
  1.63 V rather than the 0.4 to 1.4 V first planned. The sink keeps ample headroom (Vdsat 0.13 V at
  slow).

## Peak flag and sequencer

Figures here are from the schematic at the corner named, with `signoff sim signoff/peakhold.toml
flag --schematic`, or from DC sweeps of the flag cell with a rectifier diode and a bias diode in
a scratch deck (called standalone below), unless marked extracted.

- **Narrow copy too strong.** A 0.3/1 copy of the rectifier's diode carried about as much current
  as the 1.5/2 diode itself, which put the flag's threshold at 5 to 10 nA. A 0.4/2 copy carries
  0.37 to 0.45 of the charging current, and the threshold is 25 to 42 nA (standalone).
- **Narrow sink spread over corners.** A 0.3/16 sink from vbn gave 6.6 to 10.3 nA; a 0.6/24 sink
  gives 11.5 to 14.5 nA.
- **Clamp well on chg.** A PMOS clamp with its n-well on chg put about 10 fF of gate-to-bulk on chg,
  and the flag fell 300 to 400 ns after the current did. With the well on VDDA, the body effect
  sets a 1.2 to 1.3 V knee with a 0.3/0.5 device, and chg carries about 2 fF.
- **A plain input stage hides an open sink.** With an NMOS input tripping near its threshold and a
  diode clamp, the clamp carries nanoamperes at the trip point and discharges chg alone within
  about 80 ns, so an open sink goes unseen. No sizing that keeps chg under a few fF gives both the
  speed and a visible fault. chg is therefore compared with a replica of the clamp.
- **Slow comparator output.** With a 30 nA tail and a Schmitt trigger tripping near VDDA - 0.7 V
  the output swung about 2 V and took over 100 ns. A 65 nA tail, a 1:2 mirror and a long feedback
  NMOS (rising trip 1.53 to 1.64 V) give a pf latency of 30 to 124 ns.
- **Fault margin at fast.** With the replica 67 times the clamp at full current, the open-sink
  fault read only 257 to 314 ns at fast. Running the reference at half current raised it to 475 to
  513 ns, for about 20 mV more swing on chg.
- **AC capacitance misleads at 0 V.** An AC probe at the starting operating point read 20.6 fF on
  chg, because the sink sits in its linear region at 0 V. A 45 nA current injected at the end of
  the run reads 1.9 to 2.1 fF.
- **Timestep stop on one seed.** One mismatch seed of 30 stopped with "timestep too small" at
  27.08 us as the flag switched, under a 20 ns step cap. A 5 ns cap runs it through; this is the
  PSP hazard of the whole-circuit notes below.
- **A failed measure voids the fault run.** A `.meas when` that finds no crossing, as with the
  sink open, voids the run, so the fault would show as a crash rather than a catch. The flag bench
  reads crossings from vectors and prints a measured figure, or a bound, instead.
- **The drawn flag missed small pulses.** On the first drawn flag the extraction put 5.4 fF on chg
  and 7.2 fF of wiring on the comparator's output sense, which spans both row pairs of the cell.
  The flag bench on the extracted analog path missed the 50 mV pulse at every corner and read
  244 to 271 ns for the others (schematic: 30 to 124 ns). With capacitors added to the schematic,
  3 fF more on sense still flagged every pulse and 6 fF missed 50 mV. The comparator's tail went
  from 0.6/5 to 0.6/1.6, which fixed typical and slow (89 to 161 ns) but left 30 and 50 mV
  unflagged at fast. The copy went from 0.4/2 to 0.4/1.6, which takes about a quarter more of the
  charging current: every pulse is then flagged at every corner, 96 to 159 ns after the peak
  (`signoff sim signoff/peakhold.toml flag --corner typical,slow,fast`, extracted). Both devices
  keep their drawn columns, so the cell's tracks and links did not move. chg's C·ΔV/I is then
  88, 92 and 104 ns at typical, slow and fast (extracted), just over the 100 ns of the plan at
  fast.
- **The copy loads x by more than its budget.** With the flag beside the rectifier, the extracted
  x carries about 4 fF more than before the flag (C_x 35.2 to 35.7 fF against 31.0 to 31.6 fF,
  loop bench at the three corners), against 3 fF planned: about 2 fF of the copy's gate and
  2.25 fF of wire, since the copy sits about 18 um of wire from the diode and the flag's NMOS
  cannot share the rectifier's n-well. The phase margin stays at 53.9 deg or more at every corner
  against 45.
- **The layout fault stopped failing.** The planted tie_short drew each substrate tie of the bias
  unit and the follower as a square at the foot of its column. With the flag drawn above the
  follower, the flag's own ties came within reach of the follower's top ends, and the worst LU.b
  distance of the faulted core fell from 21.0 to 17.2 um, so `make rules` found nothing and the
  clean-clone run failed the core's fault check. The design is not the worse for it, so the fault
  was changed: tie_ntap places the kit's n-well tie where the substrate tie belongs, which leaves
  four N+ areas up to 36.4 um from a tie. A square tie at the top of the column instead of the
  foot left only 20.02 um and was not taken.
- **Drawing the flag.** The first placements shorted the flag's VSS drop to the reset switch's
  hold riser, and a Metal4 link between the flag's channels to that drop; both were moved. The
  kit's thin-oxide PMOS PCell has more than two Metal1 shapes, so giving nets to strips in turn put
  pf on the VDDL rail; single-finger devices now use the outer strips only. Inside the thick-oxide
  marker the n-well must enclose a tap by more than 0.45 um (NW.e1), so the taps sit 0.65 um
  inside. Via landings of 0.4 um on a 0.55 um pitch failed M2.b; they are single cuts with 0.29 um
  landings. Abutting the flag's VDDA strap to the follower's fails NBL.b and TGO.b against the
  isolbox, so the flag sits 0.3 um above it. chg first ran beside the sleep track (1.6 of its
  5.1 fF), and vref beside switching tracks (about 1 fF); chg now runs beside a short VSS track
  and vref between the VSS and VDDA tracks.
- **Offset sigma moved with the flag.** The offset row over its 30 fixed seeds read 2.19 to 2.20 mV
  before the flag and 2.72 to 2.76 mV with it (clean-clone runs, extracted analog path), within
  the 4 mV limit. The flag adds devices to the netlist, so each fixed seed now draws different
  mismatch for the devices already there; whether the rise is that resampling or a real share of
  the flag (the copy and the comparator hang on x and vbn) is not analysed yet.
- **The gate netlist grew by half on the first cut.** An up-counter with a separate blanking
  reload and a rearm count came to 109 cells and 1180 transistors, against 64 and 796 before
  PEAK. One down-counter that loads each state's length on entry and stops at zero, a fourth pf
  synchroniser stage for the 3-cycle high run, and FLAG loading the rearm wait that ARMED and
  REARM go on counting give 91 cells and 1066 transistors, with the state codes chosen from 250
  encodings tried for the smallest netlist.
- **Icarus rejected a ternary between two enum values** ("This assignment requires an explicit
  cast"). It is written as an if/else chain.
- **The logic bench compared only the RTL with the reference model**, while the bench's note said
  both views were simulated. The testbench now runs on the RTL and on the gate netlist, and each
  failure count is judged.
- **REARM only on the CLEAR path.** If WAKE drops and returns just after PEAK, READY can rise 42
  cycles after PEAK instead of 44 (43 through RST_N). Holding the wait there would need a counter
  that runs through SLEEP, so the rule is kept for CLEAR, which is the controller's path.

## Whole-circuit simulation

- **Gate netlist without wire loads.** The first sequencer netlist had no capacitance on its nets
  beyond gates and junctions. The netlist writer now adds 0.5 fF for each pin on a net (about 5 um
  of Metal1 and Metal2 at 0.1 fF/um), so clk carries 8 fF.
- **Timestep too small on clk.** With the default 1 pA device current tolerance, the whole-circuit
  decks stopped in mid clock edge, under gear and trapezoidal integration alike, at a time that
  moved with every change of stimulus or step limit. The sequencer alone with wire loads ran
  through at all three corners with a 100 pA tolerance. The function and wake decks use
  abstol=1e-10. The tolerance only moved the stop; its cause is below.
- **A 1 uA current tolerance simulates the wrong logic.** It let every run through, but READY rose
  two cycles early at typical and five at fast, against 42 cycles in Icarus on the same gate
  netlist. It was dropped. READY now rises 42.5 cycles after WAKE, as in the zero-delay simulation.
- **Operating point at ss and -40 C.** The first Newton step gave NaN on every node. The two
  whole-circuit decks skip the plain operating-point iteration (noopiter) and add 10 TOhm from every
  node to ground (rshunt=1e13), 0.2 pA on hold against a bleed of 4 to 73 pA.
- **The kit's isolbox diode stopped the clocked transient.** With the follower's isolbox instance in
  the first schematic, the function deck stopped at 0.63 us at typical under every option set tried. Removing only
  the p-well diodes whose series resistance ends on a node without capacitance let it run through.
  The follower then carried the p-well junction as an estimated 200 fF from OUT to VDDA, taken
  from the kit's area and sidewall capacitance. That capacitor is gone as well: the extraction
  cannot carry an isolbox (see Layout below), so the junction is in neither view, and it stands on
  signoff/pending with its leakage bounded by the isolbox_leakage row.
- **Function run time.** Before: 9 min 56 s of CPU for one function run at the typical corner
  (11.5 us with the 20 MHz clock, 21,682 time points), `signoff sim signoff/peakhold.toml
  function --corner typical` on the deck of the first landing, with one other simulation on the
  machine. Almost all of it is the PSP evaluation of the 796 standard-cell transistors at every
  time point. Gating the clock of the state, count and output registers with the kit's
  sg13g2_lgcp_1 in SLEEP and READY did not help: on a 5 us cut of the deck it added 70
  transistors and 6% more time points, and took 13% longer, because the synchronisers and the
  gate still switch on every edge. It was dropped. What served: the KLU solver (10% on the 5 us
  cut), a 10 ns step limit with a time point forced on each input peak in place of the 2 ns limit
  (7%), and a stimulus of 7.5 us that keeps every pulse, corner and transistor (the 500 mV pulse
  follows the 50 mV one in the same READY window once that capture has been read, and one CLEAR
  comes before the 1 V pulse). After: 5 min 15 s of CPU for the same command and corner, with the
  clock corners every 0.2 ns and the extracted analog path, run directly with ngspice on
  signoff's deck while two other simulations shared the machine. That is 1.9 times faster, a
  little short of half. The stepped clock edges cost about 15% of the run time (5 us cut of the deck), and
  we kept them, because a run that stops measures nothing.
- **Fast corner of the whole-circuit decks: cause.** At ff, 3.6 V and 85 C the function and wake
  decks stopped with "timestep too small; trouble with node clk" in mid clock edge. We bisected
  it on shorter decks, all at that corner, each run once:
  1. The function deck cut to 2.2 us stopped at 1.8754 us, as in CI. With the core removed from
     analog it stopped at 1.20 us, and the sequencer alone with its wire loads at 1.075 us, so the
     analog path plays no part.
  2. The sequencer alone, one change at a time: the default 1 pA current tolerance, 27 C, or VDDL
     at 1.2 V ran through 2.2 us; tt models at 85 C and trapezoidal integration stopped; without
     the shunts the operating point failed.
  3. One sg13g2_dfrbpq_1 toggling through an sg13g2_inv_1 stopped at 4.15 us. It stopped as well
     with the default current tolerance, without shunts, with trapezoidal integration, with the
     Sparse and the KLU solver, with GIDL, gate current or JUNCAP switched off in a copy of the
     model card, and with psp103.va compiled again for a generic CPU.
  4. `set ngdebug` showed a NaN in every node of the Newton solution. "clk" is only the first
     node in the netlist; with the reset source first the message named rst_n.
  5. A pass-through wrapper around the kit's psp103.osdi logged each evaluation. The Newton
     iterates of one trial step (0.26 ns, 4.1506 us) oscillated for 32 iterations, then the
     stacked inner node net12 of the flip-flop (between two off NMOS) jumped to -1540 V and the
     iterates grew thirty-fold each iteration. At iteration 46 the clkpos pull-down xn3
     (sg13g2_lv_nmos_psp, PSP 103.6) saw 6.4e7 V of forward junction bias, where the JUNCAP200
     term `sqrt(1 - two_psistar / vbi_minus_vjsrh)` lost precision and took the root of a
     negative number. ngspice then retried every shorter step from the NaN solution until the
     step reached 2.5e-21 s.

  The kit's PSP model does no Newton voltage limiting, so nothing stops an iterate on a
  high-impedance inner node once a long trial step crosses a switching edge. The other settings
  only moved the stop: over 40 us one flip-flop with first-order integration stopped at 8.8 us.
- **Fast corner of the whole-circuit decks: mitigation.** The fix belongs in the simulator or the
  model (voltage limiting in PSP, or a retry from the last accepted point), neither of which is
  ours. We cut the exposure instead: the clock is drawn as the same 1 ns ramp with a corner every
  0.2 ns (benches/include/clock.spice), and ngspice lands on each corner, so every edge is
  crossed in short trial steps. One flip-flop over 40 us at six clock phases, each set run once:

  | Clock corners | ff, 3.6 V, 85 C | ss, 3.0 V, -40 C |
  |---|---|---|
  | none (plain 1 ns ramp) | 5 of 6 stopped | 6 of 6 stopped |
  | every 0.33 ns | 0 of 6 | 0 of 6 (and 0 of 6 with a 3e-5 tolerance) |
  | every 0.2 ns | not run | 1 of 6 |
  | every 0.1 ns | 0 of 6 | 0 of 6 |
  | every 0.33 ns, flat corners to 3 ns | 0 of 6 | 3 of 6 |

  The stops are rare but not gone, and which runs stop moves with any change. On the whole
  decks, corners every 0.33 ns stopped the wake deck at slow (1.225 us) and corners every 0.1 ns
  stopped it at typical (1.175 us), both at the first corner of a rising edge in BIAS. With
  corners every 0.2 ns the function and wake decks run through at all three corners, and so does
  the function deck of the planted fault (`signoff sim signoff/peakhold.toml function` and
  `... wake`, extracted analog). ngspice is deterministic, so a deck that runs through runs through
  again, but any change to the whole-circuit netlist or stimulus can move a stop into a run. The
  100 pA current tolerance and the 10 TOhm shunts are kept.
- **Stops came back with the larger sequencer.** With PEAK the gate netlist grew from 796 to 1066
  transistors (21 flip-flops against 16), and the whole-circuit decks stopped again with
  "timestep too small" at clock edges: on the schematic at 2.325, 2.375 and 7.675 us, and on the
  extracted path at slow at 3.025 us (function) and 8.525 us (wake), with a 10 ns and then an
  8 ns step cap. The transient iteration limit (itl4 of 3, 5, 20 and 100) left the slow stop at
  3.025 us exactly where it was, so the first Newton iterate of that step already fails; rshunt of
  1e11 and 1e10 moved it earlier. Step caps run once at slow on the full decks: function 6 ns
  through, 7 ns stopped at 12.4 us, 9 ns at 8.2 us; wake 6 ns through, 7 ns stopped at 8.6 us,
  9 ns at 1.2 us. The decks now cap the step at 8 ns, with which typical and fast run through,
  and at 6 ns at a 3.0 V supply. That is a choice of numerics, not of the circuit, and any change
  to the netlist can move a stop into a run again.
- **Operating points by transient fallback.** signoff noted that the linearity and offset
  benches reached their operating point only through ngspice's transient fallback. At the slow
  corner the macro started asleep, with the loop unbiased and x, nl and tail undefined, and every
  stepping method failed. Both benches now start awake with reset closed. The operating point
  then converges by gmin stepping at every corner and seed (`signoff sim signoff/peakhold.toml
  linearity --corner slow` and `... offset --corner slow`).
  The powerup bench, whose supplies all start at 0, showed the same note in the whole run; it now
  starts from every node at 0 (uic), as a chip does, and its rows hold at every corner.
- **Whole-circuit runs past the 30-minute time-out.** A clean-clone `.ci/run` on an 8-core machine
  stopped the function deck at fast after signoff's default 30 minutes, while function took 1740 to
  1750 s at typical and slow beside the other benches and wake 1355 to 1407 s. Cause: run time
  alone; the deck was unchanged since the last signed run, it ran through alone in 1530 s
  (`signoff sim signoff/peakhold.toml function --corner fast`) with that run's figures, and the typical
  figures of the stopped run matched it exactly. Fix: the function and wake benches may run 60
  minutes each (minutes = 60 in signoff/peakhold.toml). The next clean-clone .ci/run exited 0 in 1937 s,
  with function runs of 1552 to 1599 s and wake runs of 1232 to 1280 s.

## Measurement code and build

- **A capture line that lost a field was skipped.** tools/inl.py took the capture lines of the
  linearity log by a pattern of three fields and passed over any other line. An echo of an empty
  variable (a capture line without its amplitude) dropped that capture unseen, and the fit ran on
  the others; a log without its 1 V capture was fitted over a shorter range and passed. A line that
  starts with "capture" must now parse, and the fit needs both ends of the 50 mV to 1 V range
  (tests/test_inl.py).
- **Command benches took the view of the cells they read.** The datasheet read each row's view
  from the cell netlist in its run folder. The model bench's folders hold the extracted core and
  analog that it fits, so its rows read "extracted core, extracted analog", and the logic and flow
  folders hold only kit cells. A command bench now takes its label before any netlist is read.
- **`make function` failed on a clean clone.** It depended on the sequencer's netlist only, while
  signoff needs the drawn layouts and the compiled model, and the layout scripts import gdstk. Each
  bench target now depends on what its benches need, and a stamp, build/python.stamp, installs
  requirements.txt once. On a fresh clone `make layout model sequencer` ran through in 128 s.

## Layout

- **OTA dummies.** The dummy fingers at the ends of the cross-quad share diffusion with tail.
  With their gates on VSS, LVS counted them as extra devices, since it drops a dummy only when
  gate, source and drain are one net. Their gates now go to tail, so they carry no current and
  LVS drops them.
- **Isolbox in LVS.** Magic's SG13G2 extraction has no isolbox device, and signoff's LVS reader
  has no isolbox kind, so a schematic with the kit's isolbox stops the match. The kit's KLayout
  deck extracts the device but leaves its n-well terminal on a net of its own. The follower's
  p-well junction (174 to 216 fF on OUT by the kit's model, isolbox bench with OUT at 0.6 V and
  1.7 V, typical, slow and fast at 85 C) is therefore in neither view. It is listed on
  signoff/pending with its leakage bounded by the isolbox row.
- **The isolbox through signoff's own extraction.** We tried once to carry the kit's isolbox in
  the signed views. With the device in the follower's schematic, signoff extracts the core with
  the kit's KLayout deck, but its lvs check stops ("xfollower/xiso uses isolbox, which is neither
  a defined subcircuit nor a device of the kit"), and Magic cannot extract analog at all. With the
  device only in an own netlist under the `extracted` key (Magic's core netlist with the kit's
  isolbox added by hand), pex refuses that netlist as no extraction of the schematic. The
  simulation is no longer the obstacle: the function bench on the extracted analog path with the
  isolbox added by hand ran through at typical (8 min 11 s, capture errors 0.41 to 1.46 mV against
  0.36 to 1.45 mV without it) and at fast (8 min 52 s, 0.25 to 1.72 mV), with the read times of
  the deck before captures were read 2.5 us after the peak. The junction stays on signoff/pending
  as a 'tool:' row.
- **Hold array substrate.** Without substrate ties under the array's VSS strap, the extraction
  put 2.8 fF from hold onto a floating node. Five ties under the strap removed it.
- **Shifters back to back.** With the rst shifter flipped directly under the sleep shifter, the
  substrate ties of the two met at less than the Activ spacing (Act.b, 13 places). They are now
  1 um apart under one VSS strip.
- **Probes on the extract.** An extracted cell is flat and names inner nets after the schematic
  path (xcore/x becomes xcore_x), so probes such as v(xdut.xanalog.xcore.x) found no vector. The
  whole-circuit decks probe the flat names.
- **A weak pull-down needs length, not width.** The kit's narrowest hv NMOS is 0.3 um, and even
  0.15 um still cleared the rst shifter's latch at the slow corner, because once q drops a little
  the latch PMOS charges qb with nothing to hold it down. The planted fault uses w=0.3u with
  l=2u, which leaves q near 2.7 V at slow on the schematic and on the extract.
- **Wiring on x and nl.** Magic's extraction gives x 6.4 fF of wiring against the 4 fF first
  estimated, and nl 12.7 fF against 2 fF, most of it the load's gate poly over its n-well. The
  extracted core keeps 56.2 deg of phase margin at its worst (fast, 27 C), with 31.0 to 31.6 fF
  on x (`signoff sim signoff/core.toml loop`).
- **IN beside fb and hold.** A pulse train on the extracted analog path read a 1 V pulse 4.1 to
  4.4 mV low once IN was back at the baseline, against 0.4 to 0.7 mV on the schematic. The
  extraction carried 7.5 fF from in to hold in analog and 7.3 fF from in to fb in core, because
  core.py ran in and fb as parallel Metal2 about 0.3 um apart for about 17 um over the bias block
  and the OTA's in and fb risers stood 0.7 um apart. IN now joins its two pair halves on a Metal3
  riser at the OTA's left edge and runs alone to the core's edge. fb leaves the OTA at the bottom
  right corner, dropping on Metal4 through the tail block over a VSS Metal3 shield where it
  crosses IN's track, and analog's strap joins it to the hold band from there. The coupling fell
  to 0.26 fF in each cell (`make coupling`).
- **Gate poly coupling inside the cross-quad.** After the reroute, 0.26 fF from in to fb was left,
  and the VSS shield at the crossing accounted for only 0.015 fF of it. Magic's extraction counts
  the sidewall coupling of gate poly, and in the cross-quad the in and fb gates faced each other
  across a shared source (0.049 fF a row on a bare test row). Each pair row now has a middle
  dummy tied to tail (dummy, in, in, dummy, fb, fb, dummy), which took the coupling to 0.18 fF in
  core and in analog. The OTA grew by 2.38 um, and the worst phase margin on the extracted core
  moved from 56.16 to 56.07 deg (fast, 27 C).
- **The planted shifter fault at 85 C.** With its weak pull-down the rst shifter still flips at
  85 C, so the droop bench's late_pulse row, which waits 1 ms at 85 C, read 1.2 to 1.3 mV at every
  corner and did not catch it. The fault is judged on the feedthrough row, where reset stays
  closed at typical and slow and the loop's lift of hold under the 1 V pulse reads about 50 mV.

## Model

Figures in this part come from `signoff sim signoff/peakhold.toml model` on the extracted core and
analog, and from runs of model/fit.py on the same folders.

- **A linear second pole overshoots.** The first model carried the rectifier node as a pole of its
  own, placed from the loop bench's crossover and phase margin (6.2 MHz at typical, gm 59 uS,
  2.2 pF). It held 1 V pulses 2.2 mV high where the transistors hold them 3.4 mV low, 5.5 mV apart
  at OUT. The real node is not linear: near the peak its diode runs in subthreshold and turns off
  within a few tens of millivolts, so the charge left on it does not ring into hold. The model
  became a single-pole loop; how its hold capacitance was first set is the next note.
- **Hold capacitance fitted as loop lag.** The single-pole model took its hold capacitance as
  gm / (2 pi f) with gm and the crossover f read at different currents: 2.57 pF against 2.1 pF
  drawn. It matched the transistors only where both were read, 0.25 us after each peak, because
  the extra capacitance mimicked IN's coupling to hold in the first layout; it was 2.45 mV off the
  transistors 0.3 us after the peak and 1.0 mV at 3 us, and its 0.5 us-peaking shift was 6.4 mV
  against 1.0 mV on transistors. Fix: chold is measured at hold (the array's units and the extracted wiring on hold
  and fb), cin is the extracted C(IN, hold), gm and the pole come from one operating point at
  0.3 uA, and the pair's steering charge is a term of its own, fitted from the transistors' move
  of hold between 0.1 and 0.5 us after a 50 mV and a 1 V peak. On the rerouted layout the model
  bench at typical (`signoff sim signoff/peakhold.toml model --corner typical`) prints chold
  2.128 pF, 1.7 % above the drawn 2.092 pF, cin 0.18 fF, steering -1.627 mV on transistors
  against -1.653 mV on the model at 1 V, and agreement 0.776 mV at 27 C and 1.050 mV at 85 C,
  all read 2.5 us after each peak. The one shape it still misses is the 500 mV pulse at 0.5 us
  peaking: -1.04 mV against 1 us on transistors, +0.38 mV on the model, a difference that stays
  inside the agreement row.
- **Steering fit at slow, 85 C.** The first clean-clone run stopped the model bench at slow and
  85 C: the transistors' hold moved -0.078 mV at 50 mV and -1.567 mV at 1 V between 0.1 and 0.5 us
  after the peak, a smaller ratio than any steering width up to 0.3 V gives, so no width matched
  both. Widths up to 1.5 V matched them, but such a wide step acts as a plain 12 fF from IN to hold
  over all of IN's return, which the transistors do not show: agreement at slow and 85 C was
  2.83 mV. The fit now keeps widths up to 0.3 V and takes the closest one when it leaves the small
  pulse's move at most 50 uV off (about 30 uV at slow, 85 C); agreement there is then 1.33 mV
  (`signoff sim signoff/peakhold.toml model --corner slow,fast,typical --at temp=85`; the row
  judges typical alone). The capacitance deck of the same bench gives no value at slow and
  -40 C, where hold never reaches 1.5 V; no row runs the model bench there.
- **A clipped exponent limited the charge current.** The soft rectifier was first written as
  ln(1 + exp(min(v / vs, 80))), which caps the current at 80 gm vs (0.5 uA) and held a 1 V pulse
  640 mV low. It is now max(v, 0) + vs ln(1 + exp(-|v| / vs)), which has no growing exponent.
- **DC leakage reads low after a capture.** With hold forced from an operating point, hold leaks
  29 pA at 2.3 V (fast, 85 C), but 47 pA 10 us after a step from the baseline and 41 pA after
  190 us. The step lifts the bleed mirror's gate node by about 17 mV through the outputs' overlap,
  and that node relaxes over milliseconds. The model's leakage is now taken over 10 us to 90 us
  after a step, as the droop bench reads it, and the model's droop at fast moved from -12.3 to
  -18.8 uV/us (transistors -23.0).
- **Model-moving fault.** The planted fault must fail a row judged on the model. Three slips were
  tried at fast and 85 C on the extract. The five bleed outputs at L = 0.8 um in place of 8 um
  (1:50 by W/L) raised the model's droop only to -47 uV/us, since the short devices' threshold
  rises and the current grows about fourfold. The same outputs at 0.45 um did not pass LVS as
  drawn. The bleed replica at the kit's shortest hv PMOS length, 0.4 um, raised it to
  -108 uV/us, over the droop limit, and is the planted fault replica_short. Its margin is 8%.
- **reset undoes alter.** In the held-state deck the full-steer point read -29 pA, the rectifier
  off, because `reset` after `alterparam` restored the input source that `alter` had raised. The
  deck now alters the source after the reset.
- **Spectrum bins wider than the noise.** The first spectrum used 0.5 mV bins against 70 uV of
  noise, so each line fell into one or two bins, and a 500-pulse deck took six minutes because
  its input sums every pulse at every step. The bins are now 20 uV and a deck carries 100 pulses.
