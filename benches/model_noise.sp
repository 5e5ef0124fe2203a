Cruvia model bench: midscale operating point and output noise
.include common/static.spice

vcode ncode 0 512
vfeedback fb fbd 0

* .noise needs an AC input source; only the output density is used
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

.control
set filetype=ascii
* Where Newton fails, the operating point comes from a 6 us transient with the supplies
* ramped over 2 us, which takes several minutes at slow. There the noise analysis solves
* the operating point again, the same way.
optran 1 0 0 10n 6u 2u
op
write op.raw v(vrefp) v(vrefn) v(xcore.t0) v(xcore.t32) v(out) v(xcore.tail) v(xcore.xa.x) v(xcore.xa.xpairs.mir)
noise v(line) vnoise_input dec 20 1k 1meg
setplot noise1
write density.raw onoise_spectrum
setplot noise2
write total.raw onoise_total
.endc
