* offset weights and pair linearity: operating point of the schematic opamp for the model
.include spice/bias.spice
.include spice/opamp.spice

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {vdd*11/29}
ibias vdd ibias 10u
rbias vdd ibias 10meg
xbias ibias ib ib2 ib3 ib4 vdd 0 bias
rib2 vdd ib2 10k
rib3 vdd ib3 10k
rib4 vdd ib4 10k

* unity DC feedback, crossed as in the integrators; the Miller arrays carry no DC
xdut inp inn outp outn vcm ib 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 opamp
vfbp outp inn 0
vfbn outn inp 0

.nodeset v(outp)={vdd*11/29} v(outn)={vdd*11/29}

.control
op
let gm_pair = @m.xdut.xminp.msky130_fd_pr__pfet_01v8[gm]
let gds_pair = @m.xdut.xminp.msky130_fd_pr__pfet_01v8[gds]
let id_pair = abs(@m.xdut.xminp.msky130_fd_pr__pfet_01v8[id])
let gm_load = @m.xdut.xmloadp.msky130_fd_pr__nfet_01v8[gm]
let id_load = abs(@m.xdut.xmloadp.msky130_fd_pr__nfet_01v8[id])
let v_deg = v(xdut.degp)
print gm_pair gds_pair id_pair gm_load id_load v_deg
.endc
.end
