* Cruvia amplifier first stage
.subckt pairs vdd vss tail fb x g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17
+ g18 g19 g20 g21 g22 g23 g24 g25 g26 g27 g28 g29 g30 g31

* unit pairs, bus on inp, out on inn
xu0 vdd tail g0 fb x mir unitpair
xu1 vdd tail g1 fb x mir unitpair
xu2 vdd tail g2 fb x mir unitpair
xu3 vdd tail g3 fb x mir unitpair
xu4 vdd tail g4 fb x mir unitpair
xu5 vdd tail g5 fb x mir unitpair
xu6 vdd tail g6 fb x mir unitpair
xu7 vdd tail g7 fb x mir unitpair
xu8 vdd tail g8 fb x mir unitpair
xu9 vdd tail g9 fb x mir unitpair
xu10 vdd tail g10 fb x mir unitpair
xu11 vdd tail g11 fb x mir unitpair
xu12 vdd tail g12 fb x mir unitpair
xu13 vdd tail g13 fb x mir unitpair
xu14 vdd tail g14 fb x mir unitpair
xu15 vdd tail g15 fb x mir unitpair
xu16 vdd tail g16 fb x mir unitpair
xu17 vdd tail g17 fb x mir unitpair
xu18 vdd tail g18 fb x mir unitpair
xu19 vdd tail g19 fb x mir unitpair
xu20 vdd tail g20 fb x mir unitpair
xu21 vdd tail g21 fb x mir unitpair
xu22 vdd tail g22 fb x mir unitpair
xu23 vdd tail g23 fb x mir unitpair
xu24 vdd tail g24 fb x mir unitpair
xu25 vdd tail g25 fb x mir unitpair
xu26 vdd tail g26 fb x mir unitpair
xu27 vdd tail g27 fb x mir unitpair
xu28 vdd tail g28 fb x mir unitpair
xu29 vdd tail g29 fb x mir unitpair
xu30 vdd tail g30 fb x mir unitpair
xu31 vdd tail g31 fb x mir unitpair

* tail line diodes, eight copies of the unit tail so 1 uA from bias sets 125 nA a unit
xmd0 tail tail vdd vdd sg13_lv_pmos w=1.6u l=9u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmd1 tail tail vdd vdd sg13_lv_pmos w=1.6u l=9u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmd2 tail tail vdd vdd sg13_lv_pmos w=1.6u l=9u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmd3 tail tail vdd vdd sg13_lv_pmos w=1.6u l=9u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmd4 tail tail vdd vdd sg13_lv_pmos w=1.6u l=9u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmd5 tail tail vdd vdd sg13_lv_pmos w=1.6u l=9u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmd6 tail tail vdd vdd sg13_lv_pmos w=1.6u l=9u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmd7 tail tail vdd vdd sg13_lv_pmos w=1.6u l=9u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* mirror load, 36 um^2 a device because its mismatch sets most of the channel offset.
* The length is the output nmos's, so that both track over corners. The area goes into
* width, which keeps it in weak inversion at 2 uA, where the gate capacitance grows less
* than the area: the pole at mir is near 25 MHz extracted at typical and 21 MHz at fast.
* At the lower current density mir sits up to 60 mV below x, which adds about 3 mV of
* systematic offset at fast. Four fingers each for ABBAABBA.
xmm0 mir mir vss vss sg13_lv_nmos w=24u l=1.5u ng=4 as=4.56p ad=6.36p ps=25.52u pd=38.12u
xmm1 x mir vss vss sg13_lv_nmos w=24u l=1.5u ng=4 as=4.56p ad=4.56p ps=25.52u pd=25.52u

.ends pairs
