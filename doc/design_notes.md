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
