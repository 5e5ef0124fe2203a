Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases by hand and reported the
faults below, each with its failing case. A second reading of the plan added R8,
the first review of the built circuit added R9, and the review of the later items
added R10 to R12. R13 and R14 were found later in the built two-channel macro. Nothing
in the first plan review was simulated, and R10's figures came partly from a probe
deck of its review. The last column names the run that now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Power-down at fast, 1.32 V, 85 C: about 275 logic cells leak 0.4 to 3.9 uA
       there, the latch clock gate and decap fill add more, against 1 uA.
     - high
     - The logic sits on VDDL behind a stacked PMOS header in pwrctl, off in
       power-down. Analog clamps take PD directly, drivers that take logic outputs
       are gated by PD, the clock is gated by an OR gate after READY.
     - Row pd_current (bench pd at fast, synthesised logic as kit transistors).
   * - R2
     - Code 0 at fast, 85 C: a strong-inversion mirror leaves 0.02 to 0.04 V on the
       pair drains, and codes 0 to about 250 bend by tens of LSB.
     - high
     - Mirror in weak inversion so that it tracks the pair, at least 0.16 V on both
       drains at every corner.
     - Row low_codes (bench low_codes, codes 0 to 63, slow and fast); bench amp_dc
       prints both mirror drain voltages at 0.15 V.
   * - R3
     - Phase margin: 8 uA of tails gives 3 to 7 MHz of GBW with 3 to 5 pF, and a
       large mirror puts a doublet near 4 to 5 MHz, 43 to 56 degrees against 55.
     - high
     - Tails 4 uA (125 nA a unit), Cc about 5 pF, nulling resistor, mirror 10 to
       20 um^2 with its pole above 40 MHz, offset share of the mirror 1 mV.
     - Row phase_margin (bench loop, codes 0, 512 and 1023, three corners); row
       offset_sigma.
   * - R4
     - Wake at slow: the tail line (4 to 5 pF) falls 0.58 V on 1 to 1.5 uA, so the
       tails are biased after out_en and READY rises before OUT is valid.
     - medium
     - A boost leg of at least 6 uA on the tail line from release to out_en.
     - Rows wake_up and ready_error (bench top, three corners). In the CI run of
       commit 445e999 the wake took 2.16, 2.20 and 2.27 us and the output was
       within 0.005 LSB when READY rose (typical, slow, fast).
   * - R5
     - Bus clamps at fast, 85 C leak about 2 nA each, which with 5 kohm segments
       moves midscale by 0.55 LSB. Unit gates floated in power-down.
     - medium
     - Two stacked long clamps on each bus, segments at most 2 kohm, every unit
       parked on bus A in power-down.
     - Row function (bench top at fast) and row low_codes at fast; bench path
       prints the bus error at fast. In the CI run of commit 445e999 the INL at
       codes 256 to 1008 was 0.114 LSB and over codes 0 to 63 0.045 LSB at fast.
   * - R6
     - Supply ramp with PD low: flip-flops power up at random, for example READY
       high and bias_en low, and a gated clock never moves them.
     - medium
     - Every sequencer output is decoded from the count, so every state runs
       forward to the one end state. PD must be high while VDD ramps.
     - Row logic_bench (bench rtl): all 256 power-up states of the eight flip-flops
       with the reset released reach the end state, at RTL and gate level, with
       READY never high while an enable is low. No failure in the CI run of f777959.
   * - R7
     - The planted string fault at half width moves the yield only to 94 to 98 %,
       within the sample spread of the 95 % limit.
     - medium
     - Plant segments at the kit's minimum rppd width with the same squares, and
       size the real segments with all three mismatch terms.
     - Fault string_width against row inl_yield (bench model at slow). In the CI run
       of f777959 the yield fell from 100 % to 0.6 %, with a segment sigma of 1.75 %
       against 0.18 % as drawn.
   * - R8
     - READY comes from the sequencer on the switched rail. After an active period
       PD rises, VDDL collapses and READY floats while the user's logic reads it.
     - medium
     - READY is driven by an always-on gate in pwrctl that holds it low while PD is
       high or the logic reset is active.
     - Rows ready_low_in_pd and second_wake (bench active: power-down after READY,
       then a second wake, three corners); bench pwrctl. In the CI run of commit
       445e999 READY stayed below 6e-5 % of VDD in power-down and rose again 3.82
       to 3.92 us after the second release.
   * - R9
     - Whole-macro transient with the synthesised sequencer on pwrctl, any corner:
       at a clock edge a Newton iterate inside a kit flip-flop overshoots to hundreds
       of volts, PSP returns NaN, and ngspice hands the OSDI devices that iterate
       again on every retry, so the step falls to 2.5e-20 s and the run stops. Found
       at the first review of the built circuit.
     - high
     - The sequencer runs as its RTL through d_cosim in the long transients, and its
       outputs drive kit buffer cells on VDDL through bridges. Its transistor
       netlist stays in bench pd, where it sits still. The logic bench (bench rtl)
       runs the same self-checking testbench on the RTL and on the gate-level
       netlist of make logic.
     - Rows settling, wake_up, function and ready_error (bench top, three corners)
       and active_current (bench active, typical), all run to the end in the CI
       run of commit 445e999; row logic_bench (bench rtl), no failure at RTL or
       gate level in the CI run of commit 5004f64.
   * - R10
     - Two channels on one string, unity mode, B held at 1008 while A steps 0 to
       1023: bus A takes about 0.165 pC of unit-gate charge from tap 32, and B's
       line moves 4 to 6 LSB.
     - high
     - A moving bus is brought to its new tap by a follower fed from that tap
       through a light sense switch, while a timer holds the bus's main switches
       open, so its gate charge comes from the supply and not from the string.
     - Rows crosstalk and settle_b (bench crosstalk, both channels moving in turn
       with the other held at 16, 512 and 1008, three corners), and the planted
       fault precharge (bench crosstalk_quick). The bare structure moved the held
       line by 4.50 LSB at typical; with the precharge the worst case gave 0.548, 0.480
       and 0.652 LSB at typical, slow and fast (signoff sim of bench crosstalk on
       commit 7355324), and with the planted fault 5.04 LSB at typical.
   * - R11
     - 2x mode, slow, B held at 16 while A steps 0 to 1023: with one shared VB, A's
       divider current ramps by 6 to 12 uA during its slew, and B's line moves by
       minus the VB error, 1.5 to 3 LSB with a 10 MHz, 8 uA follower.
     - high
     - One refbuf per channel, each driving only its own channel's divider, so B's VB
       never carries A's divider current. Each refbuf's loop is shown stable into its
       divider, and its noise is part of the 2x noise row.
     - Rows crosstalk_2x (bench crosstalk in 2x, each channel moving in turn with the
       other held at 16, 512 and 1008), refbuf_pm (bench refbuf) and noise_2x, and the
       planted fault refbuf_cc. In the CI run of 2d0ee61 crosstalk_2x read 0.364,
       0.331 and 0.412 LSB (typical, slow, fast), refbuf_pm 65.7, 71.5 and 60.6
       degrees and noise_2x 119, 112 and 126 uV, and refbuf_cc fell to 23.1, 28.2
       and 20.7 degrees.
   * - R12
     - CI with the later items: channel B in every bench roughly doubles each
       bench's devices, about 40 to 50 minutes on 8 cores against 30.
     - medium
     - Channel B only in the benches whose figure depends on it (top, active, pd,
       crosstalk, offset), each new bench's cost measured on one corner first.
     - The CI run's wall time, which misses the 30-minute aim (``signoff/pending``,
       key ci_time). The run of commit 5004f64 took 69 minutes on 8 cores and that of
       e229f5c 77.5 minutes. With the 2x benches the clean-clone run of 2d0ee61 took
       88 minutes (rows 73, planted faults 14). Bench crosstalk is 6 runs of up to 20 minutes in each
       mode, and the whole-macro benches run with channel B and in both modes.
   * - R13
     - A steps 0 to 511 with B held at 512, sharing tap 16: B's line moves over
       1 LSB, in either span.
     - medium
     - None yet. The crosstalk rows name their cases.
     - No bench runs it (``signoff/pending``, key crosstalk_shared_tap).
   * - R14
     - Six bare 1 Gohm resistors held the tap-selector followers' off nodes, so the
       simulated selector was not the one to be drawn.
     - medium
     - 0.15/1 kit keepers switched by each follower's own signals.
     - tests/test_kit_devices.py, and the CI run of 1b7eb02 (31 of 32 row items; span_inl_2x at slow ran past its time-out).
