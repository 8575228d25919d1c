* startup: output common mode after a supply ramp and after a common-mode kick
.include spice/integrator.spice
.include spice/channel.spice
.include spice/siamesebiquad.spice
.param mode=0 code=14
.include benches/fixture.spice

* 10 us supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})

* inputs pulled to vdd from 42 us to 44 us, the state that could latch every output high
vkick kick 0 pwl(0 0 42u 0 42.001u 1 44u 1 44.001u 0)
bdrive drive 0 v = v(kick) > 0.5 ? v(vdd) : v(cm)
vip inip_s drive 0
vin inin_s drive 0
vqp inqp_s drive 0
vqn inqn_s drive 0

.control
save vcm outip outin outqp outqn xdut.o1ip xdut.o1in xdut.o1qp xdut.o1qn
let worst = 0
foreach run lowpass polyphase
  if $run eq polyphase
    alterparam mode = 1
    reset
  end
  tran 10n 80u 0 20n uic
  foreach at 40u 80u
    meas tran vref find v(vcm) at=$at
    meas tran c1i find v(xdut.o1ip) at=$at
    meas tran c1in find v(xdut.o1in) at=$at
    meas tran c2i find v(outip) at=$at
    meas tran c2in find v(outin) at=$at
    meas tran c1q find v(xdut.o1qp) at=$at
    meas tran c1qn find v(xdut.o1qn) at=$at
    meas tran c2q find v(outqp) at=$at
    meas tran c2qn find v(outqn) at=$at
    let errors = abs(vector(4))
    let errors[0] = abs((c1i + c1in)/2 - vref)
    let errors[1] = abs((c2i + c2in)/2 - vref)
    let errors[2] = abs((c1q + c1qn)/2 - vref)
    let errors[3] = abs((c2q + c2qn)/2 - vref)
    let error_mv = 1000*vecmax(errors)
    echo "cm_error_{$run}_{$at}_mv = $&error_mv"
    if error_mv > worst
      let worst = error_mv
    end
  end
end
let cm_error_mv = worst
print cm_error_mv
.endc
.end
