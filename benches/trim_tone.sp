* trim tone: 7.5 MHz in lowpass mode at one Cf code, for the tester search
.include spice/integrator.spice
.include spice/channel.spice
.include spice/siamesebiquad.spice
.param mode=0 code=14
.include benches/fixture.spice
vdd vdd 0 {vdd}

* 0.25 V peak differential on both channels
vip inip_s cm dc 0 sin(0 0.125 7.5meg)
vin inin_s cm dc 0 sin(0 -0.125 7.5meg)
vqp inqp_s cm dc 0 sin(0 0.125 7.5meg 0 0 -90)
vqn inqn_s cm dc 0 sin(0 -0.125 7.5meg 0 0 -90)

.control
set wr_singlescale
set wr_vecnames
save inip_s inin_s inqp_s inqn_s outip outin outqp outqn
* 2 ns is 67 points a cycle; against 1 ns it moves the lag by 0.045 deg (about 0.03 LSB) and
* takes two thirds of the time (design notes)
tran 1n 0.9u 0 2n
let in_i = v(inip_s) - v(inin_s)
let out_i = v(outip) - v(outin)
let in_q = v(inqp_s) - v(inqn_s)
let out_q = v(outqp) - v(outqn)
let outp_i = v(outip)
let outn_i = v(outin)
let outp_q = v(outqp)
let outn_q = v(outqn)
wrdata tone in_i out_i outp_i outn_i in_q out_q outp_q outn_q
.endc
.end
