# Cruvia

Cruvia is a 10-bit reference DAC hard macro in IHP SG13G2 for image-sensor readout
chips. Its two channels drive two shared reference lines of column ADCs (each 1 kohm in
series with 10 pF) between 0.15 V and 0.45 V, settle to 1 LSB (293 uV) within 2 us, and
power down between frames with a defined wake-up time. With SPAN high both lines span
0.15 V to 0.75 V (1 LSB is 586 uV). Both channels take their taps
from one resistor string. Every device is sg13_lv, the supply is 1.14 V to 1.32 V and
the temperature range is -20 C to 85 C. There is no trim.

```
VREFP -500R-+                  channel A (cruvia_channel)
            |  rstring         tapsel: 33 taps -> bus A (even), bus B (odd), precharged
            |  32 x rppd  ---> finesel: 32 x (A|B) -> pairs: 32 PMOS unit pairs, one NMOS mirror
            |  33 taps    |    classab: Monticelli class AB --+-> OUT  -1k-+- line
VREFN -500R-+             |         ^ span: unity, or 2x      |          10p
                          |         | through 100k/100k to VB |
                          |    refbuf: VB = copy of tap t0 (2x only)
                          |    channel B (cruvia_channel), the same:
                          +--> tapsel, finesel, pairs, classab, span, refbuf -> OUTB -1k-+- line B
                                                                                         10p
CODE[9:0]  -> cruvia_decode -> channel A's tap and unit selects
CODEB[9:0] -> cruvia_decode -> channel B's tap and unit selects
CLK -------> cruvia_seq ----> bias_en, boost, out_en, READY (one for the macro)
PD, ENB ---> pwrctl --------> switched logic rail VDDL, logic reset, PD clamps, channel B's
                              park signals, READY driver
SPAN -------> span and refbuf of both channels, classab's Miller half
bias: beta multiplier, start-up, wake boost, sinks for both channels
```

In each channel the upper five code bits pick a segment of the string, and the tap
selectors put its two taps on bus A (even tap) and bus B (odd tap). Each of the 32 unit
pairs of the amplifier takes bus A or bus B on its non-inverting gate, and the channel's
output on its inverting gate. With negative feedback the unit currents cancel where
OUT = V(tap s) + k/32 (V(tap s+1) - V(tap s)), k being the lower five code bits. ENB low
parks channel B exactly as power-down does, and ENB changes only while PD is high.

With SPAN high the inverting gates take the midpoint of two equal rppd resistors from
OUT down to VB, which the channel's own buffer (refbuf) holds at tap t0. Then
OUT = VB + 2 (Vint - VB) with Vint the interpolated voltage above, so code 0 stays at
0.15 V and the step doubles. Half of the Miller capacitor is switched out in 2x, which
keeps the loop's crossover near that of unity mode. SPAN, like ENB, changes only while
PD is high.

## Results

Figures from `bash .ci/run` on a clean clone of commit f777959 (19 minutes on 8
cores), in which both configurations end with SIGNOFF PASS. The unit-pair array is
simulated as its capacitance extraction in every bench (extracted), every other analog
block and the decoder as their SPICE schematics. In benches top and active the
sequencer runs as its RTL and everything else as transistors (RTL plus extracted).
Model figures come from the Python lookup-table model, fed from simulations at the
same corner. The datasheet (`doc/datasheet.rst`) has the same table with its curves.

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| Fine-segment INL, highest segment (LSB) | 0.5 | 0.014 | 0.022 | 0.011 | extracted | met |
| Same, configuration pairs, only the array drawn (LSB) | 0.5 | 0.014 | 0.022 | 0.011 | extracted | met |
| 10-bit INL, all 1024 codes (LSB) | 0.5 | 0.080 | | | extracted | met |
| INL of codes 0 to 63 (LSB) | 0.5 | | 0.025 | 0.045 | extracted | met |
| 10-bit INL yield within 1 LSB, 1000 samples (%) | 95 | | 100 | | model | met |
| Model against transistors, highest segment, worst of 5 samples (LSB) | 0.1 | 0.020 | 0.031 | 0.015 | model and extracted | met |
| Settling of the 0.15 to 0.45 V step (us) | 2 | 0.64 | 0.83 | 0.46 | RTL plus extracted | met |
| Wake-up from PD release to 1 LSB (us) | 5 | 2.13 | 2.16 | 2.26 | RTL plus extracted | met |
| INL at codes 256, 512, 768, 1008 after wake-up (LSB) | 0.5 | 0.068 | 0.053 | 0.114 | RTL plus extracted | met |
| Output error when READY rises (LSB) | 1 | 0.0034 | 0.0035 | 0.0037 | RTL plus extracted | met |
| READY after release (us) | | 3.92 | 4.02 | 3.92 | RTL plus extracted | printed |
| Tail line at out_en, from its settled level (mV) | | -294 | -239 | -375 | RTL plus extracted | printed |
| Phase margin, codes 0, 512, 1023 (deg) | 55 | 73.5 | 74.1 | 71.5 | extracted | met |
| Unity-gain frequency at code 512 (MHz) | | 1.91 | 1.60 | 2.33 | extracted | printed |
| Active VDD current at midscale (uA) | 100 | 35.5 | 24.3 | 53.8 | RTL plus extracted | met (row at typical) |
| READY in power-down after an active period (% of VDD) | 10 | 1.7e-6 | 1.6e-7 | 5.7e-5 | RTL plus extracted | met |
| READY after a second release (us) | 5 | 3.92 | 4.02 | 3.92 | RTL plus extracted | met |
| Power-down VDD current (uA) | 1 | | | 0.107 | extracted | met |
| Bias current after a supply ramp, over its operating point | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | schematic | met |
| Midscale offset sigma, 30 samples at 1.14 V (mV) | 1.5 | 1.61 | | | extracted | missed (stretch, listed) |
| Output noise, 1 kHz to 1 MHz (uV rms) | 150 | 50.5 | 49.1 | 51.6 | extracted, .noise | met (stretch) |
| Logic testbench failures, RTL and gate level | 0 | 0 | | | RTL and Yosys netlist | met |
| Worst setup slack after routing, flow's slow and fast corners, 5 % derate (ns) | 0 | 37.8 | | | stock flow | met |
| Worst hold slack after routing, same (ns) | 0 | 0.124 | | | stock flow | met |
| Routing violations | 0 | 0 | | | stock flow | met |

### Two channels

The table above is the one-channel macro's. With channel B and the precharged tap
selector in, these figures come from `bash .ci/run` on a clean clone of commit 1b7eb02,
with the 2x span blocks in and SPAN low (1 h 46 min for the rows on 8 cores, 31 of the 32 items of the rows passed in configuration cruvia; bench span_inl_2x at slow ran past its 30-minute time-out, and the run was stopped before its planted faults and verdict). The rows that
name the CI run of 1d878aa (1 h 24 min, before the 2x span) hold figures that the later
runs did not print; the power-down current of 1b7eb02, with SPAN high, is in the 2x table
below.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Crosstalk, held line's worst peak, other channel stepping 0 to 1023 and back, held at 16, 512 or 1008 (LSB) | 1 | 0.567 | 0.513 | 0.643 | CI run of 1b7eb02 |
| Channel B settling, 0.15 to 0.45 V (us) | 2 | 0.609 | 0.801 | 0.448 | CI run of 1b7eb02 |
| Sigma of OUT minus OUTB at midscale, 30 samples, 1.14 V (mV) | 2.1 | 1.70 |  |  | CI run of 1b7eb02 |
| Midscale offset sigma, 30 samples, 1.14 V (mV) | 1.5 (stretch) | 1.15 |  |  | CI run of 1b7eb02 (0.934 in that of 5004f64, bare selector) |
| Output noise, 1 kHz to 1 MHz (uV rms) | 150 (stretch) | 49.9 | 48.6 | 51.3 | CI run of 1b7eb02 |
| Bias current after a supply ramp, over its operating point | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | CI run of 1b7eb02 |
| Fine-segment INL, highest segment, both configurations (LSB) | 0.5 | 0.0257 | 0.0309 | 0.0273 | CI run of 1b7eb02 |
| 10-bit INL, all 1024 codes (LSB) | 0.5 | 0.106 |  |  | CI run of 1b7eb02 |
| INL of codes 0 to 63 (LSB) | 0.5 |  | 0.034 | 0.071 | CI run of 1b7eb02 |
| Settling of the 0.15 to 0.45 V step, B on at 512 (us) | 2 | 0.610 | 0.801 | 0.449 | CI run of 1b7eb02 |
| Wake-up to 1 LSB, B on (us) | 5 | 1.95 | 1.93 | 2.28 | CI run of 1b7eb02 |
| INL at codes 256, 512, 768, 1008 after wake-up, B on (LSB) | 0.5 | 0.095 | 0.074 | 0.314 | CI run of 1b7eb02 |
| Output error when READY rises (LSB) | 1 | 0.0011 | 0.0008 | 0.0023 | CI run of 1b7eb02 |
| Phase margin, worst of codes 0, 512, 1023 (deg) | 55 | 72.7 | 73.5 | 70.8 | CI run of 1b7eb02 |
| Active VDD current, both channels at 512 (uA) | 100 | 67.5 | 45.9 | 103.0 | CI run of 1b7eb02 (row at typical) |
| Same, ENB low (uA) | | 35.5 | 24.3 | 54.7 | CI run of 1d878aa |
| READY after a second release (us) | 5 | 3.96 | 4.05 | 3.95 | CI run of 1b7eb02 |
| Power-down VDD current, B's code pins toggling (uA) | 1 | | | 0.334 | CI run of 1d878aa |
| Model against transistors, worst of 5 samples (LSB) | 0.1 | 0.0334 | 0.0405 | 0.0337 | CI run of 1b7eb02 |

A step onto a segment that shares a mid-string tap with the held channel (for example
0 to 511 with the held channel at 512, in either span) moves the held line by more than
1 LSB, which fails this limit.

The clean-clone CI run of e229f5c gave the same figure in every row as that of 1d878aa.
With the selector's followers held by 1 Gohm resistors (CI run of 2d0ee61) the INL read
after wake-up was 0.171, 0.143 and 0.346 LSB; the figures above are with the kit
keepers that replaced them. The fault
precharge (the timer's discharge device deleted) moved the held line 5.07 LSB at
typical in the CI run of 1d878aa (bench crosstalk_quick, channel A moving, three held
codes). In that of e229f5c crosstalk_quick stops after its first step, B held at 16:
the clean copy read 0.549 LSB and the patched one 2.98 LSB. Every other planted fault
was caught in both runs. In the CI run of 2d0ee61 every planted fault was caught again:
precharge 3.00 LSB, miller_cap 48.8 degrees at fast (five of its nine margins under
55), refbuf_cc 20.7 to 28.2 degrees, string_width a yield of 0.6 % and parity_xor 1024
failures of the logic bench.

CI time is over its budget of 30 minutes (`signoff/pending`, key ci_time). The CI run
of e229f5c took 77.5 minutes: the rows 58 minutes, since the specification's order
starts transfer and crosstalk late, and the planted faults 20 minutes after them, most
of it the Miller fault's loop bench at three corners. With the 2x span benches the
clean-clone run of 2d0ee61 took 1 h 28 min (rows 73 minutes, planted faults 14
minutes); an earlier clean-clone run of this work, whose commit is not in this history,
took 1 h 42 min (rows 81, planted faults 21). The project's CI took 79 minutes on an earlier hand-in of the 2x span (its
commit is not in this history), where it failed on the pairs configuration (below). `doc/design_notes.rst` has what was measured and changed.

Configuration pairs passes DRC (the kit's KLayout deck, zero errors), LVS and its
row (CI run of 2d0ee61). With span and refbuf in the channel, its harness lacked both
blocks, and row fine_inl_drawn printed nothing in two CI runs of earlier cuts of the 2x
span, whose commits are not in this history (their logs were read), until the harness included them (`doc/design_notes.rst`). Every planted fault
was caught in the run of 2d0ee61: both Miller halves drawn 25.1 um square in place of
37.8 um fail the phase margin, every string segment at the kit's minimum
rppd width with the same squares drops the model's yield to 0.6 %, the segment-parity
XOR left out of the decoder fails the logic testbench, and one unit's well tie left out
of the layout script fails LVS.

The wake boost pulls the tail gate line past its settled level, so the tails are still
over-driven when out_en rises (the negative tail figures above). The line is back
within 1 mV about 3 us after the release, before READY, and the wake-up and READY
figures show the overshoot harmless at every corner (`doc/design_notes.rst`).

### 2x span

With SPAN high, these rows come from `bash .ci/run` on a clean clone of commit 1b7eb02
(1 h 46 min for the rows, 31 of the 32 items of the rows passed in configuration cruvia; bench span_inl_2x at slow ran past its 30-minute time-out, and the run was stopped before its planted faults and verdict); before that, the run of 2d0ee61, with 1 Gohm resistors in
the selector, ended both configurations with SIGNOFF PASS (1 h 28 min). A clean-clone run of an earlier
cut (not in this history) had given the same figure in every 2x row, but its model bench
at slow did not find its operating point in time (below). The unity rows of the run of 1b7eb02 are in the table
of two channels above; its power-down current, 0.394 uA at fast, is taken with SPAN high.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Fine-segment INL in 2x, highest segment (LSB) | 0.5 | 0.0222 | 0.0268 | 0.0236 | CI run of 1b7eb02 |
| INL in 2x over codes 32 k and 1023 (LSB) | 0.5 | 0.265 | 0.233 | 0.446 | CI run of 1b7eb02 (slow: CI run of c1a642f, the same circuit and bench; in that of 1b7eb02 the bench ran past its time-out at slow) |
| Settling of the 0.15 to 0.75 V step to 1 LSB of 586 uV (us) | 2 | 0.853 | 1.10 | 0.634 | CI run of 1b7eb02 |
| Wake-up in 2x to 1 LSB (us) | 5 | 2.70 | 2.83 | 2.57 | CI run of 1b7eb02 |
| Phase margin in 2x, worst of codes 0, 512, 1023, two injections (deg) | at least 55 | 72.7 | 74.5 | 68.7 | CI run of 1b7eb02 |
| Phase margin of refbuf into its divider (deg) | at least 55 | 65.7 | 71.5 | 60.6 | CI run of 1b7eb02 |
| Output noise in 2x, 1 kHz to 1 MHz (uV rms) | 150 | 119.2 | 112.3 | 125.6 | CI run of 1b7eb02 |
| Active VDD current in 2x, both channels at 512 (uA) | 100 | 84.7 |  |  | CI run of 1b7eb02 |
| Crosstalk in 2x, held line's worst peak, other channel stepping 0 to 1023 and back, held at 16, 512 or 1008 (LSB) | 1 | 0.374 | 0.354 | 0.405 | CI run of 1b7eb02 |
| Line at READY after a wake that changes to 2x (LSB) | 1 | 0.0129 | 0.0157 | 0.00715 | CI run of 1b7eb02 |
| READY after that wake (us) | 5 | 3.96 | 4.05 | 3.95 | CI run of 1b7eb02 |
| Power-down VDD current, SPAN and ENB high (uA) | 1 |  |  | 0.394 | CI run of 1b7eb02 |

The 2x noise is about twice the unity figure with the divider's thermal noise on top
(about 57 uV at the line by hand). The dividers and the reference buffers add 17 uA to
the active current (84.8 against 67.5 uA). In 2x, code 0 reads 158.3, 156.8 and
162.4 mV and the LSB 567, 568 and 565 uV (typical, slow, fast; CI run of 2d0ee61). The gain error of about
-3 % comes in before the divider: at fast the amplifier's inverting input moved from
158.5 to 447.9 mV over the codes (signoff sim of span_inl_2x at fast on a copy with its
nodes saved, with the first cut of refbuf), and the divider doubles that about VB,
which sat at 153.9 to 154.4 mV. The endpoint fit of the span INL row takes gain and
offset out.
The planted fault refbuf_cc (refbuf's Miller capacitor at a quarter of its area) fails
refbuf_pm at every corner.

With the span blocks in, Newton, gmin and source stepping no longer find the model
bench's midscale operating point at slow, and ngspice's own fallback transient did not
finish. The bench now takes it from a 6 us transient with the supplies ramped, as
bench loop does, and has 40 minutes. signoff sim of bench model at slow with that change
is in `doc/design_notes.rst`. In the clean-clone CI run of 2d0ee61 the bench at slow gave
a yield of 100 % and took about 12 minutes.

## Getting started

The machine needs ngspice (with its XSPICE code models and the Icarus bridge `ivlng`),
Icarus Verilog, Yosys (with read_slang), Magic, netgen, KLayout with its Python module
(in `$PYTHON_EXE`), OpenROAD with OpenROAD-flow-scripts and its ihp-sg13g2 platform
under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command that judges this project. `signoff`
is a tool the project needs, not part of it. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the list of open
items in `signoff/pending`.

On a fresh machine, two commands do everything:

```
bash .ci/run          # installs what is missing, then runs the test command below
make signoff          # the main job: logic, layout, the whole sign-off with its results tables, open items
```

The test command is `make check`: it builds the logic and the layout from source, runs the Python
tests, runs `signoff run` on each configuration in `signoff/` and prints the open items.
Among the Python tests, `scripts/kit_devices.py` fails on any element of a block in `spice/`
that is not a kit device, another block or a capacitor marked as a wire estimate.
`make test` runs only the Python tests. While designing, one bench runs at one corner
with `signoff sim signoff/cruvia.toml BENCH --corner typical`.

## Simulating the whole macro

Benches top and active run the sequencer as its RTL inside ngspice (d_cosim with
Icarus, built by `make logic` into `build/logic/cruvia_seq.vvp`), because ngspice
restarts the kit's OSDI transistors from a diverged Newton iterate after a rejected
step, and a kit flip-flop clocked for microseconds then stops the run with NaN. Its
outputs reach the analog blocks through kit buffer cells (sg13g2_buf_1) on the
switched rail VDDL, and pwrctl, the decoder and every analog block stay transistors.
Bench pd keeps the sequencer's transistor netlist, where it sits still in power-down.
Both benches start from a 0.3 us supply ramp with PD high and no operating point
(`uic`), since the operating point of the whole macro fails at the slow corner. PD
must be high while VDD ramps in any use of the macro. In top and active the clock pin
feeds only the RTL's input bridge, so the bench drives it with a 10 MHz sine, which has
no corners to restart the time step; the bridge switches at VDD/2 at the first time
point past each crossing, so an edge comes at most one maximum step (5 ns in top, 20 ns
in active outside the release windows) late. The RTL's outputs then come 25 ns after
their clock edge (d_cosim's output delay, set above the largest maximum step so that
ngspice never cuts back a time point that Icarus has already run past).

The active current (bench active, midscale, READY high, clock running) is the VDD
current of everything that is transistors there: the analog core, pwrctl, the
decoder's cells and the four buffers on VDDL. The sequencer's own cells are RTL in
that run and draw nothing. After READY its counter clock is held by the clock gate,
so its flip-flops no longer switch, and the kit's typical Liberty
(sg13g2_stdcell_typ_1p20V_25C) gives 5.8 nA of leakage for its 33 cells, which is
not added to the figure.

## Drawn unit-pair array

The amplifier's first stage (`pairs`: 32 unit pairs with their tails, the eight
tail-line diodes and the NMOS mirror load) is drawn by `layout/pairs.tcl` from the
kit's Magic device generators. `make layout` writes `build/layout/pairs.gds` and the
picture `doc/pairs_layout.png`; the GDS is never committed.

![Drawn unit-pair array](doc/pairs_layout.png)

The units sit in a 4 x 8 grid at a pitch of 12 x 14 um, each pair in its own n-well
tied to its source and each tail in a well on VDD, with a ring of dummy units around
the grid. Units 2i and 2i+1 sit mirrored through the centre of the grid, so that every
even prefix of the thermometer code has its centroid exactly at the centre and a
linear gradient cancels there (row 3 at the top):

| | col 0 | col 1 | col 2 | col 3 | col 4 | col 5 | col 6 | col 7 |
|---|---|---|---|---|---|---|---|---|
| row 3 | 30 | 21 | 14 | 9 | 11 | 12 | 23 | 28 |
| row 2 | 25 | 18 | 5 | 2 | 0 | 7 | 16 | 27 |
| row 1 | 26 | 17 | 6 | 1 | 3 | 4 | 19 | 24 |
| row 0 | 29 | 22 | 13 | 10 | 8 | 15 | 20 | 31 |

The mirror load is interdigitated (ABBA over four fingers) with a dummy finger on each
side. The eight tail-line diodes sit in a row under the grid, without dummies of their
own. The gate pins g0 to g31 are labelled on each unit's gate pad, inside the array,
so a route at the level above has to bring them out. The array measures 120 x 95 um.

`signoff/pairs.toml` (kind analog) holds the drawing to the kit's KLayout DRC deck and
to netgen LVS against `spice/pairs.spice` and `spice/unitpair.spice`, extracts its
capacitance, and remeasures the fine-segment INL of the highest segment with the array
extracted and every other block as its schematic (row fine_inl_drawn). In
`signoff/cruvia.toml` the array is also simulated as its extraction, in every bench.

## Lookup-table model

The INL yield over 1000 mismatch samples is too long a record for transistors, so the
Python model in `model/` predicts it (bench model). At the corner it is run at, it
simulates afresh, every time, through the sign-off's header and cell netlist:

- one unit pair's differential current against its differential input (the unitpair
  schematic, biased from the whole DAC's midscale operating point), at seven common
  modes from 0.15 V to 0.45 V;
- 300 unit pairs at each of three sizes with the kit's mismatch models, fitted to
  Pelgrom's law for the unit offset and the tail error alpha;
- 3000 rppd resistors at each of three sizes, fitted with the kit's sheet, width and
  length terms after the contact heads are taken apart;
- the .noise density of the whole DAC at midscale.

Each sample shifts each unit's table by its offset and scales it by (1 + alpha), draws
the 32 string segments with their mismatch behind the two 500 ohm sources, and solves
every code for the output where the unit currents cancel. `yield.dat` holds each
sample's largest INL, which the datasheet plots. The agreement bench (agree) draws one
mismatch sample on transistors, sweeps the highest segment, reads each unit's offset
and tail error from the device currents of the same run, and compares the model fed
with them to the transistor INL. The NMOS mirror's mismatch is not in the model.

## Logic testbench and flow

`make tb` (bench rtl) runs self-checking Icarus testbenches of cruvia_decode and
cruvia_seq, on the RTL and on the Yosys netlists with the kit's cell models: every
code's tap and unit selects against the decode rule, the wake sequence and its cycle
counts read from the RTL's parameters, the clock gating after READY, a reset test that
fails on any unknown output, and all 256 power-up states of the sequencer's eight
flip-flops with the reset released, each of which must reach the end state without
READY ever rising while an enable is low. It prints the failures as one figure.

`make flow` (bench flow) takes both modules, under a wrapper top, through the stock
OpenROAD-flow-scripts flow of the ihp-sg13g2 platform: repair at the flow's slow and
fast corners with a 5 % derate in the constraints, fill cells without decaps, and
timing after routing one corner at a time. The flow's `make lvs` fails as installed and
is not run. The flow adds port and clock buffers, so its routed netlist is not the one
that the SPICE benches simulate.

## Corner crossings

`make crossings` runs each block's shortest bench once at the crossings that the
specification's supply and temperature ranges allow (slow process cold at 1.32 V,
fast process hot at 1.14 V, and transistors against passives in both directions) and
writes `doc/crossings.rst`. It is not part of CI. Its run of 18c4413 (62 minutes, 32
runs, three at a time) includes blocks span (bench loop_2x) and refbuf (bench refbuf),
and every figure that a row bounds was met at every crossing. The lowest 2x margins were
66.9 degrees for the 2x loop (ss_passives_bcs) and 60.8 degrees for refbuf
(fast_hot_low).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block; cruvia_core and cruvia only instantiate |
| rtl/ | cruvia_decode and cruvia_seq in SystemVerilog |
| logic/, scripts/ | synthesis onto sg13g2_stdcell, the netlist writer for ngspice, the layout picture, the crossing runs, the logic bench runner and the datasheet plots |
| layout/ | the Magic script that draws the unit-pair array |
| benches/ | plain ngspice decks, one a figure group |
| measure/ | linearity and settling measurements that the benches' post scripts run, and the transfer sweep in parts |
| model/ | the lookup-table model and the agreement bench |
| tb/ | self-checking Icarus testbenches of the logic |
| flow/ | the stock OpenROAD flow script, its configuration and constraints |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design review, design notes and the datasheet |
| tests/ | tests of the project's own code |

## Open items

`signoff/pending` lists every row that is not met yet, with its reason and best
figure, and every part not built yet. CI prints it at the end of every run.
