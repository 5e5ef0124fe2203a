* Cruvia amplifier unit pair
.subckt unitpair vdd tail inp inn dp dn

* tail, 125 nA at 0.11 V overdrive, 14.4 um^2 for 0.9 % current match
xmt src tail vdd vdd sg13_lv_pmos w=1.6u l=9u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* pair in its own well, weak inversion at 62.5 nA, 8 um^2 for 1.1 mV offset a unit
xmp dp inp src src sg13_lv_pmos w=4u l=2u as=0.76p ad=1.36p ps=4.38u pd=8.68u
xmn dn inn src src sg13_lv_pmos w=4u l=2u as=0.76p ad=1.36p ps=4.38u pd=8.68u
.ends unitpair
