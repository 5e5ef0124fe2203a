Cruvia datasheet
================

Cruvia is a 10-bit reference DAC hard macro in IHP SG13G2 for image-sensor readout
chips. It drives the shared reference line of the column ADCs (1 kohm in series with
10 pF) anywhere between VREFN (0.15 V) and VREFP (0.45 V) in steps of 293 uV, settles
to 1 LSB within 2 us, and powers down between frames. It has no trim, so every figure
below is untrimmed. Every device is sg13_lv.

A 32-segment rppd string gives 33 taps. The upper five code bits pick a segment, and
NMOS switches put its two taps on two buses. A bus that moves to a new tap is first
brought there by a follower, so its gate charge does not come from the string. The
lower five bits set how many of 32 PMOS unit pairs take the upper tap, and the
amplifier, in unity feedback, places the output between the taps in 32 steps. A
Monticelli class-AB stage drives the line. A beta-multiplier bias, a small sequencer and
an always-on power controller complete the macro.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.14 V to 1.32 V, ground
   * - VREFP, VREFN
     - analog in
     - 0.45 V and 0.15 V, each from a source of 500 ohm
   * - OUT
     - analog out
     - reference line drive of channel A, off in power-down
   * - OUTB
     - analog out
     - reference line drive of channel B, same load as OUT, off in power-down and while
       ENB is low
   * - CODE[9:0]
     - digital in
     - code of channel A, static or synchronous to CLK; decoded without a clock
   * - CODEB[9:0]
     - digital in
     - code of channel B, as CODE[9:0]
   * - ENB
     - digital in
     - channel B on; static, changed only while PD is high
   * - SPAN
     - digital in
     - 0: OUT and OUTB from 0.15 V to 0.45 V (LSB 293 uV); 1: from 0.15 V to 0.75 V
       (LSB 586 uV), both channels; static, changed only while PD is high
   * - CLK
     - digital in
     - 10 MHz, may keep running in power-down
   * - PD
     - digital in
     - power-down, active high, asynchronous
   * - READY
     - digital out
     - high once OUT is valid after a wake-up, low in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.14 V to 1.32 V
   * - Temperature
     - -20 C to 85 C
   * - Load
     - 1 kohm in series with 10 pF
   * - References
     - VREFN 0.15 V, VREFP 0.45 V, each through 500 ohm

PD must be high while VDD ramps. The sequencer's flip-flops power up in any state,
and although every state runs forward to the one legal end state once the clock runs,
only PD holds the macro in a defined state before the supply is up.

Modes
-----

Power-down (PD high)
   The string is open, every unit gate is parked on bus A and clamped, the bias and the
   output stage are off, and the logic rail VDDL is switched off. READY is held low by
   an always-on gate. The supply current is at most 0.11 uA at the fast corner.

Wake-up (PD falls)
   The power controller raises VDDL and releases the logic reset. After a two-stage
   synchroniser the sequencer counts CLK. The bias is enabled at the first count, a
   boost leg charges the tail line for the first 10 cycles, the output stage is then
   enabled, and READY rises after 35 cycles. OUT is within 1 LSB about 2.2 us after PD
   falls and READY comes at about 3.9 us. Once READY is high the counter's clock is held.

Channel B parked (ENB low)
   Channel B's tap and unit selectors, amplifier and output stage are held exactly as in
   power-down, and its bias sinks are off, while channel A runs. ENB may change only while
   PD is high. A floating ENB draws no current in power-down.

2x span (SPAN high)
   Each channel closes its loop through two equal 100 kohm rppd resistors from the
   line drive to the amplifier's input, with 0.7 pF across the upper one, and the lower
   end sits on VB. VB is tap t0 (0.15 V) copied by the channel's own reference buffer,
   so the output is VB + 2 (Vint - VB): code 0 still gives 0.15 V, and code 1023 gives
   0.75 V. Half of the Miller capacitor is switched out, which keeps the loop's
   crossover and slew rate close to unity mode. Each buffer draws 7 uA and each divider
   up to 3 uA. The buffer starts with the bias, so the wake-up sequence is the same in
   both modes.

Changing SPAN
   SPAN may change only while PD is high. SPAN enters only a NAND gate with PDB, so a
   floating SPAN can draw no current in power-down: the gate's pull-down stack is open
   while PDB is low. Bench pd holds SPAN high (0.394 uA at fast in the CI run of
   1b7eb02). signoff sim of bench pd at fast on a copy with SPAN held at half the supply,
   where a CMOS input draws most, read 0.384 uA. No bench leaves SPAN truly floating.
   If SPAN moves while PD is low, the feedback path, the Miller half and the reference
   buffer change at once, and READY stays high. The buffer needs about 0.7 us to start
   (bench refbuf), and the line then slews to its new level and settles. This case is
   not simulated, so the line must be taken as invalid after such a change for at least
   the wake-up time. The supported way is a pass through power-down, which bench active
   checks: its second wake changes the mode, and READY comes with the line within 1 LSB
   of its 2x level.

Active
   A new code is decoded at once. At a segment boundary only one unit and the idle bus
   move, so the transfer is monotonic by construction.

Results
-------

The figures come from ``bash .ci/run`` on a clean clone of commit f777959 (the CI
run). Source names what was simulated: extracted means the unit-pair array as its
capacitance extraction with every other block as its transistor schematic, RTL plus
extracted means the same with the sequencer as its RTL (whole-macro transients), and
model means the Python lookup-table model, fed from simulations of the same corner.
The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V, -20 C, resistors and
capacitors wcs) and fast (ff, 1.32 V, 85 C, bcs).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Source
   * - Fine-segment INL, highest segment, endpoint fit (LSB)
     - 0.5
     - 0.014
     - 0.022
     - 0.011
     - extracted
   * - 10-bit INL, all 1024 codes (LSB)
     - 0.5
     - 0.080
     -
     -
     - extracted
   * - INL of codes 0 to 63 (LSB)
     - 0.5
     -
     - 0.025
     - 0.045
     - extracted
   * - INL at codes 256, 512, 768, 1008 after wake-up (LSB)
     - 0.5
     - 0.068
     - 0.053
     - 0.114
     - RTL plus extracted
   * - 10-bit INL yield within 1 LSB, 1000 samples (%)
     - at least 95
     -
     - 100
     -
     - model
   * - Model against transistors, highest segment, worst of 5 samples (LSB)
     - 0.1
     - 0.020
     - 0.031
     - 0.015
     - model and extracted
   * - Settling of the 0.15 to 0.45 V step to 1 LSB (us)
     - 2
     - 0.64
     - 0.83
     - 0.46
     - RTL plus extracted
   * - Wake-up from PD release to 1 LSB (us)
     - 5
     - 2.13
     - 2.16
     - 2.26
     - RTL plus extracted
   * - READY after PD release, first and second wake-up (us)
     - 5
     - 3.92
     - 4.02
     - 3.92
     - RTL plus extracted
   * - Output error when READY rises (LSB)
     - 1
     - 0.0034
     - 0.0035
     - 0.0037
     - RTL plus extracted
   * - Phase margin, worst of codes 0, 512, 1023 (deg)
     - at least 55
     - 73.5
     - 74.1
     - 71.5
     - extracted
   * - Unity-gain frequency at code 512 (MHz)
     -
     - 1.91
     - 1.60
     - 2.33
     - extracted
   * - Active VDD current at midscale (uA)
     - 100
     - 35.5
     - 24.3
     - 53.8
     - RTL plus extracted
   * - Power-down VDD current (uA)
     - 1
     -
     -
     - 0.107
     - extracted
   * - Midscale offset sigma at 1.14 V, 30 samples (mV)
     - 1.5 (stretch)
     - 1.61
     -
     -
     - extracted
   * - Output noise, 1 kHz to 1 MHz (uV rms)
     - 150 (stretch)
     - 50.5
     - 49.1
     - 51.6
     - extracted, .noise
   * - Bias current after a supply ramp, over its operating point
     - 0.95 to 1.05
     - 1.000
     - 1.000
     - 1.000
     - schematic

With channel B and the precharged tap selector in, these figures changed or are new.
These come from ``bash .ci/run`` on a clean clone of commit 1b7eb02 (SPAN low; 31 of the 32 items of the rows passed in configuration cruvia; bench span_inl_2x at slow ran past its 30-minute time-out, and the run was stopped before its planted faults and verdict),
except the rows that name the run of 1d878aa:
the current with ENB low was not printed later, and the later power-down figure is taken
with SPAN high (2x table). ``README.md`` has the whole list.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Run
   * - Crosstalk, held line's worst peak, other channel stepping 0 to 1023 and back,
       held at 16, 512 or 1008 (LSB)
     - 1
     - 0.567
     - 0.513
     - 0.643
     - CI run of 1b7eb02
   * - Channel B settling, 0.15 to 0.45 V (us)
     - 2
     - 0.609
     - 0.801
     - 0.448
     - CI run of 1b7eb02
   * - Sigma of OUT minus OUTB at midscale, 30 samples, 1.14 V (mV)
     - 2.1
     - 1.70
     -
     -
     - CI run of 1b7eb02
   * - Midscale offset sigma, 30 samples, 1.14 V (mV)
     - 1.5 (stretch)
     - 1.15
     -
     -
     - CI run of 1b7eb02 (0.934 in that of 5004f64, bare selector)
   * - INL at codes 256, 512, 768, 1008 after wake-up, B on (LSB)
     - 0.5
     - 0.095
     - 0.074
     - 0.314
     - CI run of 1b7eb02
   * - Settling of the 0.15 to 0.45 V step, B on (us)
     - 2
     - 0.610
     - 0.801
     - 0.449
     - CI run of 1b7eb02
   * - Active VDD current, both channels at 512 (uA)
     - 100
     - 67.5
     - 45.9
     - 103.0
     - CI run of 1b7eb02 (row at typical)
   * - Same, ENB low (uA)
     -
     - 35.5
     -
     -
     - CI run of 1d878aa
   * - Power-down VDD current, B's code pins toggling (uA)
     - 1
     -
     -
     - 0.334
     - CI run of 1d878aa

A step onto a segment that shares a mid-string tap with the held channel (for example
0 to 511 with the held channel at 512, in either span) moves the held line by more than
1 LSB, which fails this limit.

Limits without a qualifier are maxima. The one-channel table's offset sigma (1.61 mV)
missed its stretch limit; with the mirror load enlarged to 36 um^2 a device and drawn
ABBAABBA, the same row gave 0.934 mV on the two-channel macro, and 1.15 mV with the
precharged selector (CI run of 5f651ff). At the lower current
density the mirror diode sits up to 60 mV below x, which adds about 3 mV of systematic
offset at fast (4.0 mV with no mismatch against 1.0 mV before). No row judges it, and
the difference between the channels cancels it.

In 2x span (SPAN high) these figures come from ``bash .ci/run`` on a clean clone of
commit 1b7eb02 (31 of the 32 items of the rows passed in configuration cruvia; bench span_inl_2x at slow ran past its 30-minute time-out, and the run was stopped before its planted faults and verdict). The 2x curves below were drawn from the tables of that run. The step is
judged to 1 LSB of 586 uV.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - Run
   * - Fine-segment INL in 2x, highest segment (LSB)
     - 0.5
     - 0.0222
     - 0.0268
     - 0.0236
     - CI run of 1b7eb02
   * - INL in 2x over codes 32 k and 1023 (LSB)
     - 0.5
     - 0.265
     - 0.233
     - 0.446
     - CI run of 1b7eb02 (slow: CI run of c1a642f, the same circuit and bench; in that of 1b7eb02 the bench ran past its time-out at slow)
   * - Settling of the 0.15 to 0.75 V step to 1 LSB of 586 uV (us)
     - 2
     - 0.853
     - 1.10
     - 0.634
     - CI run of 1b7eb02
   * - Wake-up in 2x to 1 LSB (us)
     - 5
     - 2.70
     - 2.83
     - 2.57
     - CI run of 1b7eb02
   * - Phase margin in 2x, worst of codes 0, 512, 1023, two injections (deg)
     - at least 55
     - 72.7
     - 74.5
     - 68.7
     - CI run of 1b7eb02
   * - Phase margin of refbuf into its divider (deg)
     - at least 55
     - 65.7
     - 71.5
     - 60.6
     - CI run of 1b7eb02
   * - Output noise in 2x, 1 kHz to 1 MHz (uV rms)
     - 150
     - 119.2
     - 112.3
     - 125.6
     - CI run of 1b7eb02
   * - Active VDD current in 2x, both channels at 512 (uA)
     - 100
     - 84.7
     -
     -
     - CI run of 1b7eb02
   * - Crosstalk in 2x, held line's worst peak, other channel stepping 0 to 1023 and
       back, held at 16, 512 or 1008 (LSB)
     - 1
     - 0.374
     - 0.354
     - 0.405
     - CI run of 1b7eb02
   * - Line at READY after a wake that changes to 2x (LSB)
     - 1
     - 0.0129
     - 0.0157
     - 0.00715
     - CI run of 1b7eb02
   * - READY after that wake (us)
     - 5
     - 3.96
     - 4.05
     - 3.95
     - CI run of 1b7eb02
   * - Power-down VDD current, SPAN and ENB high (uA)
     - 1
     -
     -
     - 0.394
     - CI run of 1b7eb02

In the CI run of 2d0ee61, code 0 in 2x reads 158.3, 156.8 and 162.4 mV and the LSB is
567, 568 and 565 uV at typical, slow and fast: the offset and gain errors of unity mode, doubled about VB.
No row judges them, and the endpoint fit of the span INL takes them out. The reference
buffer of each channel draws 7 uA and its divider up to 3 uA. When the output stage is
enabled during a wake-up in 2x, the line jumps to about 0.35 V for some tens of ns before
it settles (curve below), as the unity line does to a smaller height.

The logic passes its self-checking testbench on the RTL and on the gate-level netlist
with no failure, and after the stock OpenROAD flow it has 37.8 ns of setup slack and
0.124 ns of hold slack at the flow's slow and fast corners with a 5 % derate, with no
routing violation (263 cells, 118.7 x 118.7 um with the platform's power rings).

Curves
------

Every plot was made by ``make plots`` (``scripts/plots.py``) from the tables of a CI
run, and names that run: all of them come from the tables of the run of 1b7eb02, which
was stopped before its planted faults and verdict.

.. image:: plots/transfer_inl_dnl.png
   :alt: INL and DNL of all 1024 codes at typical

The transfer at typical. The INL bows by about 0.1 LSB over the range, and each segment adds
a small ripple from the interpolation.

.. image:: plots/wake_and_step.png
   :alt: Wake-up from power-down and the step from code 0 to 1023 at three corners

Left, the line during wake-up at code 0: the output stage is enabled near 2 us, the
line overshoots for about 0.1 us and then holds, well before READY. Right, the full
step from 0.15 V to 0.45 V.

.. image:: plots/loop_gain.png
   :alt: Loop gain and phase at code 512 at three corners

The loop gain at midscale into the line load.

.. image:: plots/wake_and_step_2x.png
   :alt: Wake-up and the step from code 0 to 1023 in 2x span at three corners

The same in 2x span: the step runs from 0.16 V to 0.74 V.

.. image:: plots/loop_gain_2x.png
   :alt: Loop gain and phase in 2x span at code 512 at three corners

The 2x loop gain at midscale, from two injections at the divider's midpoint. Its
crossover and margin are close to unity mode's, because half of the Miller capacitor is
switched out.

.. image:: plots/inl_yield.png
   :alt: Histogram of the largest INL of each of 1000 model samples at slow

The model's 1000 fixed-seed samples at slow, 1.14 V, -20 C.

.. image:: pairs_layout.png
   :alt: Drawn unit-pair array

The drawn unit-pair array, 120 x 95 um: 32 unit pairs in a common-centroid 4 x 8 grid
with a ring of dummies, the tail-line diodes below and the interdigitated mirror.

Open items
----------

Only the unit-pair array is drawn; the other blocks, span and refbuf among them, are
simulated as their schematics. Bench transfer runs with rshunt (1 Tohm from every node
to ground), without which two of its ranges found no operating point once the span
blocks were in; over codes 0 to 255 it moved the line by at most 0.3 uV. A SPAN change
while PD is low is not simulated. The NMOS mirror's mismatch is not in the model, which
is a likely cause of the remaining 0.02 to 0.03 LSB between the model and the
transistors. No static timing check covers the clock gate of the sequencer (gclk = CLK |
READY), which is safe because READY changes only while CLK is high.
