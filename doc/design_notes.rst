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
