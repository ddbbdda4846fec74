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

## Whole-circuit simulation

- **Gate netlist without wire loads.** The first sequencer netlist had no capacitance on its nets
  beyond gates and junctions. The netlist writer now adds 0.5 fF for each pin on a net (about 5 um
  of Metal1 and Metal2 at 0.1 fF/um), so clk carries 8 fF.
- **Timestep too small on clk.** With the default 1 pA device current tolerance, the whole-circuit
  decks stopped in mid clock edge, under gear and trapezoidal integration alike, at a time that
  moved with every change of stimulus or step limit. The sequencer alone with wire loads ran
  through at all three corners with a 100 pA tolerance. The function and wake decks use
  abstol=1e-10.
- **A 1 uA current tolerance simulates the wrong logic.** It let every run through, but READY rose
  two cycles early at typical and five at fast, against 42 cycles in Icarus on the same gate
  netlist. It was dropped. READY now rises 42.5 cycles after WAKE, as in the zero-delay simulation.
- **Operating point at ss and -40 C.** The first Newton step gave NaN on every node. The two
  whole-circuit decks skip the plain operating-point iteration (noopiter) and add 10 TOhm from every
  node to ground (rshunt=1e13), 0.2 pA on hold against a bleed of 4 to 73 pA.
- **The kit's isolbox diode stops the clocked transient.** With the follower's isolbox instance in
  place, the function deck stopped at 0.63 us at typical under every option set tried. Removing only
  the p-well diodes whose series resistance ends on a node without capacitance let it run through.
  The follower now carries the p-well junction as an estimated 200 fF from OUT to VDDA, taken from
  the kit's area and sidewall capacitance. The junction's reverse leakage (well under 1 nA) is not
  in the schematic, so the sleep current leaves it out until the extracted isolbox returns.
- **Function run time.** One function run at the typical corner (11.5 us with the 20 MHz clock)
  took 10 min 28 s of CPU and 11 min 18 s of wall time, with `signoff sim signoff/peakhold.toml
  function --corner typical` while seven other simulations shared the machine. That deck differed
  from the committed one only in its shunts (1000 TOhm). Almost all of the time is the PSP
  evaluation of the 796 standard-cell transistors, about 60 s for each microsecond while the clock
  runs. A whole `signoff run` of this configuration took 21.5 minutes on 8 cores.
- **Fast corner of the whole-circuit decks.** At ff, 3.6 V and 85 C the function and wake decks
  still stop with timestep too small on clk under every option set tried, at a time that moves
  with each change. One run without the 1000 TOhm shunts went through (capture errors 1.22, 0.24
  and 0.25 mV) and the next stopped. Shunts of 1000 TOhm, or a 1 ns step limit, made typical or
  slow stop as well, so the decks keep 10 TOhm and the 2 ns limit, which run through at typical and
  slow. The rows stay on signoff/pending for the fast corner.
- **Operating points by transient fallback.** signoff notes that the linearity and offset benches
  reach their operating point only through ngspice's transient fallback. Their figures agree with
  the other benches, but the shifter latches may start unsettled there.
