* MODEL
* hold sits inside the analog cell, so the model's hold node is local to the deck; the fitted
* parameters come from model_params.sp, written by fit.py.
ndut in hold out vbase rst_in 0 peakhold_fit
.include model_params.sp
