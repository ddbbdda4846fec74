# Logic bench cases

Simulator output for `benches/logic.py`, as vvp printed it for the testbenches in benches/logic.

| File | Source | Count |
|---|---|---|
| sequencer_pass.log | sequencer_tb on rtl/sequencer.sv | 0 failures |
| sequencer_misses.log | sequencer_pass.log with three mismatch lines from a run under the fault ready_count_short, and its case and summary lines edited to match | 3 failures |
| sequencer_cycle_limit.log | sequencer_tb with CYCLE_LIMIT set to 1000, which stops in the second case | no summary |
| reset_pass.log | reset_tb on rtl/sequencer.sv | 0 unknowns |
| reset_unknowns.log | reset_tb on a copy of rtl/sequencer.sv whose reset branch leaves sleep out | 17 unknowns |
