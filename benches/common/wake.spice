* Whole-macro harness for transients from a supply ramp, sequencer in d_cosim
* The including deck drives pd_bench, enb_bench, span_bench and the code sources codes0 to
* codes9 and codesb0 to codesb9.
* It holds PD high while the supply ramps and starts the transient with uic, because the
* operating point of the whole macro fails at slow and a failed one leaves latches
* metastable.

vsupply vdd 0 pwl(0 0 0.3u {vdd})
vrefp_source refp_bench 0 pwl(0 0 0.3u 0.45)
rrefp refp_bench vrefp 500
vrefn_source refn_bench 0 pwl(0 0 0.3u 0.15)
rrefn refn_bench vrefn 500
crefp vrefp 0 1p
crefn vrefn 0 1p

* 10 MHz clock, its first rising edge at 0.32 us. It reaches only the sequencer's RTL,
* through a bridge that switches at VDD/2, so it is a sine straight on the pin: a pulse's
* corners each restart the time step, and with 1 ns edges they made two thirds of bench
* active's 9990 time points (see doc/design_notes.rst). The bridge switches at the first
* time point past each crossing, so an edge is late by at most the maximum step.
vclk_source clk 0 sin({vdd / 2} {vdd / 2} 10meg 0.295u 0 -90)

.include pins.spice

xdut vdd 0 vrefp vrefn out outb code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 codeb8 codeb9 clk pd enb ready span cruvia_cosim

.include cruvia_cosim.spice
.include ../../spice/cruvia_core.spice
.include ../../spice/cruvia_channel.spice
