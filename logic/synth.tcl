# Synthesise one Cruvia logic module onto sg13g2_stdcell.
# yosys -c logic/synth.tcl -- TOP OUTDIR
yosys -import

set top [lindex $argv 0]
set out [lindex $argv 1]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# The flow marks the latch clock gate and a few others dont_use; keep to the same set.
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

read_liberty -lib $liberty
read_slang rtl/$top.sv
hierarchy -check -top $top
synth -top $top -flatten
dfflibmap -liberty $liberty {*}[concat {*}[lmap cell $dont_use {list -dont_use $cell}]]
abc -liberty $liberty {*}[concat {*}[lmap cell $dont_use {list -dont_use $cell}]]
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
# Buffers only where a port would be the same net as another port; the purge first drops inner aliases.
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
check -assert
tee -o $out/$top.stat stat -liberty $liberty
write_verilog -noattr $out/$top.v
write_json $out/$top.json
