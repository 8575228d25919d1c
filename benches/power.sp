* power: supply power of the whole macro in both modes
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
save vdd#branch vdd
tran 1n 1u
meas tran idd_lp avg vdd#branch from=0.5u to=1u > /dev/null
meas tran vsupply avg v(vdd) from=0.5u to=1u > /dev/null

* the bench bias current is drawn from vdd too, so it is counted
let power_lp_mw = -1000*vsupply*idd_lp

alterparam mode = 1
reset
tran 1n 1u
meas tran idd_pp avg vdd#branch from=0.5u to=1u > /dev/null
let power_pp_mw = -1000*tran1.vsupply*idd_pp
let power_lp_mw = tran1.power_lp_mw
let power_mw = max(power_lp_mw, power_pp_mw)
print power_lp_mw power_pp_mw power_mw
.endc
.end
