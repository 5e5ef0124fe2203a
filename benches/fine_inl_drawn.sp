Cruvia fine-segment INL over the highest segment, pairs drawn
.include common/static.spice
.include common/schematic_blocks.spice

* With pairs and the decoder's kit cells extracted, SPARSE lost the slow corner's sweep at one code
* (gmin and source stepping failed, and the transient op ran for over 10 minutes).
* KLU with the pivot threshold of low_codes converges at every code.
.option klu pivrel=0.1

.include common/fine_sweep.spice
.end
