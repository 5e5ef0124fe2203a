# Cruvia

Cruvia is a 10-bit reference DAC hard macro in IHP SG13G2 for image-sensor readout
chips. It drives the shared reference line of the column ADCs (1 kohm in series with
10 pF) between 0.15 V and 0.45 V, settles to 1 LSB (293 uV) within 2 us, and powers
down between frames with a defined wake-up time. Every device is sg13_lv, the supply
is 1.14 V to 1.32 V and the temperature range is -20 C to 85 C. There is no trim.

```
VREFP -500R-+                              bus A (even taps)
            |  rstring      tapsel        ------------+   finesel          pairs            classab
            |  32 x rppd -> 33 taps (TG) -+            +-> 32 x (A|B) ---> 32 PMOS unit --> Monticelli --+-> OUT -1k-+- line
VREFN -500R-+                              bus B (odd taps)                 pairs, one        class AB    |           10p
                                                                            NMOS mirror  ^                |
CODE[9:0] -> cruvia_decode -> tap and unit selects                                       +-- unity feedback
CLK ------> cruvia_seq ----> bias_en, boost, out_en, READY       bias: beta multiplier, start-up, wake boost
PD -------> pwrctl --------> switched logic rail VDDL, logic reset, PD clamps, READY driver
```

The upper five code bits pick a segment of the string, and the tap selectors put its
two taps on bus A (even tap) and bus B (odd tap). Each of the 32 unit pairs of the
amplifier takes bus A or bus B on its non-inverting gate, and OUT on its inverting
gate. With negative feedback the unit currents cancel where
OUT = V(tap s) + k/32 (V(tap s+1) - V(tap s)), k being the lower five code bits.

## Results

Figures from `bash .ci/run` on a clean clone of commit f050f58, every block as its
SPICE schematic (no layout is drawn yet, and the model is not built). "Stopped" means
ngspice ended the run with "timestep too small" before the figure, which
`doc/design_notes.rst` describes.

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| Fine-segment INL, highest segment (LSB) | 0.5 | 0.014 | 0.022 | 0.011 | schematic | met |
| 10-bit INL, all 1024 codes (LSB) | 0.5 | 0.98 | | | schematic | missed, one code (492) |
| INL of codes 0 to 63 (LSB) | 0.5 | | 0.025 | 0.045 | schematic | met |
| Phase margin, codes 0, 512, 1023 (deg) | 55 | 72.1 | 72.6 | 70.3 | schematic | met |
| Unity-gain frequency (MHz) | | 1.89 | 1.59 | 2.31 | schematic | printed |
| Power-down VDD current (uA) | 1 | | | 0.107 | schematic | met |
| Bias current after a supply ramp, over its operating point | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | schematic | met |
| Midscale offset sigma, 30 samples at 1.14 V (mV) | 1.5 | 1.38 | | | schematic | met (stretch) |
| Output noise, 1 kHz to 1 MHz (uV rms) | 150 | 50.4 | 49.1 | 51.6 | schematic, .noise | met (stretch) |
| Settling, wake-up, function, READY error | 2 us, 5 us, 0.5 LSB, 1 LSB | stopped | stopped | stopped | schematic | open |
| Active current, READY in power-down, second wake | 100 uA, 10 %, 5 us | stopped | stopped | stopped | schematic | open |
| Yield, model agreement, logic bench and flow | | | | | | not built |

## Getting started

The machine needs ngspice, Yosys (with read_slang), the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command that judges this project. `signoff`
is a tool the project needs, not part of it. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the list of open
items in `signoff/pending`.

On a fresh machine, two commands do everything:

```
bash .ci/run          # installs what is missing, then runs the test command below
make signoff          # the main job: logic, the whole sign-off with its results table, open items
```

The test command is `make check`: it builds the logic from source, runs the Python
tests, runs `signoff run` on each configuration in `signoff/` and prints the open items.
`make test` runs only the Python tests. While designing, one bench runs at one corner
with `signoff sim signoff/cruvia.toml BENCH --corner typical`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block; cruvia_core and cruvia only instantiate |
| rtl/ | cruvia_decode and cruvia_seq in SystemVerilog |
| logic/, scripts/ | synthesis onto sg13g2_stdcell and the netlist writer for ngspice |
| benches/ | plain ngspice decks, one a figure group |
| measure/ | linearity and settling measurements that the benches' post scripts run |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design review, design notes and the datasheet |
| tests/ | tests of the project's own code |

## Open items

`signoff/pending` lists every row that is not met yet, with its reason and best
figure, and every part not built yet. CI prints it at the end of every run.
