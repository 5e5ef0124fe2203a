* Pins of the whole macro behind their source resistance, and the reference line it drives
* Every pin has some capacitance: a node fed through a resistor onto bare PSP gates stalls
* the transient step control at a clock edge.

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

rline out line 1k
cline line 0 10p
* READY into a user's input pin
cready ready 0 10f
