# Zero-load output above 0.95 V

`startup_zero_load` ran in full for the first time in the CI run of commit 14003e2, and
the highest output once 0.88 V is reached was 0.953 V at tt, 0.948 V at slow and
0.956 V at fast, against 0.95 V (`zero_load_band_high`). Read from that run's
waveforms (no new simulation):

- The shunt releases VOUT at 0.83 to 0.89 V, below the set point, so regulation starts
  with fires. At zero load nothing draws the packets away, and the last fire leaves
  VOUT one packet above the set point: 0.942 V at tt, 0.936 V at slow and 0.952 V at
  fast, 0.1 to 0.2 us after READY. A packet of 16 to 20 pC on the 500 pF output is 32 to
  40 mV, and the comparator fires until FB is above VREF.
- At fast (105 C) VOUT then creeps up by about 3 mV a microsecond with no fire, 1.6 uA
  of net leakage into VOUT, and reaches 0.955 V by the disable at 1.71 us.
- Through the 1 us disable VOUT stays near 0.94 V at zero load, since nothing
  discharges it; the restart's precharge lifts it to 0.977 V at tt before READY, and
  after READY it ends at 0.953 V at tt and 0.956 V at fast.

Fix: not made yet. A packet at zero load is larger than the band leaves room for above
the set point. Either the release level must sit closer to the set point so that one
fire ends it, or VOUT needs a small load of its own (a few uA, which also takes the
leakage at fast) while READY is high; both are weighed against `iq_zero_load`, which is
already far over 40 uA.

## With the reservoir on VSS

In the CI run of commit 690e3f0, with the reservoir on VSS (note ripple-limit-cycle,
attempt 6), the highest output after it reached 0.88 V was 0.991 V at tt and 0.963 V at
slow and fast, so this miss grew. Read from that run's waveforms at tt (no new
simulation):

- After the first READY (0.747 us) VOUT sits at 0.961 V at 1.0 us and creeps to 0.973 V
  by the disable at 1.71 us with VTOP - VOUT at 1.14 to 1.15 V, the clamp's threshold.
  At zero demand the pass's least current has no way out of VTOP but the clamp, which
  would sink it into VOUT; the run did not save the clamp's current, so this is read
  from the voltages only.
- At the disable edge VOUT rises to 1.005 V within 50 ns (1.758 us) and then falls to
  0.79 to 0.81 V while EN is low.
- After the restart READY comes at 3.56 us, and VOUT rises to 0.984 V at 4.0 us and
  0.991 V at the run's end, with VTOP - VOUT again near the clamp's threshold.

So the excess grows with time after READY rather than coming as a single packet, which
fits the clamp feeding VOUT at zero demand. A fix needs the pass to shut at zero demand, or the clamp to return
VTOP's excess somewhere other than VOUT; neither is made yet. The row's figure, 0.991 V, leaves out the
1.005 V at the disable edge, which falls while EN is low; that rise comes with the
disable sequence and its cause is not yet separated.
