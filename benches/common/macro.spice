* Whole-macro harness: supply, references, clock, the macro and its load
* The including deck drives pd_bench, enb_bench, span_bench and the code sources codes0 to
* codes9 and codesb0 to codesb9.
* The supply ramps from 0 V and the transient starts with uic, because the operating
* point of the macro in power-down fails at the slow process corners.

vsupply vdd 0 pwl(0 0 0.3u {vdd})
vrefp_source refp_bench 0 pwl(0 0 0.3u 0.45)
rrefp refp_bench vrefp 500
vrefn_source refn_bench 0 pwl(0 0 0.3u 0.15)
rrefn refn_bench vrefn 500
crefp vrefp 0 1p
crefn vrefn 0 1p

* 10 MHz clock with 1 ns edges into the sequencer's kit cells, through the pin's source
* resistance and capacitance
vclk_source clk_bench 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclk clk_bench clk 100
cclk clk 0 50f
.include pins.spice

xdut vdd 0 vrefp vrefn out outb code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 codeb8 codeb9 clk pd enb ready span cruvia

.include ../../spice/cruvia.spice
.include ../../spice/cruvia_core.spice
.include ../../spice/cruvia_channel.spice
