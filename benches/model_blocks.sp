* model blocks: opamp in its loop, unit resistor, trimmed capacitor, switch resistance and the capacitances the model adds
.param code=14
.param cf = {1.875p + code*44.35f}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {vdd*11/29}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib ib2 ib3 ib4 vdd 0 bias
rib2 vdd ib2 10k
rib3 vdd ib3 10k
rib4 vdd ib4 10k

* trim code, the same on the Miller capacitors as on Cf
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

* opamp with the lowpass int1 network as load; the next stage is the int2 summing node
xdut inp inn outp outn vcm ib b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd 0 opamp
rlp outp vcm 3k
rln outn vcm 3k
clp outp 0 1p
cln outn 0 1p
cfp outp rzp {cf}
rzp rzp sump 800
cfn outn rzn {cf}
rzn rzn sumn 800
rsp sump vcm 2.1k
rsn sumn vcm 2.1k
csp sump 0 0.3p
csn sumn 0 0.3p
rswp sump inn 1m
rswn sumn inp 1m

* DC feedback, open above a few mHz
ldcp outp sump 1meg
ldcn outn sumn 1meg
ldcip outp inn 1meg
ldcin outn inp 1meg

* open-loop drive, its current read at the inputs
vin vind 0 dc 0 ac 0
einp vinp vcm vind 0 0.5
einn vinn vcm vind 0 -0.5
cinp vinp inpx 1e-18
cinn vinn innx 1e-18
vsip inpx inp 0
vsin innx inn 0

.nodeset v(outp)={vdd*11/29} v(outn)={vdd*11/29} v(inp)={vdd*11/29} v(inn)={vdd*11/29}

* unit resistor, the lowpass input unit's length; its AC current also gives the kit's poly
* capacitance at one end
.param l_unit = 52.85
vr rtop 0 dc {vdd*11/29} ac 1
xr rtop 0 0 sky130_fd_pr__res_high_po w=1.41 l={l_unit}

* trim_cap at code 0 and code 31, both plates biased at vcm
* Cf is the current into the bus. The driven plate's current also charges the off plates and
* the switches to ground, which the integrator carries at its output, not in its feedback.
vhi hi 0 {vdd}
vc0 c0top vcm dc 0 ac 1
xc0 c0top c0bus 0 0 0 0 0 hi hi hi hi hi vdd 0 trim_cap
vc0bus c0bus vcm 0
vc31 c31top vcm dc 0 ac 1
xc31 c31top c31bus hi hi hi hi hi 0 0 0 0 0 vdd 0 trim_cap
vc31bus c31bus vcm 0

* the bus to ground at code 0, driven from the bus with the output held
vcx cxbus vcm dc 0 ac 1
xcx cxout cxbus 0 0 0 0 0 hi hi hi hi hi vdd 0 trim_cap
vcxout cxout vcm 0

* one switch off and one on, each seen from its summing-node side
vtoff toffb vcm dc 0 ac 1
xtoff toffa toffb 0 vdd vdd 0 tgate
vtoffa toffa vcm 0
vton tonb vcm dc 0 ac 1
xton tona tonb vdd 0 vdd 0 tgate

* one switch on at vcm, 10 uA through it
xsw swa swb vdd 0 vdd 0 tgate
vswa swa vcm 0
isw swb 0 dc 10u

.control
save outp outn inp inn swa swb rtop vsip#branch vr#branch vc0bus#branch vc31bus#branch vcx#branch vcxout#branch vtoff#branch vton#branch inoise_spectrum onoise_spectrum
op
let r_unit_ohm = v(rtop)/abs(i(vr))
let ron_ohm = (v(swa) - v(swb))/10u
print r_unit_ohm ron_ohm

* open-loop gain with the feedback network as load
alter @rswp[resistance] = 1e12
alter @rswn[resistance] = 1e12
alter @cinp[capacitance] = 1
alter @cinn[capacitance] = 1
alter @vin[acmag] = 1
ac dec 20 10 10g
let gain = v(outp) - v(outn)
let gain_mag = mag(gain)
let gain_ph = 180/pi*cph(gain)
meas ac dc_gain find gain_mag at=10
meas ac gain_10meg find gain_mag at=10meg
meas ac phase_10meg find gain_ph at=10meg
let cin_per_side = imag(i(vsip))/(2*pi*frequency*0.5)
meas ac cin_f find cin_per_side at=1meg
let c0 = mag(i(vc0bus))/(2*pi*frequency)
let c31 = mag(i(vc31bus))/(2*pi*frequency)
meas ac cf_code0_f find c0 at=1meg
meas ac cf_code31_f find c31 at=1meg
let cx = abs(imag(i(vcx)))/(2*pi*frequency) - abs(imag(i(vcxout)))/(2*pi*frequency)
let coff = abs(imag(i(vtoff)))/(2*pi*frequency)
let con = abs(imag(i(vton)))/(2*pi*frequency)
let cres = abs(imag(i(vr)))/(2*pi*frequency)
meas ac bus_code0_f find cx at=1meg
meas ac tgate_off_f find coff at=1meg
meas ac tgate_on_f find con at=1meg
meas ac res_end_f find cres at=1meg
print dc_gain gain_10meg phase_10meg cin_f cf_code0_f cf_code31_f bus_code0_f tgate_off_f tgate_on_f res_end_f

* the same with the polyphase network's far lighter resistive load
alter @rlp[resistance] = 43k
alter @rln[resistance] = 43k
alter @rsp[resistance] = 43k
alter @rsn[resistance] = 43k
ac dec 20 10 10g
let gain = v(outp) - v(outn)
let gain_mag = mag(gain)
let gain_ph = 180/pi*cph(gain)
meas ac dc_gain_pp find gain_mag at=10
meas ac gain_10meg_pp find gain_mag at=10meg
meas ac phase_10meg_pp find gain_ph at=10meg
print dc_gain_pp gain_10meg_pp phase_10meg_pp
alter @rlp[resistance] = 3k
alter @rln[resistance] = 3k
alter @rsp[resistance] = 2.1k
alter @rsn[resistance] = 2.1k

* input noise at 1 MHz
noise v(outp,outn) vin lin 1 1meg 1meg
let noise_v_rthz = inoise_spectrum
print noise_v_rthz
.endc
.end
