opamp block testbench: one opamp in the lowpass int1 integrator loop, with its bias

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {vdd*11/29}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib ib2 ib3 ib4 vdd 0 bias
rib2 vdd ib2 10k
rib3 vdd ib3 10k
rib4 vdd ib4 10k
vidd vdd vdda 0

* trim code, the same on the Miller capacitors and on Cf
.param code=14
.param cf = {1.875p + code*44.35f}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
vb4 b4 0 {bit4*vdd}
vb3 b3 0 {bit3*vdd}
vb2 b2 0 {bit2*vdd}
vb1 b1 0 {bit1*vdd}
vb0 b0 0 {bit0*vdd}
vb4b b4b 0 {(1 - bit4)*vdd}
vb3b b3b 0 {(1 - bit3)*vdd}
vb2b b2b 0 {(1 - bit2)*vdd}
vb1b b1b 0 {(1 - bit1)*vdd}
vb0b b0b 0 {(1 - bit0)*vdd}
* The input common mode can be raised above the loop's own for the headroom run.
vshift shift 0 0
eshp inpd inp shift 0 1
eshn innd inn shift 0 1
xdut inpd innd outp outn vcm ib b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdda 0 opamp

* loop probes
* The differential loop is broken at the outputs with a Tian probe (series voltage and shunt current
* injection, both antisymmetric). The probes carry no signal outside the loop-gain runs.
vtp outp loadp dc 0 ac 0
vtn outn loadn dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

* next-stage loads (altered to the polyphase int2 case later)
rlp loadp vcm 2.5k
rln loadn vcm 2.5k
clp loadp 0 1p
cln loadn 0 1p
xnextp vdd loadp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
xnextn vdd loadn vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6

* integrator feedback and summing nodes
cfp loadp rzp {cf}
rzp rzp sump 450
cfn loadn rzn {cf}
rzn rzn sumn 450
rsp sump vcm 2.1k
rsn sumn vcm 2.1k
csp sump 0 0.3p
csn sumn 0 0.3p
rswp sump inn 1m
rswn sumn inp 1m

* DC feedback, open above a few mHz
ldcp loadp sump 1meg
ldcn loadn sumn 1meg
ldcip loadp inn 1meg
ldcin loadn inp 1meg

* open-loop drive, connected only for the gain and noise runs
vin vind 0 dc 0 ac 0
einp vinp vcm vind 0 0.5
einn vinn vcm vind 0 -0.5
cinp vinp inp 1e-18
cinn vinn inn 1e-18

* common-mode current error, into both stage-1 outputs
vskew skew 0 0
gskewp 0 xdut.d1p skew 0 1u
gskewn 0 xdut.d1n skew 0 1u

* common-mode loop break
* A 1 F capacitor forces cmfb for AC only, so the DC point stays closed-loop. The run is repeated with
* the sense node avg grounded for AC, which removes the error amplifier's return current.
vfcm fcm 0 dc 0 ac 0
cfcm fcm xdut.cmfb 1e-18
cavg xdut.avg 0 1e-18

.nodeset v(outp)={vdd*11/29} v(outn)={vdd*11/29} v(inp)={vdd*11/29} v(inn)={vdd*11/29}

* start-up state: outputs and inputs at VDD, stage-1 outputs and cmfb at ground
.ic v(outp)={vdd} v(outn)={vdd} v(inp)={vdd} v(inn)={vdd} v(xdut.d1p)=0 v(xdut.d1n)=0 v(xdut.cmfb)=0

.control
save outp outn inpd innd vcm xdut.d1p xdut.d1n vidd#branch vtp#branch vfcm#branch inoise_spectrum onoise_spectrum

* operating point
op
let idd_ma = 1e3*i(vidd)
let stage1_cm_v = (v(xdut.d1p) + v(xdut.d1n))/2
let cm_error_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
let iout_p_ua = 1e6*@m.xdut.xmoutp.msky130_fd_pr__nfet_01v8[id]
let iout_n_ua = 1e6*@m.xdut.xmoutn.msky130_fd_pr__nfet_01v8[id]
let pair_margin_mv = 1e3*(abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[vdsat]))
let out_vdsat_mv = 1e3*@m.xdut.xmoutp.msky130_fd_pr__nfet_01v8[vdsat]
print idd_ma stage1_cm_v cm_error_mv iout_p_ua iout_n_ua pair_margin_mv out_vdsat_mv

* correction against a current-ratio error: 1 uA more into both stage-1 outputs
* DC sweeps start each point from the last, where a fresh operating point would not converge.
dc vskew 0 1 1
let out_cm_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
let cm_shift_mv_per_ua = out_cm_mv[1] - out_cm_mv[0]
print cm_shift_mv_per_ua

* tail headroom with the input common mode 50 mV above vcm
dc vshift 0 50m 10m
let input_cm_shift_mv = 1e3*((v(inpd)[5] + v(innd)[5])/2 - v(vcm)[5])

* The devices hold the state of the sweep's last point.
let margin_tail = abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let margin_cma = abs(@m.xdut.xmcmtaila.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmcmtaila.msky130_fd_pr__pfet_01v8[vdsat])
let margin_cmb = abs(@m.xdut.xmcmtailb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmcmtailb.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_main_mv = 1e3*margin_tail
let tail_margin_cma_mv = 1e3*margin_cma
let tail_margin_cmb_mv = 1e3*margin_cmb
let tail_margin_mv = 1e3*min(margin_tail, min(margin_cma, margin_cmb))
let tail_vsd_mv = 1e3*abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vds])
let tail_vdsat_mv = 1e3*abs(@m.xdut.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let pair_vsg_mv = 1e3*abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[vgs])
print tail_vsd_mv tail_vdsat_mv pair_vsg_mv
print input_cm_shift_mv tail_margin_main_mv tail_margin_cma_mv tail_margin_cmb_mv tail_margin_mv

* open-loop gain with the feedback network as load
alter @rswp[resistance] = 1e12
alter @rswn[resistance] = 1e12
alter @cinp[capacitance] = 1
alter @cinn[capacitance] = 1
alter @vin[acmag] = 1
ac dec 20 1 10g
let gain_db = db(v(outp) - v(outn))
meas ac dc_gain_db find gain_db at=10
meas ac ugf_hz when gain_db=0 cross=last
let ugf_mhz = ugf_hz/1e6

* GBW as gain times frequency at 10 MHz, on the -20 dB/decade slope, which is what the
* integrators see near 7.5 MHz; the crossover also carries the nulling zero's lift.
let gain_mag = mag(v(outp) - v(outn))
meas ac gain_10meg find gain_mag at=10meg
let gbw_mhz = 10*gain_10meg
print gbw_mhz ugf_mhz

* input noise at 1 MHz
noise v(outp,outn) vin lin 1 1meg 1meg
let noise_nv = 1e9*inoise_spectrum
print noise_nv
alter @vin[acmag] = 0
alter @rswp[resistance] = 1m
alter @rswn[resistance] = 1m
alter @cinp[capacitance] = 1e-18
alter @cinn[capacitance] = 1e-18

* differential loop gain, lowpass int1 then polyphase int2
let polyphase = 0
foreach case lp pp
  if polyphase
    alter @rsp[resistance] = 22k
    alter @rsn[resistance] = 22k
    alter @rlp[resistance] = 40k
    alter @rln[resistance] = 40k
  end
  alter @vtp[acmag] = 1
  alter @vtn[acmag] = 1
  alter @vtn[acphase] = 180
  ac dec 20 1k 10g
  let vx = v(outp)
  let ix = i(vtp)
  set vplot = $curplot
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 1
  alter @itn[acmag] = 1
  alter @itn[acphase] = 180
  ac dec 20 1k 10g
  let vxi = {$vplot}.vx
  let ixv = {$vplot}.ix
  let loop = -1/(1 - 1/(2*(ixv*v(outp) - vxi*i(vtp)) + vxi + i(vtp)))
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac fc_{$case}_hz when loop_db=0 cross=last
  meas ac ph_{$case}_raw find loop_ph when loop_db=0 cross=last
  let pm_{$case}_deg = 180 + ph_{$case}_raw - 360*floor((loop_ph[0] + 180)/360)
  print pm_{$case}_deg
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  alter @itn[acphase] = 0
  alter @vtn[acphase] = 0
  let polyphase = 1
end
alter @rsp[resistance] = 2.1k
alter @rsn[resistance] = 2.1k
alter @rlp[resistance] = 2.5k
alter @rln[resistance] = 2.5k

* common-mode loop gain, broken at cmfb: T = i(free)/i(no return) - 1
alter @cfcm[capacitance] = 1
alter @vfcm[acmag] = 1
ac dec 20 1k 10g
let i_free = i(vfcm)
set fplot = $curplot
alter @cavg[capacitance] = 1
ac dec 20 1k 10g
let i_ret = {$fplot}.i_free
let cmloop = i_ret/i(vfcm) - 1
let cm_db = db(cmloop)
let cm_ph = 180/pi*cph(cmloop)
meas ac fc_cm_hz when cm_db=0 cross=last
meas ac ph_cm_raw find cm_ph when cm_db=0 cross=last
let pm_cm_deg = 180 + ph_cm_raw - 360*floor((cm_ph[0] + 180)/360)
print pm_cm_deg
alter @cavg[capacitance] = 1e-18
alter @vfcm[acmag] = 0
alter @cfcm[capacitance] = 1e-18

* start-up from VDD as a follower, the DC paths shorted
alter @ldcp[inductance] = 1n
alter @ldcn[inductance] = 1n
alter @ldcip[inductance] = 1n
alter @ldcin[inductance] = 1n
tran 2n 5u
let out_cm = (v(outp) + v(outn))/2
meas tran startup_cm_v find out_cm at=5u
let startup_cm_error_mv = 1e3*(startup_cm_v - v(vcm)[0])
print startup_cm_error_mv
.endc

.end
