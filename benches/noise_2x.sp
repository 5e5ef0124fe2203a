Cruvia output noise at midscale in 2x span, 1 kHz to 1 MHz
.include common/static.spice
.param span_mode=1

vcode ncode 0 512
vfeedback fb fbd 0

* .noise needs an AC input source; only the output density is used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

.noise v(line) vnoise_input dec 20 1k 1meg 1
.control
* if Newton, gmin and source stepping all fail, a transient with the supplies ramped
optran 1 1 1 10n 6u 2u
run
setplot noise2
let vn = onoise_total * 1e6
echo "vn_uv = $&vn"
.endc
.end
