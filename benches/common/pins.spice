* Pins of the whole macro behind their source resistance, and the reference line it drives
* Every pin has some capacitance: a node fed through a resistor onto bare PSP gates stalls
* the transient step control at a clock edge.

rpd pd_bench pd 1k
cpd pd 0 50f
.include code_pins.spice
renb enb_bench enb 1k
cenb enb 0 50f
rspan span_bench span 1k
cspan span 0 50f

rline out line 1k
cline line 0 10p
rlineb outb lineb 1k
clineb lineb 0 10p
* READY into a user's input pin
cready ready 0 10f
