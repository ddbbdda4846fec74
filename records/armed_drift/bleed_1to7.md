# Armed drift, attempt 2: a 1:7 bleed mirror

The two dummy rows of the bleed's NMOS column were wired as outputs, which makes the bleed 1:7
against the 1:5 of the design.

Run: `signoff sim signoff/peakhold.toml droop --schematic --at temp=85`, schematic view, at the
typical, slow and fast corners.

| Corner, 85 C | Armed drift, 1:5 (design) | Armed drift, 1:7 | Droop, 1 V capture, 1:7 |
|---|---|---|---|
| typical | +2.46 uV/us | +1.54 uV/us | |
| slow | +2.30 uV/us | +1.96 uV/us | |
| fast | +0.002 uV/us | +0.0001 uV/us | -86 uV/us |

The drift falls by about a third for a 40 % stronger bleed, while the droop at fast approaches its
limit. No ratio that the droop limit leaves brings the drift to zero at typical and slow. Not
taken.
