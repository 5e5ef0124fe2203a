Cruvia agreement bench: highest segment with the sample's mismatch, each code held 1 us
.include common/static.spice

* At the slow corner the DC sweep of agree.sp loses convergence after a code step (see
* common/hold_codes.spice), so there the codes are held in a transient and read 20 ns
* before each change.
.include common/hold_codes.spice
vfeedback fb fbd 0

* model.agree sets the maximum step. A run that stops at a code edge with "timestep too
* small" near 1e-20 s is run again at a shorter one (see doc/design_notes.rst).
* KLU, as in the other transient benches: the fine sweep took 5.7 minutes at slow with it
* (see doc/design_notes.rst).
.option maxord=2 klu
.tran 10n 32u 0 50n
