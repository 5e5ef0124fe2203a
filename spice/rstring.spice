* Cruvia reference string
.subckt rstring vrefp vrefn pdb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vss

* end switches, open in power-down
* 26/0.13 at the top and 10/0.13 at the bottom, about 75 ohm each at typical. The top
* switch is wider because its source sits 0.3 V higher.
xtop vrefp pdb t32 vss sg13_lv_nmos w=26u l=0.13u as=8.84p ad=8.84p ps=52.68u pd=52.68u
xbot t0 pdb vrefn vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* segments
* 4.3 x 20 um, 1.22 kohm: sigma(dR/R) 0.17 % from the sheet, width and length terms
* together, 7.5 uA from VREFP at typical and a midscale source resistance near 10 kohm
xr0 t1 t0 vss rppd w=4.3u l=20u b=0
xr1 t2 t1 vss rppd w=4.3u l=20u b=0
xr2 t3 t2 vss rppd w=4.3u l=20u b=0
xr3 t4 t3 vss rppd w=4.3u l=20u b=0
xr4 t5 t4 vss rppd w=4.3u l=20u b=0
xr5 t6 t5 vss rppd w=4.3u l=20u b=0
xr6 t7 t6 vss rppd w=4.3u l=20u b=0
xr7 t8 t7 vss rppd w=4.3u l=20u b=0
xr8 t9 t8 vss rppd w=4.3u l=20u b=0
xr9 t10 t9 vss rppd w=4.3u l=20u b=0
xr10 t11 t10 vss rppd w=4.3u l=20u b=0
xr11 t12 t11 vss rppd w=4.3u l=20u b=0
xr12 t13 t12 vss rppd w=4.3u l=20u b=0
xr13 t14 t13 vss rppd w=4.3u l=20u b=0
xr14 t15 t14 vss rppd w=4.3u l=20u b=0
xr15 t16 t15 vss rppd w=4.3u l=20u b=0
xr16 t17 t16 vss rppd w=4.3u l=20u b=0
xr17 t18 t17 vss rppd w=4.3u l=20u b=0
xr18 t19 t18 vss rppd w=4.3u l=20u b=0
xr19 t20 t19 vss rppd w=4.3u l=20u b=0
xr20 t21 t20 vss rppd w=4.3u l=20u b=0
xr21 t22 t21 vss rppd w=4.3u l=20u b=0
xr22 t23 t22 vss rppd w=4.3u l=20u b=0
xr23 t24 t23 vss rppd w=4.3u l=20u b=0
xr24 t25 t24 vss rppd w=4.3u l=20u b=0
xr25 t26 t25 vss rppd w=4.3u l=20u b=0
xr26 t27 t26 vss rppd w=4.3u l=20u b=0
xr27 t28 t27 vss rppd w=4.3u l=20u b=0
xr28 t29 t28 vss rppd w=4.3u l=20u b=0
xr29 t30 t29 vss rppd w=4.3u l=20u b=0
xr30 t31 t30 vss rppd w=4.3u l=20u b=0
xr31 t32 t31 vss rppd w=4.3u l=20u b=0

* wire estimate
ct0 t0 vss 5f
ct1 t1 vss 5f
ct2 t2 vss 5f
ct3 t3 vss 5f
ct4 t4 vss 5f
ct5 t5 vss 5f
ct6 t6 vss 5f
ct7 t7 vss 5f
ct8 t8 vss 5f
ct9 t9 vss 5f
ct10 t10 vss 5f
ct11 t11 vss 5f
ct12 t12 vss 5f
ct13 t13 vss 5f
ct14 t14 vss 5f
ct15 t15 vss 5f
ct16 t16 vss 5f
ct17 t17 vss 5f
ct18 t18 vss 5f
ct19 t19 vss 5f
ct20 t20 vss 5f
ct21 t21 vss 5f
ct22 t22 vss 5f
ct23 t23 vss 5f
ct24 t24 vss 5f
ct25 t25 vss 5f
ct26 t26 vss 5f
ct27 t27 vss 5f
ct28 t28 vss 5f
ct29 t29 vss 5f
ct30 t30 vss 5f
ct31 t31 vss 5f
ct32 t32 vss 5f
.ends rstring
