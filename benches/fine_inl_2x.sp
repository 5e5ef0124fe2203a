Cruvia fine-segment INL over the highest segment in 2x span
.include common/static.spice
.include common/hold_codes.spice
.include common/fine_sweep.spice

* SPAN high; this must follow static.spice, since the last definition wins
.param span_mode=1

* measure.held runs this deck, and again at a 20 and a 10 ns maximum step where ngspice
* stops at a code edge near 1e-20 s (see doc/design_notes.rst).
.tran 10n 32u 0 50n
.end
