# Input switch charge landed on the divider tap

Once the gates were sampled, the input switches themselves disturbed the divider tap.
With a 1 um NMOS and a 3 um PMOS the tap stepped by 1.7 to 2.3 mV at each opening and
back at each closing, which is an offset of half that at the sampling edge.

Charge injection and clock feedthrough of the two halves cancel when their widths are
about equal, and the step was nearly the same at every corner for a given pair of
widths. The switches are now 3 um NMOS and 3 um PMOS, and the step is -0.2, 0.0 and
+0.3 mV at slow, tt and fast.
