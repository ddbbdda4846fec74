# Linearity post-processing case

A hand-written run folder for `benches/linearity_post.py`, with one sample per pulse start, peak and sample time.

The held OUT values lie on the line 0.5 (x - 1.3 V) + 0.6 V, except for residuals of +0.5, -1 and +0.5 mV at the 200, 600 and 1000 mV captures. These residuals sum to zero and are orthogonal to the input, so the fit returns that line exactly and the largest residual, referred to the input, is 2 mV. The 20 mV capture sits 0.4 mV above the line, which is 0.8 mV at the input.

The hold values lie on x + 2 mV with residuals of -0.25, +0.5 and -0.25 mV at the same captures, so inl_hold_mv is 0.5 mV.

| Figure | Expected |
|---|---|
| inl_mv | 2.0 |
| small_error_mv | 0.8 |
| inl_hold_mv | 0.5 |

Damaged copies, each of which the post script must refuse:

| File | Damage |
|---|---|
| run_missing_amplitude.log | the 200 mV capture line has lost its amplitude, as an echo of an empty variable prints it |
| run_garbled.log | the 600 mV capture line has a letter in its sample time |
| run_no_full_scale.log | the 1000 mV capture line is gone, so the fit no longer reaches 1 V |
| linearity_waves_garbled.txt | the row at 19.1 us has lost its hold column |
