* noise: input-referred noise of the I channel, lowpass mode
.include spice/integrator.spice
.include spice/channel.spice
.include spice/siamesebiquad.spice
.param mode=0 code=14
.include benches/fixture.spice
vdd vdd 0 {vdd}

* one differential source for .noise, Q inputs quiet
vdrive drive 0 dc 0 ac 1
eip inip_s cm drive 0 0.5
ein inin_s cm drive 0 -0.5
vqp inqp_s cm 0
vqn inqn_s cm 0

.control
noise v(outip, outin) vdrive dec 20 10k 7.5meg
setplot noise2
let input_noise_uv = 1e6*inoise_total
print input_noise_uv
.endc
.end
