# Phase margin at zero demand

At zero demand the pass carries only the 2 uA of the sense string, so the loop crosses over at 50 to 80 kHz. The zero of the PI network at the error amplifier output must sit below that, which takes R_z = 220 kohm with C_c = 20 pF. With 10 pF the margin at zero demand fell to 39 deg at the fast corner.

The follower gate driver keeps a fixed conductance at the pass gate at zero demand. A current-mode driver alone (pass = 100 x diode current) put the gate pole below the crossover there.
