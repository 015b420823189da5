Design review
=============

The plan was reviewed before any design work, and the project keeps the findings here
with the test or run that covers each. Severity is *high* where a row of the
specification fails or a thin-oxide device is overstressed, *medium* where a budget or a
margin is lost, and *low* for cost and schedule. "Runs now" says whether the covering
test runs in CI today.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs now
   * - 1
     - A 0.75 V reference on a 5/6 divider, against the 0.600 V that the corners set,
       regulates at 0.72 V.
     - high
     - VREF = 0.600 V, divider 2/3 of equal rppd units, VLIM = 23/12 VREF by resistor
       ratio.
     - ``vout_avg``, ``comp_cal``, ``comp_trim`` (decision time at slow)
     - yes
   * - 2
     - The lower cell's link sees NXT = VOUT, conducts in phase 1 and overlaps BOT-VSS at
       the 1 to 2 toggle.
     - high
     - The lower cell's NXT is tied to its own TOP, so its flying inverter holds the link
       off (``sc_unit``).
     - ``stress_regulate``, ``efficiency``
     - yes
   * - 3
     - A level-shifter latch wakes either way, turns both top switches of a cell on and
       pulls VOUT towards 1.8 V.
     - high
     - ``ls_up`` is skewed and biased by small caps to rails so that it wakes with its
       switch off; no edge reaches it before the logic raises PRE.
     - ``stress_startup``
     - yes
   * - 4
     - The limiter only sources, so VTOP - VOUT overshoots to 1.34 to 1.41 V at the end
       of start-up, on load release and at enable.
     - high
     - sg13_hv sink clamp above VLIM + 40 mV, adaptive gate drive, soft start, 300 pF
       reservoir, units in alternate phases.
     - the three stress rows, ``limiter_tran``
     - yes
   * - 5
     - A 0.1 to 1 mA step drains VTOP faster than the limiter reacts (53 to 76 mV of
       undershoot).
     - high
     - Crossover of at least 2 MHz at 0.1 mA, 300 pF reservoir, alternate phases.
     - ``undershoot``, ``limiter_ac``, ``limiter_tran``
     - yes
   * - 6
     - EN falling strands the upper domain; flying capacitors reach 1.47 V.
     - high
     - sg13_hv disable path pulls VTOP down to VOUT, into VSS, when EN falls.
     - ``stress_startup`` (disable at 3 us, restart at 4 us)
     - yes
   * - 7
     - The pair's I/gm spreads 2.5 to 4 times over corners, so one trim step cannot serve
       both range and resolution.
     - high
     - Input pair in weak to moderate inversion; range and step printed at each corner.
     - ``offset_after_cal`` at every corner, ``comp_trim``
     - yes
   * - 8
     - Free-running logic at 80 MHz costs about 50 uA at zero load.
     - medium
     - Two clock gates; after READY only the decision latch and its gate run every
       cycle, and the phase flip-flops clock on a fire.
     - ``iq_zero_load``, ``efficiency``
     - yes
   * - 9
     - A zero-load run long enough for several fires, and 13 whole-converter runs,
       overrun CI.
     - low
     - Preset state by ``.ic``; zero-load current by decomposition over about 2 us;
       CI time recorded in the README.
     - ``idle``; README
     - yes

Findings of the project
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs now
   * - P1
     - With only S as input, a non-overlap generator always has one phase on, and the
       level shifters wake in states that the logic did not ask for.
     - high
     - ``noc`` has an ON input, driven by the logic's PRE. While ON is low every unit is
       held in phase 2 (see R2), and the phase-2 level shifter is wired so that it wakes
       with its switch on.
     - ``stress_startup``
     - yes
   * - P2
     - The logic had no way to know that VCTL is valid, so its flip-flops could wake in
       any state (second review, case 2).
     - high
     - ``vctl`` has a supply-good output PG, which holds ``ctrl`` in asynchronous reset
       with EN.
     - ``logic_reset``, ``startup``
     - yes; the run from scrambled flip-flop states (``make startup-scrambled``,
       2026-12-24) raised READY at 0.947 us but showed 1.598 V on a flying inverter
       before PG and then stopped with the time-step collapse (pending
       ``startup_scrambled``)
   * - P3
     - The plan's 0.76 mm2 of cap_cmim is over four times the kit's recommended total
       MIM area per chip (rule MIM.gR, 0.175 mm2).
     - medium
     - None yet; to be settled with the layout (part of the output capacitor could move
       to MOS capacitance).
     - none
     - no
   * - P4
     - The logic is two thirds of the converter's devices, and the PSP model costs about
       30 us of CPU a device and time point, so a whole-converter microsecond costs about
       5 CPU-minutes.
     - low
     - Area-mapped logic with no pointer flip-flops; presets; the decision sampled on
       the falling edge so that one clock suffices per decision.
     - README (CI time)
     - yes
   * - P5
     - The StrongARM's evaluation kick on the divider tap (100 kohm, 0.5 pF) gave an
       offset of about 8 mV that calibration cannot see, because the inputs are shorted
       to VREF while it runs.
     - high
     - The comparator samples its inputs: the input switches open for every
       evaluation and a 74 fF capacitor holds each gate.
     - ``offset_after_cal``, ``comp_trim``
     - yes
   * - P6
     - The limiter's integrator, slow enough for phase margin at zero demand, slewed at
       about 55 mV/us: the soft start took 0.9 to 2 us instead of 250 ns, a 0 to 3 mA
       demand step collapsed VTOP, and the crossover at 0.1 mA was about 1 MHz. In the
       whole converter VTOP then sagged for microseconds after the 1 mA load came on,
       and ``regulate`` at tt settled at 0.33 V.
     - high
     - Second cut: a class-AB error amplifier, a 3 uA gate follower, a halved
       integrator and a faster soft start. In the CI run of commit 55efd23
       (schematic): crossover 2.2 to 3.5 MHz at 0.1 mA, margin at least 49.9 deg; the
       0 to 3 mA sag is 0.27 to 0.31 V (0.1 V wanted) and the release peak reaches
       1.25 V (1.21 V wanted). In ``signoff sim`` runs of ``limiter_tran`` the soft
       start took 330 to 520 ns and the limiter drew 15 to 23 uA against 6 uA
       budgeted.
     - ``limiter_tran``, ``limiter_ac``, ``regulate``, ``stress_startup``
     - yes; the limiter's own rows are not written yet
   * - P7
     - Unloaded, VCTL rises to 1.29 V at the fast corner, 10 mV under the thin-oxide
       rating, and the comparator's worst device then sees 1.300 V.
     - high
     - Not fixed; VCTL's bleed or reference must come down (R1 asks for 1.20 V at most).
     - ``vctl_load``, the stress rows
     - yes
   * - P8
     - The converter's MIM capacitors use cap_cmim pieces of at most 75 um a side, the
       range that the kit's models state; the first flying capacitor used 81.5 um.
     - low
     - Five 73 um pieces a flying capacitor.
     - none
     - no
   * - P9
     - With a fixed round-robin order, units that start in alternate phases fire in
       the phase order 2,1,2,1,1,2,1,2, so once in eight fires two phase-1 toggles come
       together; each takes its packet from the reservoir and gives VOUT nothing until
       the limiter refills it. A load step just before that pair undershoots about
       twice as far as one before a phase-2 toggle (second review, case 3).
     - high
     - The logic swaps the order within each pair of units on alternate rounds
       (0,1,2,3 then 1,0,3,2), so phase-1 and phase-2 toggles strictly alternate.
     - ``logic_tb`` (the order), ``undershoot`` (one step instant)
     - yes; ``make loadstep-sweep`` (2026-12-24) found the worst instant at the second
       pointer position, 46.6 mV at tt against 26 mV where CI steps; CI keeps its
       instant because the worst one stops at slow (pending ``loadstep_worst_instant``)
   * - P10
     - The trim is found once, at enable. A capacitive trim cancels an input voltage
       that scales with n kT/q, while the threshold mismatch that it cancels hardly
       moves, so a part trimmed at -40 C and run at 105 C is off by about 0.6 times
       its trim (5 mV at a 2-sigma part) against 2 mV allowed (second review, case 4).
     - high
     - Not built: a retrim during operation, one step at a time from comparisons
       between regulation strobes with FB isolated, is the plan; the rule is written
       into the comparator's and the logic's descriptions.
     - none yet
     - no (pending ``retrim``)
   * - P11
     - The kit's standard cells leave the middle node of a series stack floating when
       both devices are off, and the gate edge that turns the outer device off kicks it
       about a quarter of the swing past the rail. In ``loadstep`` at tt the PMOS stack
       node of a NOR2B cell in the logic reached 1.38 V with VCTL at 1.08 V
       (``signoff sim``, schematic, first limiter), so its
       inner device saw 1.38 V across drain and source.
     - high
     - Not fixed in this cut. The stress figure then sets VCTL to about 1.0 V at most at
       every corner, which the logic's timing at the slow corner must be checked
       against; the alternative is a cell set without floating stack nodes.
     - ``stress_regulate``, ``stress_loadstep``, ``stress_startup``
     - yes (missed, pending)
   * - P12
     - The limiter's sense tap sits VLIM below VTOP only while that is above ground. At
       enable into the 1 mA load, VTOP and VOUT both start at 0 V, the tap rests on
       ground beside VOUT, and the amplifier sees no error, so VTOP never rises and the
       converter never starts.
     - high
     - Not fixed in this cut. Both amplifier inputs need a level shift, or a start-up
       path must turn the pass on while VTOP - VOUT is far below VLIM.
     - ``startup``
     - yes (no figure, pending)
   * - P13
     - At the slow corner the converter runs stop with "timestep too small" when the
       StrongARM resolves from near balance (``regulate`` at 504 ns, ``loadstep`` at
       1.45 us), and so did one ``comp_cal`` sample at fast. Trapezoidal integration
       passed the point where Gear stopped.
     - medium
     - Gear with chgtol 1e-15 in every converter bench, so that the step follows the
       latch nodes as they regenerate (note timestep-collapse-outside-ci); not proof
       against every stop, so it stays pending.
     - ``regulate``, ``loadstep``, ``comp_cal`` at slow and fast
     - yes (pending ``timestep_collapse``)
   * - P14
     - Bursts that begin with a phase-1 toggle hold a 52 to 62 mV limit cycle over 4 us
       at 2.3 V and -40 C, and about 50 mV at tt.
     - high
     - Reservoir on VSS with a disable path (attempt 6, note ripple-limit-cycle): 26.6 to
       38.5 mV at five corners, with chgtol 1e-15 in every bench. It costs 1.1 % of
       efficiency at fast and raises the zero-load band; both pending.
     - ``ripple_long`` (``make ripple-long``)
     - yes (outside CI)

Review of the changed plan
--------------------------

The changes above, and the others made while building the first circuit (capacitive
level shifter, switch sizes, decision on the falling edge, start-up order, bench
presets), were reviewed by a reviewer given only the specification, the plan and a
list of the changes. The reviewer's numbers came from small ngspice runs with ideal
drivers and an ideal limiter.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs now
   * - R1
     - At phase-2 entry the packet returns through BOT-VSS; with BOT-VSS as strong as
       TOP-VOUT, BOT dips 0.10 V below VSS and the off BOT-VOUT PMOS, gate at VCTL, sees
       1.35 V at VCTL = 1.25 V.
     - high
     - BOT-VSS is 16 um, four times TOP-VOUT, so the dip is about a fifth of the packet
       step. VCTL's upper end stays a margin item (see ``vctl_load``).
     - ``stress_regulate``, ``stress_loadstep``
     - yes
   * - R2
     - EN falling reset the logic, which opened every switch before VTOP was tied to
       VOUT; floating BOT plates went to -0.45 V and the BOT-VOUT PMOS saw 1.6 V.
     - high
     - The logic's reset state is phase 2 for every unit (``noc`` with ON low), so both
       plates stay held while VTOP is pulled down to VOUT, and the capacitors discharge with
       VOUT.
     - ``stress_startup`` (disable at 3 us)
     - yes
   * - R3
     - A precharge edge into a capacitive level shifter while VTOP - VOUT is below
       0.5 V drives its latch nodes past both rails (1.3 to 1.6 V).
     - high
     - Precharge waits 24 clocks (300 ns) after reset release, after the limiter's
       250 ns soft start; until then the units sit in phase 2 and no edge reaches the
       H domain.
     - ``stress_startup``
     - yes; no bench yet sweeps the H rail at the first edge
   * - R4
     - Benches preset the level-shifter latches in their running state while the logic
       starts from reset, so the first edges drive latches that are already set.
     - high
     - The preset is the reset state: every unit in phase 2, phase-1 shifters off,
       phase-2 shifters on.
     - ``regulate``, ``loadstep``, ``idle``
     - yes
   * - R5
     - The soft start and the precharge charge the reservoir and flying capacitors
       through VOUT, so at zero load VOUT reaches 1.16 to 1.27 V before regulation and
       decays over hundreds of microseconds (second review, case 1). Every later refill
       of a VTOP sag lands in VOUT the same way: in ``idle`` at tt with the second
       limiter, VOUT rose from 0.83 V to over 1.0 V after the precharge dip, and no fire
       fell in the window.
     - high
     - Holding phase 2 through the soft start lowers it. A VOUT shunt from EN until
       regulation starts, and a zero-load ``startup`` run, are not built.
     - ``iq_zero_load`` (no figure yet)
     - no (pending ``startup_zero_load``, ``iq_zero_load``)
   * - R6
     - With presets the benches spend about 0.4 us before READY; the load switched in at
       READY is a step inside the ripple window, and a loadstep window that holds the
       pre-READY droop hides undershoot.
     - medium
     - The ``regulate`` window starts 0.5 us after READY and lasts 2 us; the loadstep
       edge comes more than 1.2 us after READY.
     - ``regulate``, ``loadstep``
     - yes
   * - R7
     - The toggle lands about 1.5 ns after the CLK falling edge, 4.5 to 5 ns before the
       next strobe, and the charge arrives over a 15 ns time constant, so the comparator
       sees only part of a packet at the next decision.
     - low
     - Taken into the model's regulation term; the text no longer claims that FB
       settles before the next strobe.
     - ``model``
     - no (model pending)
   * - R8
     - The logic alone costs about 3 CPU-minutes a simulated microsecond; a 5 us
       startup run costs 40 to 60 CPU-minutes.
     - low
     - Recorded in the README with the measured CI time.
     - README
     - yes

Review of the first circuit and of the second revision
------------------------------------------------------

The first circuit was read as netlists, benches and waveforms, and the second revision
of the plan was read against the specification by one reviewer given only the two
documents. The fixes below are in the circuits and benches of this issue; figures name
their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs now
   * - 10
     - ``regulate`` at slow stopped at 504 ns with "timestep too small" at node vin_l,
       and other converter runs stopped the same way between 0.3 and 2.9 us.
     - high
     - The last accepted steps were 200 ps apart while the StrongARM's latch outputs
       regenerated, and no retry converged (note timestep-latch-outputs). The
       comparator is now drawn and extracted and the logic's cells are extracted from
       the kit's layout, so every inner net carries its wiring; the benches run at the
       default reltol and trtol with the step capped at 0.2 ns. The collapse itself is
       not mended: with a 0.5 or 1 ns cap ``regulate`` at tt still stops at 640.65 ns,
       and a charge tolerance of 1e-15 C passes it at 1.5 times the CPU time (note
       ci-solver-and-step). The supply network is unchanged.
     - every converter bench at tt, slow and fast
     - yes, with the 0.2 ns cap
   * - 11
     - 0.5 us of ``regulate`` took 192 to 354 s, and CI 94 of the 120 minutes.
     - low
     - Default reltol in the converter benches (``comp_cal`` keeps 1e-4), each deck
       prints its CPU time, and the README records CPU-minutes a simulated microsecond
       and the CI time.
     - README, CI log
     - yes
   * - 12
     - At ss and 105 C the switches are weakest and 1.3 mA at 0.88 V is not assured.
     - high
     - ``limiter_capability`` holds VTOP - VOUT before each packet at 1.08 V or more,
       also at ss and 105 C; ``make slow-hot`` runs ``regulate`` there at 900 and
       677 ohm (1.3 mA at 0.88 V).
     - ``limiter_capability``, doc/records/slow_hot.md
     - capability row yes; the record ran on 2026-12-24 (commit 8226232) and misses:
       0.8487 V at ss and 105 C with 677 ohm (pending ``output_capability_slow_hot``)
   * - 13
     - At tt the input current was 91 uA beyond the 2:1 bound against 55 uA planned.
     - medium
     - A metered copy of the top netlist (scripts/meter_netlist.py) and ``make
       loss-breakdown`` split the input current by block.
     - doc/records/loss_breakdown.md
     - make target; its run of 2026-12-24 stopped at 0.428 us with the time-step
       collapse, and the record comes from a copy of the deck run by hand with
       chgtol 1e-15: 107 uA beyond the 2:1 bound at tt (pending ``loss_breakdown``)
   * - 14
     - VOUT dipped about 20 mV every 250 ns at tt.
     - medium
     - At 1 mA the units fired on 93 % of the clocks (``regulate`` at tt, commit
       bfee537), so the rare skips are the only freedom the loop has, and each
       double skip shows as a dip. The dips follow the limiter's sag under load, which
       sets the packet size; see ``limiter_capability``.
     - ``ripple``
     - yes
   * - 15
     - ``ls_up`` keeps its state only in its latch.
     - high
     - Every converter bench prints ``ls_hold_ns``, the longest time a shifter output
       disagrees with its noc input 3 ns after the input's edge while the upper domain
       is up, with a row at 0 ns. At VCTL = 0.95 V the 24 fF coupling moved a latch node
       only 0.5 V and the phase-2 shifter did not flip; the coupling is now 74 fF.
     - ``ls_state_*`` rows
     - yes
   * - 16
     - VCTL at 1.00 V with a stack-node kick of about 0.28 x VCTL reaches 1.28 V, and an
       open-loop follower moves 25 to 50 mV with the control load.
     - high
     - ``vctl`` is a follower with a slow loop against VREF and 100 pF of thin-oxide
       decoupling: 0.925 to 0.971 V in ``vctl_load`` at every corner. The logic is
       mapped without three-high stacks (no NOR3, NAND3 and wider).
     - ``vctl_min``, ``vctl_max``, ``vctl_phase_margin``, the stress rows
     - yes
   * - 17
     - Retrim slots take regulation strobes.
     - medium
     - Not built in this issue (pending ``retrim``).
     - none yet
     - no
   * - 18
     - The limiter sets the load step; at the minimum crossover the reservoir sags
       about 86 mV for 80 ns.
     - high
     - ``limiter_train_sag`` holds the pre-packet level on the 0.05 to 0.5 mA train to
       25 mV. It is met at slow only (18 mV; 52 and 60 mV at tt and fast), after three
       recorded attempts (note limiter-packet-train-sag).
     - ``limiter_train_sag``, ``undershoot``
     - yes (missed, pending)
   * - 19
     - One packet leaves the 2 % band at zero load.
     - high
     - The start-up shunt, switched by a comparator on FB, holds VOUT below the set
       point until READY and releases it at 0.83 to 0.89 V (``shunt_tran``).
       ``startup_zero_load`` holds VOUT within 0.88 to 0.95 V once reached.
     - ``shunt_*``, ``zero_load_*`` rows
     - yes
   * - 20
     - About 49 us of whole-converter simulation in CI is 50 to 60 minutes on 8 cores.
     - low
     - The README records the measured CI time and the CPU time of each bench.
     - README
     - yes
   * - 21
     - A failed start hid the stress row.
     - medium
     - Every figure of a converter bench is computed on its own (meas/post.py), so a
       missing settling time leaves the stress and shifter figures standing.
     - ``startup``, ``startup_zero_load``, tests/test_post.py
     - yes

Review of the changes made in the corner work
---------------------------------------------

The changes of this issue (control supply, start-up shunt, limiter sense, resized and
drawn comparator, level-shifter coupling, cell mapping, simulation options) were listed
with their measured figures and reviewed by one reviewer given only the specification,
the plan and that list. The reviewer worked the cases by hand and with small ngspice
decks of the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs now
   * - R11
     - The zero-load input current adds up to at least 75 uA at tt: limiter 13, control
       supply 17, comparator 36 (it decides on every clock whatever the load), logic 8.
     - high
     - Not fixed in this issue. The comparator must come back to about 10 uA (0.13 pC a
       decision, the P and Q wiring alone costs 5 uA), the control supply's bleed to
       about 2 uA and the limiter to 8 uA.
     - ``iq_zero_load``
     - yes (missed, pending)
   * - R12
     - Offset after calibration at fast: a 2.4 mV step leaves up to 1.2 mV, and the
       evaluation kick on the 100 kohm divider tap exists only in regulation, so
       calibration cannot cancel it; 3 to 4 mV remain.
     - high
     - Not fixed in this issue. Give the other input the same source network as the
       divider tap, bring the fast step to 1.6 mV or less, and round the search to the
       nearest code.
     - ``offset_after_cal`` (both configurations)
     - yes (missed, pending)
   * - R13
     - The round-robin order would keep all units in step if every unit started in
       phase 2, and the zero-load start reached 0.99 V.
     - medium
     - The premise does not hold: the release toggles units 1 and 3 only, so 0 and 2
       sit in phase 1 and 1 and 3 in phase 2 from then on (``logic_tb`` checks the
       order). The 0.99 V came from the limiter refilling its reservoir into VOUT after
       the precharge, once the shunt had let go at READY (``startup_zero_load`` at tt).
       Ten settling clocks now follow the precharge, so the refill lands while the
       shunt is active.
     - ``zero_load_band_high``
     - yes
   * - R14
     - VCTL's bench load (48 uA) is lighter than the converter's at 1 mA (81 to 88 uA
       with the drawn comparator), and the follower drops 13 to 18 mV more.
     - medium
     - Not fixed; the converter benches print VCTL's range. In ``regulate`` at tt and
       ``startup`` at slow it stayed within 0.938 to 0.980 V after PG.
     - pending ``vctl_window_converter``
     - partly
   * - R15
     - trtol 1 costs about 1.5 times the CPU of the default, so the longest converter
       run is 55 to 83 CPU-minutes and CI exceeds the plan's 60 minutes.
     - low
     - Kept, because at the default the converter stopped with "timestep too small" as a
       flip-flop switched (``startup`` at tt, 522 ns; ``startup_zero_load`` at tt,
       378 ns); the CPU time of every run is printed by CI.
     - CI log, README
     - yes
   * - R16
     - The typical stress, 1.26 V, leaves 12 to 13 mV once VLIM at slow or VCTL at its
       top is scaled in.
     - medium
     - The stress rows run at every corner and name the worst device; at slow the worst
       is a flip-flop's reset stack at disable (1.347 V, pending).
     - the stress rows
     - yes
   * - R17
     - A 0.1 to 1 mA step at ss, 2.1 V, 105 C undershoots 68 mV: the limiter
       throttles as VOUT falls.
     - high
     - Not fixed; a low-pass on the VOUT shift held 48 mV but slowed the start past
       2 us.
     - ``undershoot_slow_hot``
     - no, pending

Changes for the CI budget (findings 11 and 20, R15)
---------------------------------------------------

The first CI run with the drawn comparator did not finish within the 120 minutes that a
landing has (note ci-over-time). The changes below touch the simulation views and the
benches' windows, not the blocks, ports or budgets of the plan, so no fresh reviewer was
asked; each was measured before the CI run of commit 14003e2, which took 100 minutes.

- R15 is answered in a different way: the logic's cells are extracted from the kit's own
  layout with their wiring capacitance (layout/stdcells.tcl), and the converter benches
  run at the default trtol again, at about half the time points (note
  timestep-latch-outputs). No converter bench stopped in that CI run.
- ``regulate`` is judged over 1 us, 0.5 us after READY; ``startup`` disables at 1.6 us
  and restarts at 2.4 us; ``startup_zero_load`` keeps its 1 us disable, from 1.71 us.
- ``comp_cal`` reads the offset before calibration in the logic's 24 waiting clocks, and
  the offset after calibration from three clocks after READY, which the ten settling
  clocks had moved past its old reading edge.
- With the extracted cells the worst stress at slow moved from a NOR2 to the logic's
  sequence clock gate (1.403 V at about 140 ns, before READY) and an XNOR2 (1.333 V at
  548 ns); both are two-high stacks inside kit cells, so keeping three-high stacks out
  of the mapping is not enough, and the stress rows stay open.

Changes for the CI budget after commit 14003e2
----------------------------------------------

The landing of the following commit still ran over its 120 minutes. The changes below
again touch only the simulation options, the benches' step caps, the netlist writers and
the CI schedule, so no fresh reviewer was asked; each is measured in note
ci-solver-and-step.

- Both configurations ask ngspice for KLU in place of Sparse 1.3: the same time points
  and figures for 11 to 19 % less CPU time (the model's comparator deck keeps Sparse 1.3,
  since ngspice has no .noise with KLU).
- ``comp_cal`` caps its step at 0.2 ns instead of 0.1 ns at reltol 1e-4, with the same
  codes and offsets on four samples and on two fast samples the same as reltol 1e-5.
- ``.ci/run`` starts the comparator's configuration at the lowest priority once the
  converter's has started ``startup_zero_load``, its last long bench.
- scripts/stdcell_netlist.py writes each extracted cell's capacitors in a sorted order,
  so that every build gives the same netlist and a run's outcome repeats.


Changes for the CI budget after commit 58fc5af
----------------------------------------------

The landing of commit 58fc5af ran over its 120 minutes on a machine that now takes 1.7 to
2 times as long a run. The change touches one bench only, not the blocks, ports or budgets
of the plan, so no fresh reviewer was asked; it is measured in note ci-over-time.

- ``comp_cal`` runs the logic's gate netlist in Icarus through d_cosim, with its draw
  from VCTL as the charge pulses that the transistor logic drew: about a quarter of the
  CPU time a sample, the same trim codes in 32 of the 33 samples compared. The converter
  benches keep the logic as transistors.
