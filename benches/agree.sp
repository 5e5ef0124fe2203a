Cruvia agreement bench: highest segment with the sample's mismatch
.include common/static.spice

* highest segment, codes 992 to 1023, in unity feedback
vcode ncode 0 992
vfeedback fb fbd 0
.dc vcode 992 1023 1
