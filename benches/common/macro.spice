* Whole-macro harness: supply, references, clock, the macro and its load
* The including deck drives pd_bench and the code sources codes0 to codes9.

vsupply vdd 0 {vdd}
vrefp_source refp_bench 0 0.45
rrefp refp_bench vrefp 500
vrefn_source refn_bench 0 0.15
rrefn refn_bench vrefn 500

* 10 MHz clock with 1 ns edges, and the pins behind their source resistance
vclk_source clk_bench 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclk clk_bench clk 100
rpd pd_bench pd 1k
rcode0 codes0 code0 1k
rcode1 codes1 code1 1k
rcode2 codes2 code2 1k
rcode3 codes3 code3 1k
rcode4 codes4 code4 1k
rcode5 codes5 code5 1k
rcode6 codes6 code6 1k
rcode7 codes7 code7 1k
rcode8 codes8 code8 1k
rcode9 codes9 code9 1k

xdut vdd 0 vrefp vrefn out code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 clk pd ready cruvia
rline out line 1k
cline line 0 10p
* READY into a user's input pin
cready ready 0 10f

.include ../../spice/cruvia.spice
.include ../../spice/cruvia_core.spice
