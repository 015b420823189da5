# Toggle charge read with the next toggle's spike

The first fit of the `model_unit` run gave 0.29 pC of VCTL charge for a toggle to phase 2,
against 0.20 pC by hand. Each toggle window ran up to the next S edge, and the leakage
baseline was the mean current over the window's last 10 ns. The next toggle's driver
current starts within that stretch, and the baseline, multiplied by 200 ns of window,
took a large share of the charge. Each window now ends 1 ns before the next edge and
starts 1 ns before its own, so the S edge's coupling into VCTL is counted too.
