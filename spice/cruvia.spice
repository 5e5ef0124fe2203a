* Cruvia reference DAC macro
.subckt cruvia vdd vss vrefp vrefn out code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 clk pd ready

* always-on power control
xpower vdd vss pd pda pdb vddl rstn readyl ready pwrctl

* logic on the switched rail
xdecode code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 sa0 sa1 sa2 sa3 sa4
+ sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7
+ sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 vddl vss
+ cruvia_decode
xseq clk rstn bias_en boost out_en readyl vddl vss cruvia_seq

xcore vdd vss vrefp vrefn out out sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13
+ sa14 sa15 sa16 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 u0
+ u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24
+ u25 u26 u27 u28 u29 u30 u31 bias_en boost out_en pda pdb cruvia_core
.ends cruvia
