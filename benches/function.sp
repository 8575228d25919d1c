* function: image attenuation and lowpass corner at the nominal code
.include spice/integrator.spice
.include spice/channel.spice
.include spice/siamesebiquad.spice
.param mode=1 code=14
.include benches/fixture.spice
vdd vdd 0 {vdd}

* quadrature drive, Q lags I
vip inip_s cm dc 0 ac 0.5 0
vin inin_s cm dc 0 ac 0.5 180
vqp inqp_s cm dc 0 ac 0.5 -90
vqn inqn_s cm dc 0 ac 0.5 90

.control
set wr_singlescale
set wr_vecnames
save outip outin outqp outqn

* polyphase, signal side
ac dec 100 100k 30meg
let hi = v(outip) - v(outin)
let hq = v(outqp) - v(outqn)
wrdata polyphase_pos hi hq

* polyphase, image side
alter vqp acphase = 90
alter vqn acphase = -90
ac dec 100 100k 30meg
let hi = v(outip) - v(outin)
let hq = v(outqp) - v(outqn)
wrdata polyphase_neg hi hq

* lowpass
alterparam mode = 0
reset
alter vqp acphase = -90
alter vqn acphase = 90
ac dec 100 100k 30meg
let hi = v(outip) - v(outin)
let hq = v(outqp) - v(outqn)
wrdata lowpass hi hq
.endc
.end
