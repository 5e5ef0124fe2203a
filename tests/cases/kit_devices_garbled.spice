* Broken structure
+ a b
xlone a b vss sg13_lv_nmos w=1u l=0.13u
.subckt half a b vss
.model keep nmos
cwire a vss $ wire estimate
xm1 sg13_lv_nmos
