Cruvia midscale offset of channel A and of A against B, with mismatch
.include common/channels.spice

* both channels at code 512
vcode9 codes9 0 {vdd}
vcodeb9 codesb9 0 {vdd}
vcode0 codes0 0 0
vcode1 codes1 0 0
vcode2 codes2 0 0
vcode3 codes3 0 0
vcode4 codes4 0 0
vcode5 codes5 0 0
vcode6 codes6 0 0
vcode7 codes7 0 0
vcode8 codes8 0 0
vcodeb0 codesb0 0 0
vcodeb1 codesb1 0 0
vcodeb2 codesb2 0 0
vcodeb3 codesb3 0 0
vcodeb4 codesb4 0 0
vcodeb5 codesb5 0 0
vcodeb6 codesb6 0 0
vcodeb7 codesb7 0 0
vcodeb8 codesb8 0 0

.control
* if Newton, gmin and source stepping all fail, a transient with the supplies ramped
optran 1 1 1 10n 6u 2u
* one operating point: with a .op line as well, run solved it twice
op
* code 512 sits on tap 16, ideally 0.30 V with equal reference resistances
let vos = (v(line) - 0.30) * 1000
let vos_diff = (v(line) - v(lineb)) * 1000
echo "vos_mv = $&vos"
echo "vos_diff_mv = $&vos_diff"
.endc
.end
