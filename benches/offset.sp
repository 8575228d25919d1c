* offset: differential output offset, lowpass mode, inputs at vcm
.include spice/integrator.spice
.include spice/channel.spice
.include spice/siamesebiquad.spice
.param mode=0 code=14
.include benches/fixture.spice
vdd vdd 0 {vdd}

* inputs held at the common mode
vip inip_s cm 0
vin inin_s cm 0
vqp inqp_s cm 0
vqn inqn_s cm 0

.control
save outip outin outqp outqn
op
let offset_i_mv = 1000*(v(outip) - v(outin))
let offset_q_mv = 1000*(v(outqp) - v(outqn))
print offset_i_mv offset_q_mv
.endc
.end
