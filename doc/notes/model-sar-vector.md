# Calibration replica always ended at code 63

The calibration loop in `model_comp` read DEC with `meas`, destroyed the transient plot
and then tested the measured value. The value lived in that plot, so the test always
saw nothing, every trial bit was kept, and the code ended at 63 with the threshold
outside every search window. The test now comes before `destroy`, and every loop
variable is made in the constant plot before the first analysis.
