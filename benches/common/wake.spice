* Whole-macro harness for transients from a supply ramp, sequencer in d_cosim
* The including deck drives pd_bench, clk_bench and the code sources codes0 to codes9.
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

* pins behind their source resistance, each with some capacitance
rclk clk_bench clk 100
rpd pd_bench pd 1k
cpd pd 0 50f
cclk clk 0 50f
rcode0 codes0 code0 1k
ccode0 code0 0 50f
rcode1 codes1 code1 1k
ccode1 code1 0 50f
rcode2 codes2 code2 1k
ccode2 code2 0 50f
rcode3 codes3 code3 1k
ccode3 code3 0 50f
rcode4 codes4 code4 1k
ccode4 code4 0 50f
rcode5 codes5 code5 1k
ccode5 code5 0 50f
rcode6 codes6 code6 1k
ccode6 code6 0 50f
rcode7 codes7 code7 1k
ccode7 code7 0 50f
rcode8 codes8 code8 1k
ccode8 code8 0 50f
rcode9 codes9 code9 1k
ccode9 code9 0 50f

xdut vdd 0 vrefp vrefn out code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 clk pd ready cruvia_cosim
rline out line 1k
cline line 0 10p
* READY into a user's input pin
cready ready 0 10f

.include cruvia_cosim.spice
.include ../../spice/cruvia_core.spice
