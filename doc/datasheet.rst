Cruvia datasheet
================

Cruvia is a 10-bit reference DAC hard macro in IHP SG13G2 for image-sensor readout
chips. It drives the shared reference line of the column ADCs (1 kohm in series with
10 pF) anywhere between VREFN (0.15 V) and VREFP (0.45 V) in steps of 293 uV, settles
to 1 LSB within 2 us, and powers down between frames. It has no trim, so every figure
below is untrimmed. Every device is sg13_lv.

A 32-segment rppd string gives 33 taps. The upper five code bits pick a segment, and
transmission gates put its two taps on two buses. The lower five bits set how many of
32 PMOS unit pairs take the upper tap, and the amplifier, in unity feedback, places the
output between the taps in 32 steps. A Monticelli class-AB stage drives the line. A
beta-multiplier bias, a small sequencer and an always-on power controller complete the
macro.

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
     - reference line drive, off in power-down
   * - CODE[9:0]
     - digital in
     - static, or synchronous to CLK; decoded without a clock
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
   falls and READY comes at about 3.8 us. Once READY is high the counter's clock is held.

Active
   A new code is decoded at once. At a segment boundary only one unit and the idle bus
   move, so the transfer is monotonic by construction.

Results
-------

The figures come from ``bash .ci/run`` on a clean clone of commit RUNCOMMIT (the CI
run). Source names what was simulated: extracted means the unit-pair array as its
capacitance extraction with every other block as its transistor schematic, RTL plus
extracted means the same with the sequencer as its RTL (whole-macro transients), and
model means the Python lookup-table model, fed from simulations of the same corner.
The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V, -20 C, resistors and
capacitors wcs) and fast (ff, 1.32 V, 85 C, bcs).

RESULTS_TABLE

Curves
------

Every plot was made by ``make plots`` (``scripts/plots.py``) from the tables of the CI
run above, and names that run.

.. image:: plots/transfer_inl_dnl.png
   :alt: INL and DNL of all 1024 codes at typical

The transfer at typical. The INL bows by 0.08 LSB over the range, and each segment adds
a small ripple from the interpolation.

.. image:: plots/wake_and_step.png
   :alt: Wake-up from power-down and the step from code 0 to 1023 at three corners

Left, the line during wake-up at code 0: the output stage is enabled near 2 us, the
line overshoots for about 0.1 us and then holds, well before READY. Right, the full
step from 0.15 V to 0.45 V.

.. image:: plots/loop_gain.png
   :alt: Loop gain and phase at code 512 at three corners

The loop gain at midscale into the line load.

.. image:: plots/inl_yield.png
   :alt: Histogram of the largest INL of each of 1000 model samples at slow

The model's 1000 fixed-seed samples at slow, 1.14 V, -20 C.

.. image:: pairs_layout.png
   :alt: Drawn unit-pair array

The drawn unit-pair array, 120 x 95 um: 32 unit pairs in a common-centroid 4 x 8 grid
with a ring of dummies, the tail-line diodes below and the interdigitated mirror.

Open items
----------

OPEN_ITEMS
