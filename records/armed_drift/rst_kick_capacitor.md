# Armed drift, attempt 3: a kick from the rst shifter at the opening of reset

A 10 fF capacitor from the rst shifter's complement output to hold lifts hold as reset opens, so
that hold approaches its armed level from above and the slope is negative.

Run: `signoff sim signoff/peakhold.toml droop --schematic --at temp=85`, schematic view, at the
typical, slow and fast corners.

| Corner, 85 C | Armed drift |
|---|---|
| typical | -1.30 uV/us |
| slow | -0.015 uV/us |
| fast | -2.18 uV/us |

The row is met, but only by starting hold 12.1 mV above IN (2.2 mV without the capacitor) and
leaving it 10.7 mV above IN after 1 ms (6.7 mV without it). A pulse smaller than that level is no
longer captured. Not taken, because it weakens the capture of
small pulses to meet the row.
