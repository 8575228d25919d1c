* kit-like models for the mismatch scaling check

.subckt scaled_fet d g s b mult=1
.param l=1 w=1
+ vth_shift = {sw_mm_vth0*mismatch_factor*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
M1 d g s b nmodel l={l} w={w} delvto={vth_shift}
.ends scaled_fet

.subckt shared_fet d g s b mult=1
.param l=1 w=1
+ vth_shift = {sw_mm_vth0*mismatch_factor*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
M1 d g s b nmodel l={l} w={w} delvto={vth_shift} m={mult}
.ends shared_fet

.subckt unscaled_res r0 r1 mult=1
.param w=1 l=1
r1 r0 r1 r = {1e3*(1+sw_mm_res*AGAUSS(0,1.0,1)/sqrt(w*l))}
.ends unscaled_res
