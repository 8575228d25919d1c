* cm_mismatch: output common mode of the four opamps after a short supply ramp, for the mismatch samples
.include spice/integrator.spice
.include spice/channel.spice
.include spice/siamesebiquad.spice
.param mode=0 code=14
.include benches/fixture.spice

* 0.5 us supply ramp
vdd vdd 0 pwl(0 0 0.5u {vdd})

* inputs at the common mode
vip inip_s cm 0
vin inin_s cm 0
vqp inqp_s cm 0
vqn inqn_s cm 0

* at the default reltol (1e-3, about 0.6 mV on these nodes) the outputs wander by up to
* 2.6 mV from step to step at slow_cold and fail the 1 mV settling test below; at 1e-4 they
* hold within 0.15 mV from 2 to 8 us
.option reltol=1e-4

.control
save vcm outip outin outqp outqn xdut.o1ip xdut.o1in xdut.o1qp xdut.o1qn
tran 20n 2u 0 100n
meas tran vref find v(vcm) at=2u > /dev/null
meas tran c1i find v(xdut.o1ip) at=2u > /dev/null
meas tran c1in find v(xdut.o1in) at=2u > /dev/null
meas tran c2i find v(outip) at=2u > /dev/null
meas tran c2in find v(outin) at=2u > /dev/null
meas tran c1q find v(xdut.o1qp) at=2u > /dev/null
meas tran c1qn find v(xdut.o1qn) at=2u > /dev/null
meas tran c2q find v(outqp) at=2u > /dev/null
meas tran c2qn find v(outqn) at=2u > /dev/null

* settled: the last 0.5 us moves each output by under 1 mV
meas tran late_i find v(outip) at=1.5u > /dev/null
meas tran late_q find v(outqp) at=1.5u > /dev/null
let drift_mv = 1000*max(abs(c2i - late_i), abs(c2q - late_q))

let errors = vector(4)
let errors[0] = 1000*((c1i + c1in)/2 - vref)
let errors[1] = 1000*((c2i + c2in)/2 - vref)
let errors[2] = 1000*((c1q + c1qn)/2 - vref)
let errors[3] = 1000*((c2q + c2qn)/2 - vref)
let int1i_mv = errors[0]
let int2i_mv = errors[1]
let int1q_mv = errors[2]
let int2q_mv = errors[3]
let cm_error_mv = vecmax(abs(errors))
print int1i_mv int2i_mv int1q_mv int2q_mv drift_mv
if drift_mv < 1
  print cm_error_mv
else
  echo "cm_mismatch: outputs still moving at 2 us, no figure"
end
.endc
.end
