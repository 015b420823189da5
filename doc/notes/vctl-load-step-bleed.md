# VCTL excursions at the load steps, and the bleed

With a 5 uA bleed, a shortened copy of the `vctl_load` deck at fast (8 us, no disable, the same load profiles) gave 0.9182 V after the step to full load, below the 0.92 V row. The follower's output resistance in weak inversion is Ut/I, so a step from I1 to I2 moves VCTL by about Ut ln(I2/I1) before the loop acts. At fast (Ut = 32.6 mV) a step from 17 to 42 uA is about 30 mV. The loop's crossover cannot be raised past the follower's own pole at the smallest load without the fast loop that the first cut failed with.

The bleed, which is the divider's current, sets the ratio. Three values were run on the final circuit in the same shortened deck at fast:

| attempt | bleed (uA) | lowest VCTL (V) | highest VCTL (V) | stage current, no load (uA) |
|---|---|---|---|---|
| 1 | 5 | 0.9182 | 0.9740 | 6.2 |
| 2 | 10 | 0.9230 | 0.9729 | 12.1 |
| 3 | 15 | 0.9253 | 0.9710 | 19.0 |

The circuit keeps 15 uA, which meets both rows at every corner with 4 to 5 mV to spare (the attempt 3 row is from the full `vctl_load` bench). 10 uA meets them too, with 2 to 3 mV to spare at fast. Either way the stage draws more than the 10 uA that the plan gives the control supply, bias and comparator together, and that is listed in `signoff/pending` (vctl_current). The follower's bulk is tied to VSS rather than to its source, because with the source as bulk the drop is n Ut ln(I2/I1). In an operating-point run of a 144/0.5 um device alone at tt, the drop from 5 to 17 uA was 36 mV with the bulk on VSS and 45 mV with the bulk on the source.
