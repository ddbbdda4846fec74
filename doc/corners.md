# Corners and crossings

The specification's corners (typical, slow and fast) are judged in CI by `signoff run`. Before
calling them closed we ran each block's shortest bench once at the crossings of the
specification's ranges, outside CI. The crossing corners are defined in records/crossings.toml,
which includes signoff/peakhold.toml and adds four corners:

| Corner | Process | VDDA | Temperature | Passives | VDDL |
|---|---|---|---|---|---|
| ss_cold | ss | 3.0 V | -40 C | typical | 1.08 V |
| ff_hot_low | ff | 3.0 V | 85 C | bcs | 1.08 V |
| tt_bcs | tt | 3.3 V | 27 C | bcs | 1.2 V |
| tt_wcs | tt | 3.3 V | 27 C | wcs | 1.2 V |

Rows that set their own temperatures keep them at a crossing: the loop bench runs at -40, 27 and
85 C, and sleep and powerup at 85 C. Every figure below comes from `make crossings`, which runs
`signoff sim records/crossings.toml BENCH --corner CORNER` for each bench and corner, on the
extracted core and analog and the sequencer as transistors. The function figures are from
`signoff sim records/crossings.toml function`, which ran all seven corners at once with the
clock of benches/include/clock.spice; `make crossings` with a clock stepped every 0.33 ns gave
the same figures within 0.01 mV.

## Crossing results

| Bench (row) | Limit | ss_cold | ff_hot_low | tt_bcs | tt_wcs |
|---|---|---|---|---|---|
| loop (phase_margin), worst of 0.1 and 4 uA | at least 45 deg | 59.7 | 56.7 | 56.7 | 61.3 |
| offset (offset_sigma), 30 seeds | at most 4 mV | 2.10 | 2.09 | 2.09 | 2.09 |
| sleep (sleep_current), 85 C | at most 100 nA | 0.11 | 0.94 | 0.71 | 0.71 |
| powerup (powerup_supply), 85 C, both ramps | at most 100 nA | 1.22 | 1.23 | 1.47 | 1.65 |
| powerup (sleep and rst levels) | at least 0.9 of VDDA | 1.00 | 1.00 | 1.00 | 1.00 |
| function (capture error), worst of three pulses | at most 5 mV | 1.30 | 1.75 | 1.49 | 1.41 |
| function (active power) | at most 200 uW | 68.0 | 68.4 | 73.9 | 74.5 |

No block stopped working or missed a row at a crossing, so no crossing was added as a row.

The powerup figures in this table are stale. They were run before the powerup bench was changed
to start from every node at 0 (uic) in place of an operating point that converged only through
ngspice's transient fallback, and they do not match the bench as it stands: the last whole run
of the present deck gives 1.18, 1.33 and 1.15 nA at the typical, slow and fast corners (results
table of the README), where the table above gives 1.22 to 1.65 nA at the crossings. Every
crossing in this table also predates the rerouting of IN away from hold and fb. The crossings
are rerun with `make crossings` on the final layout, and this table is replaced with that run;
until then it records the earlier layout and decks only.

## Armed level

DR2's own row (armed drift at most 0 uV/us at 85 C) stays unmet. Reset leaves hold at VBASE,
which equals IN's baseline, and the loop then brings hold up to an armed level above IN through
a rectifier in deep subthreshold against the bleed, so the slope is positive while that level is
approached. `make armed` holds the drawn analog path armed for 10 ms at 85 C at each corner
(benches/armed.sp, `signoff sim records/crossings.toml armed --corner CORNER --at temp=85`):

| Corner, 85 C | hold minus IN at 1 ms | at 3 ms | at 10 ms | 50 mV pulse at 10 ms, error |
|---|---|---|---|---|
| typical | 7.6 mV | 10.3 mV | 12.5 mV | 1.01 mV |
| slow | 5.9 mV | 8.0 mV | 10.7 mV | 1.09 mV |
| fast | 6.8 mV | 7.0 mV | 6.5 mV | 0.92 mV |

A 50 mV pulse 10 ms after reset opens is still captured within 1.1 mV at every corner. A pulse
smaller than the armed level at its arrival (about 12 mV after 10 ms at typical) would not be
captured, so a channel that stays armed for milliseconds should clear before each window.

These armed runs were made on the layout before IN was rerouted, and `make armed` is rerun on the
final layout with the crossings. The armed_drift row of signoff/peakhold.toml judges the slope of
hold over the first millisecond at every corner in CI.
