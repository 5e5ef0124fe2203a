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

Open: ngspice stops at flip-flop switching with the switched logic rail (benches top and active)
   With the sequencer on the rail from pwrctl, runs stop with "timestep too small" when
   the logic reset is released or at a later clock edge. The named node is always the
   first resistor-fed pin in the node order, which points to an evaluation that fails
   everywhere at once rather than to that node. What was run, each on the sequencer
   and pwrctl alone with the analog core left out:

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

   The cause is not found yet. Until it is, the rows of benches top and active stay
   open where a run stops.

Open: one code off the line in the 1024-code sweep (bench transfer, typical)
   In the full DC sweep, code 492 lies 1.05 LSB high and every other code is within
   0.07 LSB. At that point both buses sit about 0.3 mV above the level they have at
   codes 491 and 493 (bus A 0.30038 V against 0.30005 V), with the same unit gates
   selected as the decode asks. A short sweep over codes 488 to 496 puts 492 on the
   line. So the long sweep settles on another solution of the string and tap
   selectors at that one code. The cause is not found yet.
