Design notes
============

Failures met while designing the blocks, each with its cause and the fix. The
figures are from the block benches named in each note.

Amplifier
---------

Systematic offset of 2 mV (amp_dc, typical)
   x sat 50 mV above the mirror diode, and the kit's NMOS in weak inversion has an
   Early voltage of only about 1 V. The mirror and the output NMOS now use the same
   finger (10/1.5), so x follows the mirror voltage. The offset fell to 0.44 mV.

Quiescent current 30 uA instead of 20 (amp_dc, typical)
   Short-channel drain effects in 0.5 um floating devices and in the PMOS-stack
   sink. The floating NMOS is now 4 um long, the floating PMOS 2 um, the sink a long
   6/6 device, and the output ratio 16.

Power-down current 140 nA at fast (hand run, transient)
   The long floating NMOS and the stack sink leaked with 0 V on their gates and the
   full supply across them while x and y were clamped. Series switches now open
   them on disable, which leaves 45 nA, mostly the output PMOS.

Slew of 0.58 V/us at slow with Cc = 5 pF (amp_loop, slow)
   The MIM capacitance is about 10 % higher at slow. Cc is now 4.3 pF, which keeps
   GBW at 2.24 MHz at the cold corner, under the 2.5 MHz of the plan.

PMOS stack left 0.17 V at slow (hand run)
   A wider floating PMOS (20/2) brings the stacked branch to 0.19 V.

Simulation of the whole macro
-----------------------------

ngspice stopped with "timestep too small" at a clock edge (bench top, typical)
   The sequencer used the kit's tie-high cell for the constant at the first stage of
   its reset synchroniser. That cell holds an inner node on a diode-connected NMOS
   alone, and the run stalled on it a few clock edges later. The first stage now
   takes rstn as its data input, which is high whenever the stage is out of reset,
   so the netlist has no tie cell.

ngspice stopped with "timestep too small" as the logic rail rose (bench top, typical)
   When VDDL rises from 0 V, the latch nodes of every flip-flop climb together
   and reach their switching point at about 0.36 V with no asymmetry to pick a side.
   With second-order Gear (and with trapezoidal integration) the step then collapsed,
   at the same instant whatever the tolerances, shunts, pin capacitances or flip-flop
   type. First-order Gear (backward Euler) passes it, so every transient runs with
   maxord=1. Its extra damping only matters for ringing near the step size, far
   above the loop's 2 MHz.

ngspice stops at flip-flop switching with the switched logic rail (benches top and active)
   With the sequencer on the rail from pwrctl, runs stopped with "timestep too small"
   at a step of 2.5e-20 s, when the logic reset was released or at a later clock edge.
   The named node was always the first resistor-fed pin in the node order, which
   pointed to an evaluation that failed everywhere at once. What was run first, each
   on the sequencer and pwrctl alone with the analog core left out:

   - the sequencer alone on an ideal rail, reset and clock: passes with first-order
     Gear, also with the rail ramped from 0 V in 10 to 50 ns;
   - pwrctl beside that sequencer but not connected to it: passes;
   - the sequencer on the rail from pwrctl, or on an ideal rail with its reset from
     pwrctl: stops, at reset release or at a clock edge;
   - none of these moved it to a pass: trapezoidal integration, a tighter or looser
     reltol, abstol, vntol, trtol, itl4, gmin, rshunt (1e9 to 1e12), cshunt, KLU, an
     ideal resistor and capacitor in place of the reset delay, MIM in place of the
     MOS decoupling, the Schmitt trigger's feedback removed, 1 nF on the rail,
     100 fF on the reset and clock nets, and the other flip-flop of the library.

   The cause is in the simulator, not in the circuit. ngspice 45 hands OSDI devices
   (the kit's PSP) the last Newton iterate as their terminal voltages and does not put
   the last accepted solution back after it rejects a step. PSP has no voltage
   limiting, so when an iterate inside a flip-flop overshoots at a clock edge its
   nodes run to hundreds of volts, PSP returns NaN, and every retry starts from NaN
   until the step is 2.5e-20 s. A probe wrapped around psp103.osdi showed NaN at every
   terminal of every evaluation after the first one. One sg13g2_dfrbpq_1 toggling on a
   resistor-fed rail stops in 1 to 3 of 12 runs of 5 us, and options only move the
   stop. So the long whole-macro transients run the sequencer as its RTL through
   d_cosim, with its outputs through kit buffer cells on VDDL, and its transistor
   netlist stays in bench pd, where it sits still. This is row R9 of the design review.

Only one Icarus simulation in an ngspice process (benches top and active)
   With the decoder in a second d_cosim instance beside the sequencer, ngspice
   printed "This VVP simulation has already run and can not be reused" and then
   crashed. Icarus runs once in a process, so every module of a deck has to sit under
   one d_cosim instance. The sequencer is the only one in these benches.

Decoder in d_cosim stalls at the first code change (bench top, typical)
   With the sequencer and the decoder under one wrapper in d_cosim, the run went
   about a third faster a time point up to 5.4 us, and then stopped advancing at the
   first code step (5.6 us not reached in 4.5 minutes, 7 us not in 49 minutes). The
   cause is not found. The decoder's kit cells neither stop the run nor dominate its
   step time (top takes 6 minutes at each corner), so the transient benches keep it
   on transistors.

A 20 ns maximum step reads settling short (bench top, typical and slow)
   With second-order Gear and a 20 ns maximum step the settling time read about 2 %
   short of a 2 ns run, and at slow the release of the logic reset, 8 ns after a clock
   edge, fell on the other side of that edge. Top now runs with a 5 ns maximum step,
   which agrees with the 2 ns run within 1 ns. In the product PD and CLK have no phase
   relation, so wake and READY can come one clock period (0.1 us) later than the
   bench shows.

Wake boost overshoot on the tail line (bench top, every corner)
   The boost leg pulls the tail gate line 0.41 V (slow) to 0.63 V (fast) past its
   settled level, and the line is still 0.24 to 0.37 V over-driven when out_en rises.
   The output stage is enabled with the tails over-driven, not starved, and at typical
   the line is back within 25 mV 2 us after the release and within 1 mV after 3 us,
   before READY at 3.8 us.
   The wake figure (2.1 to 2.3 us against 5 us) and the output error at READY
   (0.005 LSB) show it harmless at all three corners, so the boost is kept as it is.

Code 492 off the line in the 1024-code sweep (bench transfer, typical)
   In the full DC sweep code 492 lay 1.05 LSB high while every other code was within
   0.07 LSB, and a short sweep put it on the line. The circuit has no second operating
   point there: solved alone, with KLU or Sparse and at default or tight tolerances
   (reltol 1e-6, vntol 1e-8), the code gives 0.2947781 V every time. A sweep over codes
   470 to 500 took it 1.02 LSB high again, and solving it once more with the code held
   moved the output back to the line in two steps, which no real solution does. ngspice
   judges convergence by the size of the Newton step alone, and with KLU's default
   pivot threshold (1e-3) the steps on this circuit scatter by millivolts, so a small
   step by chance was taken as the solution. Codes 332, 204, 510 and 511 were off by
   0.05 to 0.17 LSB the same way.

   Each of these was run over all 1024 codes at typical, from a copy of the bench's
   run folder, with every code solved two to four times:

   - KLU pivot threshold 0.1: every code up to 590 is right and its second solve
     moves by less than 0.4 uV, but the sweep stops at code 591, rising or falling,
     and the code fails from scratch as well (gmin, source stepping and the
     transient operating point all fail). A threshold of 0.07 stops at code 224.
   - pivot thresholds 0.01, 0.03 and 0.05: every code is solved and the INL is
     0.079 LSB, but at a few codes the last solve still moves by 6 to 25 uV (code
     108 at 0.01, codes 220 and 350 at 0.03, code 172 at 0.05).
   - the default threshold with reltol 1e-6 and vntol 1e-8: every code is solved,
     the last of three solves moves by at most 0.12 uV, and the INL is 0.079 LSB
     (21 minutes on a loaded machine).

   The bench now runs the last of these. It solves every code three times, each
   from the one before, and withholds its table when the last solve of a code moves
   the output by more than 3 uV (0.01 LSB) or the sweep stops early. Bench low_codes
   runs KLU at pivot threshold 0.1, which gives the same figures as before (0.025 LSB
   at slow, 0.045 LSB at fast) on its 65 codes.

About 140 Newton iterations a code in the transfer sweep (bench transfer, typical)
   The sweep took 146 000 iterations for the 1024 codes, 93 % of the time in loading
   the devices, with 219 fall-backs to gmin stepping. A probe wrapped around
   psp103.osdi showed where they go. After a code step the inner stack nodes of the
   decoder's cells (mux2, xnor2, nand3) jump to 10 to 160 V in the first Newton step,
   because PSP has no voltage limiting, and then crawl back by about 30 mV an
   iteration through the exponential current of the off transistors. That costs 30 to
   60 iterations a code in the decoder alone. At about one code in five those wild
   outputs drive the amplifier's gates to NaN, and ngspice starts again from scratch
   with gmin stepping (300 to 400 iterations). Gray-code order, four or eight smoothed
   steps between codes, itl2 of 20 to 300, rshunt, gmin and noopiter did not help, and
   the decoder must stay transistors in this row. So the sweep still takes about 20
   minutes at typical, not the 10 that were planned.


Drawn pair array
----------------

Devices drawn over each other (make layout)
   The kit's Magic generators always draw at the origin of the edit cell, so the
   second device overwrote the first. Every device is now its own cell and is placed
   with getcell.

188 pSD.i errors in KLayout's deck (make layout, DRC)
   The generator draws the n-well guard ring too close to a gate end that has no poly
   contact, and pSD must enclose a PMOS gate by 0.3 um. The script moves the ring out
   by 0.18 um (set_y_to_guard 0.40), and the row pitch grew to 14 um to keep 1.8 um
   between wells on different nets.

Four M1.a errors at the mirror (make layout, DRC)
   The gate-to-drain short of the mirror diode left a 0.15 um notch against the
   generator's gate bar. The short now runs up to the bar's top edge.

Wire-estimate capacitors refused by LVS
   Ideal elements fail LVS, and a drawn block loses its estimates anyway. The 100 fF
   on tail and fb and the 20 fF on each unit gate left spice/pairs.spice.

Fine INL sweep lost at slow with the array extracted (pairs configuration)
   With the drawn array and the decoder's kit cells extracted, the Sparse solver lost
   one code of the slow sweep (gmin and source stepping failed and the transient
   operating point ran for over 10 minutes). The deck of that configuration runs KLU
   at pivot threshold 0.1, as low_codes does, and slow then takes about 2 minutes.

Row fine_inl_drawn not measured after the 2x span (pairs configuration)
   The channel gained blocks span and refbuf, but the harness of the pairs
   configuration (benches/common/schematic_blocks.spice) still included only the older
   blocks, so ngspice stopped at once with "unknown subckt" and all three corners gave
   no value. The logs of a clean-clone CI run of an earlier cut of the 2x span and of
   the project's CI on the cut handed in after it show it failing there (neither commit
   is in this history). The harness now includes both blocks, and a test (tests/test_harness.py)
   fails when a block that the core or the channel uses is missing from it. With the
   fix, signoff sim of bench fine_inl at typical read 0.0257 LSB, and in the clean-clone
   CI run of 2d0ee61 the row read 0.0257, 0.0310 and 0.0276 LSB (typical, slow, fast).

Phase margin 69.4 degrees at fast with the array extracted (bench loop)
   The drawn array's wiring took about one degree at every corner, and midscale at fast
   fell to 69.4 degrees, under the 70 degrees that we keep as our own margin above the
   55 of the specification. Each of these was run on bench loop at typical, slow and
   fast with the array extracted (worst code, worst corner):

   ============================================  =============  ===========
   Change                                         Worst margin   UGF at fast
   ============================================  =============  ===========
   none (Cc 4.3 pF, nulling resistor 1.1 kohm)    69.4 deg       2.33 MHz
   nulling resistor 1.4 kohm (rppd 1 x 5 um)      70.1 deg       2.33 MHz
   Cc 4.6 pF (cap_cmim 55.5 um square)            70.8 deg       2.18 MHz
   both of the above                              71.5 deg       2.18 MHz
   nulling resistor 1.6 kohm (1 x 6 um)           70.8 deg       2.33 MHz
   nulling resistor 1.9 kohm (1 x 7 um)           71.5 deg       2.33 MHz
   ============================================  =============  ===========

   The resistor alone gives the same margin as both changes together and keeps the
   bandwidth and slew rate, so the nulling resistor is now rppd 1 x 7 um. Its zero
   moves into the left half plane far above the unity-gain frequency. The planted
   Miller-capacitor fault still fails at every corner with it (52.7, 53.9 and 49.7
   degrees).

Power-down bench lost its operating point at slow (bench pd, corner crossings)
   At the slow corner and at the slow-cold crossing at 1.32 V, gmin and source stepping
   both failed and the transient operating point stopped with "timestep too small",
   so pd printed nothing there. Only the fast corner carries a row, so CI had never
   met it. The whole-macro harness of pd now ramps the supply and the references from
   0 V in 0.3 us with PD high from the start, and the transient starts with uic, as
   top and active already do. At fast the current is unchanged (0.107 uA), and it is
   0.7 nA at slow and 1.3 nA at the slow-cold crossing.

Offset sigma 1.61 mV with the array extracted (bench offset, typical at 1.14 V)
   The 30 fixed-seed samples gave 1.38 mV on the schematic and 1.61 mV with the array
   extracted. The extraction splits each two-finger mirror device into two devices and
   renumbers every device, so the same seeds draw different values. Another draw of 30
   samples on the extraction (seed 2) gave 1.21 mV. A sigma taken from 30 samples is
   only known to about 13 %, and these three figures lie within that spread of each
   other around the 1.5 mV limit. The mirror was enlarged later for this row and for
   the offset difference of the two channels (section Second channel).

Transfer sweep takes about 36 minutes in CI (bench transfer, typical)
   In the CI run of the drawn array the 1024-code sweep took about 36 minutes, and the
   whole CI run 46 minutes against its aim of 30. Run alone at typical, with six other
   single-thread runs on the machine, the sweep took 27 minutes on the extraction and 28
   minutes on the schematic array, with the same INL (0.0796 and 0.0794 LSB). So the
   extraction did not slow it, and the 36 minutes came from a machine loaded on every
   core. The sweep also started only about 10 minutes into the run, because signoff runs
   the rows in the specification's order and transfer comes after the 30 offset samples.

   The bench is now a command that runs the deck over four ranges of 256 codes, one
   ngspice each, side by side, and joins their tables (measure.transfer_parts). Each
   range starts from its own operating point. At typical it took 5.6 minutes, and every
   one of the 1024 outputs came out equal to the single sweep's to the last digit. The
   ranges run on cores that the other benches have freed by the time transfer starts.
   In the CI run of a3c28d5 transfer started about 8 minutes in, and the whole run took
   16 minutes.


Second channel
--------------

Channel with no supply in every bench (benches loop and crosstalk, typical)
   With cruvia_channel's vdd and vss at the end of its port list, every device in the
   channel saw 0 V for its supply, the loop bench found no crossover and the crosstalk
   deck settled with the output at 0 V. ngspice's listing showed the nodes as
   xcore.{vdd}: near the end of a long instance line two levels down, its parameter
   substitution takes a node named like the parameter vdd for the parameter. A short
   deck with 108 ports and a .param vdd reproduced it, and moving vdd and vss to the
   front of the port list cured it. cruvia_channel now takes them first.

Code pins at -19 V (bench crosstalk, typical)
   The deck first wrote each held code bit as an expression in braces inside a B-source
   (v = vdd * (... + (1 - a_moves) * {floor(held / 1) - 2 * floor(held / 2)})). ngspice
   put the two floor terms into the expression without their parentheses, so bit 0 came
   out as -16 and the decoder saw -19.2 V on a pin. The bits are now .param lines that
   the B-sources name.

Crosstalk of the bare structure (bench crosstalk, typical)
   With the two channels on one string and no precharge, the held line moved -4.50 LSB
   with the other channel at 1008, -1.72 LSB at 512 and +2.68 LSB at 16, the same in
   both directions, and was back within 1 LSB 0.136 us after the edge. The largest
   excursion area at taps 0, 16, 31 and 32 was 237 mV ns, against the plan's budget of
   25 mV ns. Each channel settled its own step in 0.640 us. This agrees with the review's
   probe (-4.4, -1.7 and +2.8 LSB) and is the starting point of the precharge below.

Mirror enlarged for the offset rows (bench offset, typical at 1.14 V)
   The mirror load (10/1.5 ng=2, 15 um^2 a device) held most of the offset. It is now
   24/1.5 with four fingers a side (36 um^2), drawn ABBAABBA between dummy fingers, and
   the row's 30 samples gave 1.04 mV on the one-channel harness with the array
   extracted. The length stays the output NMOS's, so the two track over corners, and the
   area went into width, where the gate capacitance grows less than the area in weak
   inversion. Phase margin moved to 72.7, 73.4 and 70.9 degrees at typical, slow and
   fast (worst code 512 each), and the fine INL of the drawn array to 0.026 and 0.027 LSB
   at typical and fast.

Systematic offset after the larger mirror (bench amp_dc, fast)
   At the lower current density the mirror diode sits up to 60 mV below x, which the
   output stage holds at its own gate voltage, so the midscale offset with no mismatch
   rose from 1.0 to 4.0 mV at fast. No row judges the absolute offset, and the
   difference between the channels cancels it, but the datasheet gives it.

Mirror pole below the planned 40 MHz (AC current into mir, x held)
   Measured on the extraction, the pole at mir was 30, 35 and 26 MHz (typical, slow,
   fast) with the old mirror and is 25, 29 and 22 MHz now. The estimate near 50 MHz left
   out the pair drains and about 100 fF of wiring on mir. The phase margin, which
   includes it, is what we hold.

DC sweeps lost at the slow corner (benches fine_inl, low_codes, loop and fine_inl_drawn)
   After the channel split, the fine INL sweep stopped at code 992 and the low-code sweep
   at code 15 or 16 at slow, and the loop bench found no operating point at code 1023
   with the larger mirror. A probe around psp103.osdi showed the first Newton step after
   a code change throwing pair and tap-switch nodes to hundreds of volts and more; the
   string's r3_cmc resistors then left their valid range and the matrix went singular
   at their inner nodes, after which gmin stepping, source stepping and the transient
   operating point from scratch all failed. The same sweep passed with channel B's bias
   sinks taken out of the netlist, and failed again with clamps on their floating lines,
   with the channel flattened, with Sparse, KLU at its default pivot threshold, tighter
   tolerances, a larger gmin, 2000 iterations a point, or eight sub-steps a code. So the
   old netlist passed by luck. A transient operating point with the supplies ramped
   (optran) as the last fallback lost sweep points without an error, and as the first
   choice for every point it is far too slow.
   The fine and low-code sweeps are now transients that hold each code for 1 us, with
   the code bits moving linearly over 1 ns, and read the line 20 ns before the next code.
   At slow they give the DC sweep's figures (0.0245 against 0.0246 LSB over codes 0 to
   63, 0.022 LSB fine INL). The first operating point of these and every operating point
   of bench loop come from a 6 us transient with the supplies ramped over 2 us (optran
   with no Newton, gmin or source stepping first). On an idle machine low codes take about
   8 minutes a corner this way and the fine sweep about 4. In a whole CI run, with every
   core busy, low codes took about 22 minutes a corner.

Operating point lost at code 783 (bench transfer, typical)
   In the CI run of 5004f64 the range of codes 768 to 1023 stopped at code 783 with no
   operating point, after dynamic gmin, gmin and source stepping and the transient
   operating point had all failed. The static harness leaves channel B out, and so left
   B's sink lines ib1b and ib2b floating on the drains of their open switches. The parked
   channel's output stage would clamp them to the supply, and the harness now ties them
   there. The same range then ran to code 1023 (7.5 minutes on a loaded machine). Tying
   them did not rescue the DC sweep of the highest segment at slow, below.

Agreement sweep lost at slow (bench agree, slow)
   All five slow samples stopped at their first operating point (code 992) in the same
   CI run, as the fine sweep did before it became a transient. With the lines tied as
   above, with a pivot threshold of 0.1, with 300 iterations a point or with the first
   point from a ramped transient, the sweep still lost convergence within four codes.
   At the slow process (ss) the bench now holds each code for 1 us in a transient, as
   the fine sweep does, and reads every saved vector 20 ns before the next code. At
   typical and fast the DC sweep stays, because it takes about a minute a sample. With a
   maximum step of 50 ns the second slow sample stopped at the code edge at 10 us
   ("timestep too small" at 6.25e-20 s, the failure of the notes on long transients);
   at 20 ns and at 10 ns the same sample ran to its end. At 20 ns the first sample then
   stopped at the edge at 27 us, which it had passed at 50 ns. So the step changes which
   edge stops a run, not whether one can. The bench runs the held sweep at 50 ns and,
   when a run stops with a step under 1e-18 s, runs it again at 20 ns and then 10 ns. Any
   other stop, or a third one, is an error.

Sweeps stopped at a code edge (fine_inl of the drawn array, low_codes; slow)
   In the CI run of 5f651ff the fine sweep of the drawn array stopped at 11.006 us
   ("timestep too small" at 6.25e-20 s), and a low-code run at slow with KLU stopped at
   32.006 us, the edge into segment 1, both the failure that agree meets at slow. These
   sweeps now run through measure.held, which runs the deck again at a 20 and then a
   10 ns maximum step when a run stops with a step under 1e-18 s, as agree does. Any
   other stop, or a stop at 10 ns, is an error.

Whole-macro bench active too slow at a 5 ns step (bench active, slow)
   At a 20 ns maximum step the release of the logic reset stopped the run at slow and
   fast (2.5e-20 s at 0.72 us). A 5 ns step over the whole run did not finish within
   the bench's 25 minutes on a loaded machine. The step is now held to 5 ns only from
   0.1 us before to 1.1 us after each PD release, by an isolated pulse source whose
   corners fall every 5 ns there, and may grow to 20 ns elsewhere.

Whole-macro benches stopped at a reset release (benches active and top_2x, slow and typical)
   With the keepers of the tap selector's followers in place (section Precharge of the tap
   buses), bench active at typical stopped at 6.47 us and bench top_2x at slow at 0.73 us,
   each with a step of 2.5e-20 s, where the Schmitt trigger of pwrctl's reset delay flips
   after a PD release. A probe wrapped around psp103.osdi showed the first terminal
   voltages outside the physical range at the gates of pwrctl's reset and READY devices,
   from -14 to +101 V, and then through the whole macro. The trigger's output held only a
   few fF of gates and drains, so little but the time step bounded its flip, and in these
   benches, with the sequencer as RTL, the reset line held little more. A 0.25 pF MIM
   capacitor on the trigger's output now slows the flip to a few ns, and the reset line
   has a 150 fF wire estimate for its run to the sequencer's flip-flops. With both, and
   the zero keeper at 0.15/10 (next note), benches top, top_2x and active went through at
   typical, slow and fast (signoff sim, one run each). Each alone, and a limit of 100
   Newton iterations a time point (itl4), or 41 fF in the RTL wrapper for the flip-flops'
   eight reset pins, or a time point every 0.1 ns through each flip, still stopped at
   least one of them. In the CI run of c1a642f, with the zero keeper at 0.15/1 again,
   bench active went through at all three corners and benches top and top_2x at typical
   and slow; their error at fast is the next note's.

Icarus time reversal at 0.92 us (benches top and top_2x, fast)
   With the 0.15/1 keeper from the zero node to the bus, benches top and top_2x at fast
   ran to their end in the CI runs of 6f242e0 and c1a642f but printed "Error: time
   reversal" from Icarus at 0.92 us, after ngspice's "XSPICE time is behind vtime", so
   signoff took no figure from them. The RTL had run to an output at 0.9218 us; with
   d_cosim's default output delay of 1 ns, d_cosim cut the 5 ns time point back to just
   after that output, and ngspice then took a time point 0.7 ns before it. A 0.15/10
   keeper let the run through (CI run of 9374e3a) but raised crosstalk at fast to 1.26
   LSB, and a finer step guard, a 4 ns maximum step, no common-node clamp, a PMOS zero
   keeper and a keeper to the first node each still stopped or printed the error. The
   harness now gives d_cosim a 25 ns output delay, above the largest maximum step of the
   benches that use it (20 ns in bench active), so an output always lands after the time
   point that ran the RTL and no time point is cut back. The sequencer's outputs, and so
   the whole wake sequence, come 25 ns later. With it (signoff sim, one run each), bench
   top at fast gave settling 0.449 us, wake-up 2.28 us, INL after wake-up 0.314 LSB and
   READY error 0.0023 LSB, and bench top_2x at fast settling 0.634 us and wake-up 2.57 us;
   bench active gave READY after a second release of 3.96, 4.05 and 3.95 us (typical,
   slow, fast), 5 to 32 ns later than in the CI run of c1a642f.

Power-down bench 2.4 times slower with channel B (bench pd, fast)
   Bench pd took 16 to 18 minutes on one thread with channel B in it, against 6.8 minutes
   before, and bench top 14 minutes at typical against about 6. Toggling B's code pins
   every 0.5 us or every 2 us made no difference (18 and 16 minutes on a loaded
   machine), so the cost is the second channel's devices and its decoder, which double
   the matrix.

CI over an hour with the precharge (every bench; runs on an idle machine, one thread each)
   The CI run of 5f651ff took 1 h 51 min on a machine shared with other work, and the
   project's own CI run of it 82 minutes, against 69 for 5004f64 and 19 before the second
   channel. Runs of that commit's decks, alone on an otherwise idle machine:

   - Bench top took 24.1 minutes at typical (9910 time points) and bench active 37.5
     (9990). Between events active took a time point every 1.5 ns, though its maximum
     step there is 20 ns: the clock's pulse, with 1 ns edges on the pin's 100 ohm and
     50 fF, has four corners a cycle, and after each corner ngspice cuts the step to a
     tenth and grows it back. The clock reaches only the sequencer's RTL through a
     bridge. Driven by a digital source (d_source) straight into the RTL, active took 11
     minutes and 3324 time points, with the same current (67.5173 uA) and second wake
     (3.922 against 3.923 us), but the Icarus shim printed "time reversal" once: the
     clock's events are handed to the RTL before the analog step that contains them is
     accepted. A 10 MHz sine straight on the pin, with no capacitor, has no corners:
     active took 10.6 minutes and 3302 time points with KLU, 67.5174 uA and 3.963 us
     (an edge is late by up to the 20 ns step). With Sparse the same deck stopped at
     0.66 us with a step of 2.5e-20 s, the OSDI failure, which the pulse clock had
     passed. Benches top and active now use the sine and KLU.
   - KLU in place of Sparse: top 20.3 against 24.1 minutes, active 32.6 against 37.5, one
     crosstalk case at typical 3.7 against 4.6. The low-code sweep at slow took 37
     minutes with Sparse; with KLU every run stopped 6 ns into the step to code 32 (the
     first tap change) at 50 and at 20 ns maximum steps. With the code bits moving in
     2 ns in place of 20 it ran to the end in 13.2 minutes and gave the same figure
     (0.03308 LSB both). At fast it then stopped every run at 64 us, where ncode ramped
     from 63 to 1023 and so took the decoder through the 960 codes between, at 50, 20
     and 10 ns; the move to 1023 now takes 1 ps. The fine sweep at slow took 5.7 minutes
     with KLU through signoff sim. The transient benches (fine, low-code and held
     agreement sweeps, crosstalk, top, active, pd) and loop, whose operating points are
     transients, now run KLU; with it, signoff sim gave the same figures as the CI run
     of 5f651ff for loop at slow (73.38 degrees) and pd at fast (0.3341 uA). The DC
     sweeps (transfer keeps its own settings, agree at typical and fast), offset, noise
     and startup keep Sparse.
   - Each crosstalk run spent most of its time on its operating point, a 6 us transient
     with the supplies ramped: 84 s at typical and 352 s at slow for the operating point
     alone, against about 2.5 minutes for the 4.2 us transient. A plain operating point
     took 28 s at typical with the same result (within 2 uV) but had not converged after
     9 minutes at slow. The bench now runs two transients a corner in place of six: the
     held channel holds 16, 512 and 1008 in turn within one run, changing 2 us after
     each falling edge and 1.5 us before the next step, so each corner pays for two
     operating points.
   - The clean-clone CI run of 1d878aa, with all of the above, passed on both
     configurations in 84.5 minutes, against 82 for 5f651ff and 69 for 5004f64; the plan
     gives 30. On that loaded machine top took 18 to 20 minutes a corner, active 11 to
     15, each crosstalk run 10 to 16, and the spec group 65 minutes in all. signoff runs
     the rows in the order of the specification, so transfer (four parts, 14.5 minutes)
     and crosstalk started about 41 minutes in, after the 30 offset samples (1 to 3.5
     minutes each) and the 15 agreement samples. The planted faults
     then took 19 minutes: the precharge fault runs bench crosstalk_quick, now a
     15 us transient, and miller_cap runs bench loop. The figure stays open in
     signoff/pending.
   - After that run: bench offset solved each sample's operating point twice (a .op line
     and run in its control block; its log showed gmin stepping twice). With one op
     command, sample 1 took 57.5 s against 85.5 s (one or two runs on an otherwise idle
     machine), and all 30 samples through signoff sim gave the same sigmas as the CI run
     (1.147 and 1.675 mV). KLU did not help there (96.5 s, beside the 85.5 s run). The
     CI run of 61ca6fb, with this change, took 85 minutes (5104 s).
   - In that CI run of 1d878aa two of the five agreement samples at slow stopped near
     1e-20 s and ran again (849 and 1065 s, against 395 to 424 s for the other three).
     With the held codes moving in 2 ns in place of 20, as in bench low_codes, all five
     ran to the end at the first step, 265 to 279 s each with eight runs on the machine,
     and every figure of each sample came within 1e-6 LSB of that CI run. Bench fine_inl
     at the three corners and fine_inl_drawn at slow, which share the held codes, gave
     0.025735, 0.03098 and 0.027585 LSB (CI run 0.025736, 0.030981, 0.027587).
   - The planted precharge fault ran crosstalk_quick twice (clean, then patched) after the
     rows, each the whole 15.2 us run with A moving. Cut after its first step (B held at
     16, 4.2 us), the clean run read 0.549 LSB, as the whole run's case at 16, in 4.2
     minutes, and the patched one 2.98 LSB in 3.3 minutes, on a machine with seven other
     runs. The planted Miller fault still runs bench loop at the three corners, two at a
     time (19 minutes in the CI run of 1d878aa); with a 50 ns step in the ramped operating
     point, in place of 10 ns, loop stopped at typical with "timestep too small".
   - The clean-clone CI run of e229f5c, with these two changes and the offset's, passed on
     both configurations in 77.5 minutes (rows 3459 s, faults 1175 s), with every row's
     figure as in the run of 1d878aa. The agreement samples ended 22 minutes in, against
     39, and the crosstalk runs started 29 minutes in, against 43. Up to four runs of
     other work shared the machine for part of it. The planted faults still took 20
     minutes, most of it the Miller fault's loop at three corners (one ramped operating
     point and one AC analysis per code). This is the third recorded attempt at the
     plan's 30 minutes, which stays open in signoff/pending.


Precharge of the tap buses
--------------------------

Each channel's tap selector joins its two coarse buses to two neighbouring taps of the
shared string, bus A to an even tap and bus B to an odd one. A code that crosses a segment
moves one bus to a new tap, and a full-scale step moves both. Left alone, the moving bus
takes the charge of its 31 unit-pair gates and its wiring from the new tap, about 0.165 pC
at a full-scale step, and the string's transfer resistance carries that pulse to the other
channel's taps. That was the 4.5 LSB of the bare structure (section Second channel). The
mirror buses of the first tap selector returned only the wiring's charge, so they are gone.

Every tap now has two switches. A sense switch (0.15/0.13) joins the tap to the bus's
sense line as soon as the tap is selected, and the main switch (1/0.13) joins it to the
bus only later. While the main switches are open, a follower copies the sense line onto
the bus, so the gate charge comes from the supply and not from the string. The new tap
still charges the sense line itself (about 25 fF of wire, the follower's 1 um^2 input
gate and the junctions of the bus's other sense switches), which is about a tenth of the
old charge. The sequence for one bus is:

#. A select rises. Its sense switch closes at once, and until the tap's late delay (a
   0.15/1 PMOS into 7 x 7 um of MIM) runs out, about 10 ns later, two series devices pull
   the bus's change line low.
#. The low change line empties the bus timer (0.46 pF of MIM, charged again by a 0.15/10
   PMOS). While the timer is below its switching point, busy is high, which holds every
   main switch of the bus open and turns the follower on.
#. When the timer has charged, busy falls. The new tap's main switch closes within 2 ns,
   and the follower turns off in the same few nanoseconds. The main switch now only has
   to settle the follower's offset.

The follower is a two-stage amplifier in unity gain. Its PMOS input pair (2/0.5 on a
6.6 uA tail) compares the bus with the sense line, an NMOS mirror loads it, and the second
stage is an NMOS sink (4/1) that works against a fixed 8 uA pull-up on the bus. A 0.29 pF
Miller capacitor from the bus, with a switched zero resistor, keeps it stable for 0.15 to
0.7 pF of bus. The window lasts about 0.5 us, much longer than the precharge itself,
because the unit gates keep pushing charge onto the bus while the channel's output slews.
Closing the main switch earlier would hand that current to the string.

Between code changes the tail and the pull-up are off and the sink is stacked off by its
foot device, so the follower draws only leakage. Keepers switched by the follower's own
signals hold its inner nodes while it is off. The tail node goes to the bus, so the next
turn-on lifts it only by the pair's gate-source voltage. The sink goes to the supply
once the foot is off, and to ground in power-down, where the bus is clamped. The Miller
capacitor is shorted to the bus once the zero switch has opened and the first stage is
clamped, so the switch-off moves only the zero node's own charge. The keepers are 0.15/1.
A fine-code change within a segment moves no bus and never starts the timer. A select that
rises during a window starts it again. At a DC operating point the timer sits charged
and every selected main switch is closed, as bench transfer needs. The sizes and the
reason for each are in scripts/tapsel.py, which writes spice/tapsel.spice.

The timing was probed by hand on the crosstalk bench's case with A moving and B held at
1008 (bus A, full-scale step up and down), at typical and slow:

======================================================  =============  =============
Quantity (step up / step down)                          typical        slow
======================================================  =============  =============
change pulse (select to late)                           8.6 ns         11.9 ns
window (busy high)                                      478 ns         592 ns
bus above its sense line before the main switch closes  0.59/0.07 mV   1.26/0.70 mV
output to its final value when the main switch closes   -6.8/+1.4 mV   -13.8/+2.2 mV
======================================================  =============  =============

The slow window still leaves static sweeps their settling. In a hand run at slow of the
static harness, codes 30 to 33 held 1 us each and read 20 ns before the next code as in
bench low_codes, the window at the segment crossing (31 to 32) lasted 0.59 us, the bus sat
0.65 mV above its tap until the main switch closed, and code 32 read within 0.003 LSB of
its value after a 5 us hold.

Bench crosstalk gives these figures (held-line peak per case, LSB). The held line never
left the 1 LSB band, so its recovery time is 0 at every corner.

===========================  ===========  ===========  ===========
Case                         typical      slow         fast
===========================  ===========  ===========  ===========
A moves, B held at 16        +0.548       +0.480       +0.652
A moves, B held at 512       +0.356       +0.319       +0.410
A moves, B held at 1008      -0.345       -0.352       -0.346
B moves, A held at 16        +0.548       +0.480       +0.652
B moves, A held at 512       +0.356       +0.319       +0.410
B moves, A held at 1008      -0.345       -0.352       -0.346
settle_b                     0.663 us     0.859 us     0.492 us
tap area                     26.4 mV ns   32.6 mV ns   25.1 mV ns
===========================  ===========  ===========  ===========

Each channel settles its own full-scale step about 25 ns later than the bare structure
did (0.640 us at typical, and 0.832 us at slow in a hand run of one case). The tap area
is still over the plan's 25 mV ns. By estimate most of it is the sense line's own charge, about 10 fC, at the new
tap. The row judges the held line, which stays within 0.65 LSB.

Power-down leakage of one tap selector, by hand at fast (1.32 V, 85 C), bus clamps on,
string open. The macro holds two.

===========================================  ==================  ===================  =====================
Tap selector                                 selects at VDD/2    selects at 0 V       active, codes held
===========================================  ==================  ===================  =====================
mirror buses, no precharge (before)          14.5 nA             8.2 nA               22.9 nA
precharge v10                                137.5 nA            131.2 nA             146.1 nA
precharge v11 (committed)                    85.3 nA             79.0 nA              97.0 nA
===========================================  ==================  ===================  =====================

Each recorded attempt, with the bench and corner of its figure (held-line peak):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Bench and corner
     - Peak
   * - bare structure, mirror buses and no precharge
     - crosstalk, typical, B held at 1008
     - -4.50 LSB
   * - v3b: a window per tap (four 0.15/10 PMOS in series into 7 x 7 um of MIM), the
       taps' windows wired onto one line that enables the follower
     - one case by hand (A moves, B held at 1008), typical and fast
     - -0.31 and -0.33 LSB
   * - v10: one timer per bus (0.46 pF) and a 10 ns late delay per tap in place of the
       per-tap window
     - the same case, typical and fast; A moves with B at 16 and B moves with A at 512,
       typical
     - -0.31 and -0.33 LSB; +0.55 and +0.36 LSB
   * - v11: the main switch's NOR PMOS drawn 0.15/1 in place of 0.3/0.13 and the timer's
       discharge device 0.5 um wide, for power-down leakage (committed)
     - crosstalk, all six cases, typical, slow and fast
     - +0.55, +0.48 and +0.65 LSB (worst case, the channel held at 16)

The hand runs of v3b and v10 used the deck as it was before its operating point came from
a ramped transient and before its 10 ns maximum step.

The planted fault precharge (tests/faults/precharge.patch) deletes the timer's discharge
device on both buses, so busy never rises, the followers stay off and each main switch
closes as soon as its late delay runs out. At typical the held line then
moved -5.04 LSB (B at 1008), -2.91 LSB (512) and +2.97 LSB (16).

Operating point lost at code 115 with the followers (bench transfer, typical)
   With the precharge in, the range of codes 0 to 340 stopped at code 115 with no
   operating point. While a follower is off, its tail node (common), the node between its
   sink and the sink's foot device, and the zero resistor's node sat between off devices
   and a capacitor, the failure of channel B's sink lines in the static harness again.
   Each is now held by a keeper that conducts while the follower is off (tail node and
   zero node to the bus, sink to the supply, or to ground in power-down).

No slow figure from the first hand runs (crosstalk case decks, slow)
   The slow runs of v2 and v3a stopped on a quoting error in the hand-run script, and
   v8's slow run found no operating point: gmin stepping, source stepping and the
   transient operating point all failed, with "timestep too small" at vrefp. The bench
   has since taken its operating point from a ramped transient (optran), and with it
   every slow case of v11 ran.

Power-down leakage nine times the old selector's (hand run, fast)
   v10 leaked 137.5 nA a selector in power-down. Its main-switch NOR had 0.3/0.13 PMOS,
   and the one in series that is off in power-down leaked across the whole supply at
   every tap. v11 draws them 0.15/1, which brought the selector to 85.3 nA. Two selectors
   add about 0.14 uA to the macro against the old ones, under the 1 uA of the pd row.

Bench crosstalk over its 30 minutes at slow with three runs at a time (hand runs)
   A slow case took 18 to 24 minutes on the shared machine, against about 5 at typical,
   so six cases three at a time ran past the bench's limit and the slow figures above
   were taken with a longer one. The bench itself starts all six at once, and its limit
   is now 60 minutes (30 for crosstalk_quick).


2x span
-------

The span block closes each channel's loop in one of two ways. In unity mode a
transmission gate ties OUT to the inverting gates (fbd). In 2x a foot switch puts two
equal 100 kohm rppd resistors between OUT and VB, with fbd at their midpoint and
0.7 pF across the upper one. That capacitor matches the pair gates and wiring on fbd
(about 0.6 pF), so the feedback factor stays at one half well above the crossover. The
refbuf block copies tap t0 onto VB with a two-stage amplifier (PMOS pair of 40/4 um, a
self-cascode NMOS mirror, an NMOS common-source second stage, 7 uA in all), and sinks
the divider current of up to 3 uA. One refbuf per channel keeps one channel's divider
current away from the other channel's VB (review case R11). Half of classab's Miller
capacitor is switched out in 2x, so the product of feedback factor and bandwidth, and
the slew rate, stay close to unity mode.

The capacitor across the upper resistor matters. With it left out, signoff sim of
bench loop_2x at fast on a copy of the project gave 49.4 degrees at the worst code
against 68.9 with it, below the row's 55.

SPAN enters only a NAND gate with PDB, whose pull-down stack is open in power-down, so a
floating SPAN draws nothing there. Bench pd holds SPAN high. signoff sim of bench pd at
fast on a copy of the project with SPAN held at half the supply, where a CMOS input
draws most, read 0.384 uA, against 0.385 uA with SPAN high in the CI run of 2d0ee61.

Every node of refbuf and of the switched Miller half is held by a switch while it is
off. A node held only by an open switch makes the DC solutions of the large benches
fragile, and an earlier cut with VB left floating in unity mode lost the operating
point of bench transfer in all four ranges.

Divider size against span INL (bench span_inl_2x, fast)
   The divider's own nonlinearity is small. What grows with the output is the
   amplifier's bow, since in 2x the same interpolation error is doubled and the output
   stage swings to 0.75 V. Three recorded attempts with signoff sim at fast, on an
   earlier cut of the same blocks, gave 0.59, 0.51 and 0.46 LSB with 30, 50 and
   100 kohm a side, against the row's 0.5 LSB. We kept 100 kohm a side. That is above the
   plan's 50 to 100 kohm in all, and its pole with the 0.6 pF on fbd is made up by the
   capacitor across the upper resistor.

Refbuf's bow and the span INL at fast (benches refbuf and span_inl_2x, fast)
   With VB at 0.15 V the output device's gate x sits near 0.3 V, which leaves little
   headroom for the first stage's mirror. As the divider current goes from 0 to 3 uA,
   VB moves by a few hundred uV. That current follows OUT linearly, so the straight part
   of the move is a gain error that the endpoint fit removes, and only its bow (VB at
   midscale against the mean of its two ends, printed by bench refbuf) reaches the INL.
   The first cut, with a 4/1 um output device, bowed by 89 uV at fast, where the mirror
   leaves saturation as x falls, and span_inl_2x read 0.563 LSB at fast. At that corner
   the amplifier's own bow gave -0.42 LSB of it (fbd against the ideal interpolation,
   doubled) and VB the rest. A narrower output device raises x. With 2/1 um the bow fell
   to 23 uV at fast and span_inl_2x to 0.473 LSB, with 2/2 um to -3.6 uV and 0.429 LSB.
   The 2/2 um device cost refbuf's phase margin at fast (57.4 against 60.6 degrees) and
   its noise (60.8 against 59.9 uV over 1 kHz to 1 MHz, above its 60 uV budget), so we
   kept 2/1 um. These runs were signoff sim at fast on copies of the project.

One injection reads the 2x margin high (bench loop_2x)
   In 2x, fbd sits on the divider (50 kohm), whose impedance is not far below that of
   the 0.6 pF of gates on fb over the band that sets the margin. So bench loop_2x uses
   Middlebrook's two injections at the same point, a series voltage and a shunt current,
   and combines them as T = (Tv Ti - 1) / (Tv + Ti + 2). Bench loop keeps one injection,
   since in unity the transmission gate's 2 kohm is far below the gates' impedance.

Unity operating points lost after the span blocks joined (benches transfer and crosstalk)
   With span and refbuf in every channel, the transfer sweep at typical stopped at codes
   504 and 785, and the crosstalk run with channel B moving found no operating point at
   slow, in unity mode and in 2x. The logs show the rppd model's vmax warnings and a
   singular matrix at an rppd's inner node or at classab's Miller node cz, whose only DC
   path is its rppd resistor. This is the failure of the channel split (above) again.
   Taking out either refbuf or the divider let the crosstalk operating point converge,
   so no one block is at fault. An operating point from scratch at code 504 or 785
   failed as well, so resuming the sweep there (which measure.transfer_parts now does
   after a stop) did not help on its own. With rshunt (1 Tohm from every node to ground)
   both ranges ran through, and over codes 0 to 255, where the sweep ran with and without
   it, the line differed by at most 0.3 uV (0.001 LSB). The crosstalk operating point comes from a ramped
   transient, which converged with a 20 ns first step where 10 ns failed,
   and failed with rshunt. measure.crosstalk now runs a run whose operating point is lost
   again with a first step of 20 ns, then 5 ns.


Model bench out of time at slow (bench model, slow)
   In a clean-clone CI run of an earlier cut of the 2x span (its commit is not in this
   history) the model bench at slow had not finished after its
   15 minutes, so inl_yield gave no figure, and the planted string_width fault could not
   be judged. Its midscale operating point (a plain op) failed Newton, gmin and source
   stepping with the span blocks in, and ngspice's own fallback transient was still
   running when the bench was stopped. On an idle machine, signoff sim of the bench at
   slow took 125 s with the first cut of refbuf, whose operating point Newton still
   found. With a 6 us ramped transient after Newton, gmin and source stepping
   (optran 1 1 1, as bench noise) the transient was still running after 5 minutes and
   was stopped by hand. Skipping straight to it (optran 0 0 0, as bench loop) finished
   it in about 6 minutes, after which the noise analysis started the same transient
   again, and that run was stopped too. The deck now tries Newton first and then the
   ramped transient (optran 1 0 0), and the bench has 40 minutes. In a later clean-clone
   run of that kind the noise analysis at slow also had to take the transient after the
   first operating point had been found that way. In the first of those runs bench
   noise at slow took 12 minutes for the same operating point.

Model
-----

Short rppd segments came out 20 to 35 % low in the fit (bench model, slow)
   The first fit took sigma(dR/R) of the sample runs straight against 1/sqrt(WL). The
   contact heads add a fixed resistance that does not scale with the body, so short
   resistors were fitted badly. The fit now takes R W = rsh L + heads apart first and
   fits the sheet, width and length terms on the body. It gives 1.58 %um, 0.92 and
   1.03 %um^1.5 against the kit's 1.5, 1.0 and 1.0.

A 39 MB log from the rppd sample run (bench model)
   A .op card with run printed every node and model parameter of 9000 resistors. The
   deck now calls op inside .control.

Device values in a subcircuit not found (bench agree)
   Inside subcircuits the kit's OSDI devices are named n.PATH.nsg13_lv_pmos. A wrong
   name only warns, and write then fails with "no writable vector found". The bench
   finds each unit's tail and pair devices by their nets (xuN_src, gN, fb, tail), so it
   works on the extraction, whose devices are numbered.

Residual of 0.02 to 0.03 LSB between model and transistors (bench agree)
   With each unit's offset and tail error fed in, the model still differs from the
   transistors by a smooth bow that changes sign from sample to sample. The summed
   pair currents are off balance by about 2.5 % in those runs, which points to the
   mismatch of the NMOS mirror, which the model leaves out as the lookup-table model of
   the reference does (Jang et al., "Yield-Ensuring DAC-Embedded Opamp Design Based on
   Accurate Behavioral Model Development", Section 2). This cause is likely but not
   shown. The figure inl_diff_without_units_lsb prints the difference with no unit
   errors fed in, for comparison.

String-width fault worse than the review's estimate (fault string_width)
   With every segment at the kit's minimum width and the same squares the segment
   sigma is 1.75 % and the yield 0.6 %, against about 1.4 % and 3 % in review case R7.
   The fit takes all three of the kit's terms and the contact heads, which the review's
   estimate left out.


Logic
-----

READY one clock cycle early (bench rtl)
   READY rose 24 cycles after out_en, where the sequencer is meant to wait 25 (N2).
   ready was decoded at count BoostCycles + ReadyCycles, but bias_en comes at count 1,
   so out_en comes at BoostCycles + 1. The count now reaches READY at
   BoostCycles + 1 + ReadyCycles. READY comes 0.1 us later (3.92 us at typical), far
   inside the wake-up row. The saturating branch of the counter was dropped as well: once
   ready is high it holds the gated clock high, so that branch never acted, and a
   power-up count above the end still decodes to the end state.

$isunknown wrong on a concatenation (Icarus 13, bench rtl)
   It returned 1 for a concatenation of known values. The bench tests for unknowns
   with (^value) === 1'bx.

Forcing a kit flip-flop's delayed_D reset every flip-flop (Icarus 13, bench rtl)
   Icarus joins the delayed nets of the cells' timing checks to the pin nets, so forcing
   delayed_D forced the rstn port. The gate-level power-up test now clocks every bit to
   1 through the pins, clears the zeros through the model's own reset inverter output
   (int_fwire_r), and reads each Q back before it runs.

Empty route report when the router ends clean (flow)
   The detailed router writes an empty 5_route_drc.rpt when it finds nothing, so an
   empty file can't be told from a report that was never written. The script believes
   the count only where it agrees with the router's last DRT-0199 count in its log.

No timing check on the OR clock gate (flow)
   gclk = CLK | READY maps onto sg13g2_nand2b_1, and OpenSTA checks no clock gating on
   it, even with set_clock_gating_check ("No paths found"). READY changes only after a
   rising edge of the gated clock, while CLK is high, and has about 48 ns before CLK
   falls, so the gate cannot clip a pulse. No STA check covers this.

The routed netlist is not the simulated one (flow)
   The stock flow adds about 63 port buffers and 3 clock buffers and resizes cells, so
   the routed design has 263 cells against 177 after the flow's own synthesis. The
   SPICE benches use the netlists of make logic, not the routed one.
