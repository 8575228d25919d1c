* startup: output common mode after a supply ramp, and from every opamp output at VDD
.include spice/integrator.spice
.include spice/channel.spice
.include spice/siamesebiquad.spice
.param mode=0 code=14 latched=0
.include benches/fixture.spice

* 10 us supply ramp, or the supply already up for the latched start
vdd vdd 0 pwl(0 {latched*vdd} 10u {vdd})

* inputs at the common mode
vip inip_s cm 0
vin inin_s cm 0
vqp inqp_s cm 0
vqn inqn_s cm 0

* The latched start puts every opamp output at VDD and the summing nodes near it, with the
* first-stage outputs and cmfb at 0, the state the plain ramp need not visit.
.ic v(outip)={latched*vdd} v(outin)={latched*vdd} v(outqp)={latched*vdd} v(outqn)={latched*vdd}
.ic v(xdut.o1ip)={latched*vdd} v(xdut.o1in)={latched*vdd} v(xdut.o1qp)={latched*vdd} v(xdut.o1qn)={latched*vdd}
.ic v(xdut.s1ip)={latched*0.85*vdd} v(xdut.s1in)={latched*0.85*vdd} v(xdut.s1qp)={latched*0.85*vdd} v(xdut.s1qn)={latched*0.85*vdd}
.ic v(xdut.s2ip)={latched*0.85*vdd} v(xdut.s2in)={latched*0.85*vdd} v(xdut.s2qp)={latched*0.85*vdd} v(xdut.s2qn)={latched*0.85*vdd}

.control
save vcm outip outin outqp outqn xdut.o1ip xdut.o1in xdut.o1qp xdut.o1qn
let worst = 0
foreach polyphase 0 1
  foreach latched 0 1
    alterparam mode = $polyphase
    alterparam latched = $latched
    reset
    tran 10n 40u 0 20n uic
    meas tran vref find v(vcm) at=40u > /dev/null
    meas tran c1i find v(xdut.o1ip) at=40u > /dev/null
    meas tran c1in find v(xdut.o1in) at=40u > /dev/null
    meas tran c2i find v(outip) at=40u > /dev/null
    meas tran c2in find v(outin) at=40u > /dev/null
    meas tran c1q find v(xdut.o1qp) at=40u > /dev/null
    meas tran c1qn find v(xdut.o1qn) at=40u > /dev/null
    meas tran c2q find v(outqp) at=40u > /dev/null
    meas tran c2qn find v(outqn) at=40u > /dev/null
    meas tran start max v(outip) from=0 to=5n > /dev/null
    let errors = abs(vector(4))
    let errors[0] = abs((c1i + c1in)/2 - vref)
    let errors[1] = abs((c2i + c2in)/2 - vref)
    let errors[2] = abs((c1q + c1qn)/2 - vref)
    let errors[3] = abs((c2q + c2qn)/2 - vref)
    let error_mv = 1000*vecmax(errors)
    echo "start_mode{$polyphase}_latched{$latched}_v = $&start"
    echo "cm_error_mode{$polyphase}_latched{$latched}_mv = $&error_mv"
    if error_mv > worst
      let worst = error_mv
    end
  end
end
let cm_error_mv = worst
print cm_error_mv
.endc
.end
