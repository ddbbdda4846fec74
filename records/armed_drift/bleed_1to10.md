# Armed drift, attempt 1: a 1:10 bleed mirror

The armed_drift row asks that hold does not rise while armed at 85 C (least-squares slope over
200 us to 1 ms after reset opens, droop bench). The bleed mirror of the rectifier cell was raised
from 1:5 to 1:10, so that the bleed pulls hold down against the rectifier's subthreshold current
with twice the strength.

Run: `signoff sim signoff/peakhold.toml droop --schematic --at temp=85`, schematic view, at the
typical, slow and fast corners.

Result: the armed level settles faster, but the droop of a 1 V capture at fast reaches
-127 uV/us, past the droop limit of the specification (at most 100 uV/us). Not taken.
