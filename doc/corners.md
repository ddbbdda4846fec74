# Corners and crossings

The specification's corners (typical, slow and fast) are judged in CI by `signoff run`. Before
calling them closed we ran each block's shortest bench once at the crossings of the
specification's ranges, outside CI. The crossing corners are defined in records/crossings.toml,
which includes signoff/peakhold.toml and adds four corners (the figures below are
from runs made before the peak flag was added to the core and the sequencer, and are not rerun
with it yet):

| Corner | Process | VDDA | Temperature | Passives | VDDL |
|---|---|---|---|---|---|
| ss_cold | ss | 3.0 V | -40 C | typical | 1.08 V |
| ff_hot_low | ff | 3.0 V | 85 C | bcs | 1.08 V |
| tt_bcs | tt | 3.3 V | 27 C | bcs | 1.2 V |
| tt_wcs | tt | 3.3 V | 27 C | wcs | 1.2 V |

Rows that set their own temperatures keep them at a crossing: the loop bench runs at -40, 27 and
85 C, and sleep and powerup at 85 C. Every figure below comes from one `make -j5 crossings` run,
which runs `signoff sim records/crossings.toml BENCH --corner CORNER` for each bench and corner
in a folder of its own, on the extracted core and analog (IN rerouted away from hold and fb) with
the sequencer as transistors of the kit's cell netlists. The function deck reads each capture
2.5 us after its input peak.

## Crossing results

| Bench (row) | Limit | ss_cold | ff_hot_low | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| loop (phase_margin), worst of 0.1 and 4 uA | at least 45 deg | 59.6 | 56.6 | 56.6 | 61.2 |
| loop, C_x at 85 C | | 31.3 fF | 31.6 fF | 31.2 fF | 31.2 fF |
| offset (offset_sigma), 30 seeds | at most 4 mV | 2.20 | 2.19 | 2.19 | 2.19 |
| sleep (sleep_current), 85 C | at most 100 nA | 0.11 | 0.94 | 0.71 | 0.71 |
| powerup (powerup_supply), 85 C, both ramps | at most 100 nA | 1.23 | 1.24 | 1.10 | 1.28 |
| powerup (sleep and rst levels) | at least 0.9 of VDDA | 1.00 | 1.00 | 1.00 | 1.00 |
| function (capture error at hold), worst of three pulses | at most 5 mV | 0.66 | 1.06 | 0.82 | 0.91 |
| function (OUT against the peak less the follower's level), worst | no row | 6.33 | 5.59 | 5.73 | 6.18 |
| function (active power) | at most 200 uW | 62.9 | 63.6 | 68.3 | 68.6 |

No block stopped working or missed a row at a crossing, so no crossing was added as a row. The
OUT figure is printed by the function deck and judged by no row. At 1 V it is the follower's
gain, 0.994 to 0.995 from its baseline level to the capture, so OUT climbs 5 to 6 mV less than
the pulse. The ADC's gain calibration and the linearity row's best-fit gain take that out; the
capture error at hold stays within 1.1 mV.

## Armed level

DR2's own row (armed drift at most 0 uV/us at 85 C) stays unmet. Reset leaves hold at VBASE,
which equals IN's baseline, and the loop then brings hold up to an armed level above IN through
a rectifier in deep subthreshold against the bleed, so the slope is positive while that level is
approached. `make armed` holds the drawn analog path armed for 10 ms at 85 C at each corner
(benches/armed.sp, `signoff sim records/crossings.toml armed --corner CORNER --at temp=85`):

| Corner, 85 C | hold minus IN at 1 ms | at 3 ms | at 10 ms | 50 mV pulse at 10 ms, error |
|---|---|---|---|---|
| typical | 7.6 mV | 10.3 mV | 12.4 mV | 1.19 mV |
| slow | 5.9 mV | 8.0 mV | 10.8 mV | 1.25 mV |
| fast | 6.8 mV | 7.0 mV | 6.1 mV | 1.12 mV |

A 50 mV pulse 10 ms after reset opens is still captured within 1.3 mV at every corner. A pulse
smaller than the armed level at its arrival (about 12 mV after 10 ms at typical) would not be
captured, so a channel that stays armed for milliseconds should clear before each window.

These armed runs are from one `make -j3 armed` on the rerouted layout, read 3.5 us after the late
pulse's peak. The armed_drift row of signoff/peakhold.toml judges the slope of hold over the first
millisecond at every corner in CI.
