* Cruvia macro with its sequencer as RTL in d_cosim, for the whole-macro transients
.subckt cruvia_cosim vdd vss vrefp vrefn out outb code0 code1 code2 code3 code4 code5 code6
+ code7 code8 code9 codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 codeb8 codeb9
+ clk pd enb ready span

* always-on power control
xpower vdd vss pd enb pda pdb bpd bpdb vddl rstn readyl ready pwrctl

* decoders on the switched rail
xdecode code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 sa0 sa1 sa2 sa3 sa4 sa5
+ sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9
+ sb10 sb11 sb12 sb13 sb14 sb15 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16
+ u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 vddl vss cruvia_decode
xdecodeb codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 codeb8 codeb9 bsa0 bsa1
+ bsa2 bsa3 bsa4 bsa5 bsa6 bsa7 bsa8 bsa9 bsa10 bsa11 bsa12 bsa13 bsa14 bsa15 bsa16 bsb0
+ bsb1 bsb2 bsb3 bsb4 bsb5 bsb6 bsb7 bsb8 bsb9 bsb10 bsb11 bsb12 bsb13 bsb14 bsb15 bu0 bu1
+ bu2 bu3 bu4 bu5 bu6 bu7 bu8 bu9 bu10 bu11 bu12 bu13 bu14 bu15 bu16 bu17 bu18 bu19 bu20
+ bu21 bu22 bu23 bu24 bu25 bu26 bu27 bu28 bu29 bu30 bu31 vddl vss cruvia_decode

* sequencer
* Kit flip-flops clocked for microseconds stop ngspice with NaN (OSDI devices restart from
* a diverged Newton iterate), so the sequencer runs as its RTL. Its outputs enter the
* circuit through kit buffers on vddl, which give the analog blocks CMOS edges and draw
* their current from the rail. Icarus runs one simulation in an ngspice process, so this
* must stay the only d_cosim instance.
aseq_in [clk rstn] [clk_d rstn_d] seq_in
aseq [clk_d rstn_d] [bias_en_d boost_d out_en_d readyl_d] seq_rtl
aseq_out [bias_en_d boost_d out_en_d readyl_d] [bias_en_a boost_a out_en_a readyl_a] seq_out
xbuf_bias_en bias_en bias_en_a vddl vss sg13g2_buf_1
xbuf_boost boost boost_a vddl vss sg13g2_buf_1
xbuf_out_en out_en out_en_a vddl vss sg13g2_buf_1
xbuf_readyl readyl readyl_a vddl vss sg13g2_buf_1
.model seq_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
* d_cosim's delay is the RTL outputs' lag behind their clock edge. Above the largest
* maximum step of the benches that use this harness (20 ns in bench active), an output
* always lands after the time point that ran the RTL. At the default 1 ns d_cosim cuts
* that time point back to the output, and in bench top at fast ngspice then took a time
* point before the time that Icarus had already run to ("time reversal" from Icarus).
* 25 ns against a 100 ns clock period delays the whole wake sequence by 25 ns.
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cruvia_seq.vvp"] delay=25n
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef=0

xcore vdd vss vrefp vrefn out fb fb outb fbb fbb sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10
+ sa11 sa12 sa13 sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13
+ sb14 sb15 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21
+ u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 bsa0 bsa1 bsa2 bsa3 bsa4 bsa5 bsa6 bsa7 bsa8 bsa9
+ bsa10 bsa11 bsa12 bsa13 bsa14 bsa15 bsa16 bsb0 bsb1 bsb2 bsb3 bsb4 bsb5 bsb6 bsb7 bsb8
+ bsb9 bsb10 bsb11 bsb12 bsb13 bsb14 bsb15 bu0 bu1 bu2 bu3 bu4 bu5 bu6 bu7 bu8 bu9 bu10 bu11
+ bu12 bu13 bu14 bu15 bu16 bu17 bu18 bu19 bu20 bu21 bu22 bu23 bu24 bu25 bu26 bu27 bu28 bu29
+ bu30 bu31 bias_en boost out_en pda pdb bpd bpdb span cruvia_core
.ends cruvia_cosim
