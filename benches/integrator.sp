* integrator: phase error at 7.5 MHz of the lowpass int2 integrator at every code, so that the
* code each corner trims to (the trimmed bench) can be read off
.include spice/integrator.spice
.param code=0
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
vdd vdd 0 {vdd}
iib vdd ibias 10u
rib vdd ibias 10meg
et4 trim4 0 vdd 0 {bit4}
et3 trim3 0 vdd 0 {bit3}
et2 trim2 0 vdd 0 {bit2}
et1 trim1 0 vdd 0 {bit1}
et0 trim0 0 vdd 0 {bit0}
vmode mode 0 0
xctrl mode trim4 trim3 trim2 trim1 trim0 pp ppb b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd 0 ctrl
xbias ibias ib ib2 ib3 ib4 vdd 0 bias
rb2 vdd ib2 100k
rb3 vdd ib3 100k
rb4 vdd ib4 100k
xvcm vcm vdd 0 vcm_ref

* differential drive around a buffered vcm through the lowpass Rw, 8.2 kOhm as 2 x 16.4 kOhm
* The buffer keeps the drive's return current out of vcm_ref, whose 21 kOhm would otherwise let
* the operating point settle with the outputs near ground at fast_hot.
vdrive drive 0 dc 0 ac 1
ecm cm 0 vcm 0 1
eip inp cm drive 0 0.5
ein inn cm drive 0 -0.5
xrp1 inp mp 0 sky130_fd_pr__res_high_po w=1.41 l=69.9
xrp2 inp mp 0 sky130_fd_pr__res_high_po w=1.41 l=69.9
xrn1 inn mn 0 sky130_fd_pr__res_high_po w=1.41 l=69.9
xrn2 inn mn 0 sky130_fd_pr__res_high_po w=1.41 l=69.9
xsp1 mp sp ppb pp vdd 0 tgate
xsp2 mp sp ppb pp vdd 0 tgate
xsp3 mp sp ppb pp vdd 0 tgate
xsp4 mp sp ppb pp vdd 0 tgate
xsn1 mn sn ppb pp vdd 0 tgate
xsn2 mn sn ppb pp vdd 0 tgate
xsn3 mn sn ppb pp vdd 0 tgate
xsn4 mn sn ppb pp vdd 0 tgate

* the polyphase Rw and the Rc switch hang off each summing node, open
xop1 vcm sp pp ppb vdd 0 tgate
xop2 vcm sp pp ppb vdd 0 tgate
xon1 vcm sn pp ppb vdd 0 tgate
xon2 vcm sn pp ppb vdd 0 tgate

xint sp sn outp outn vcm ib b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd 0 integrator

* DC servo only; 1 kH is open at 7.5 MHz
lsp outp sp 1k
lsn outn sn 1k

* next stage: int1 feedback resistors into a summing node at vcm, 1 pF and a PMOS pair gate
rlp outp cm 7.6k
rln outn cm 7.6k
clp outp 0 1p
cln outn 0 1p
xmlp tl outp 0 vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmln tl outn 0 vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
itl vdd tl 200u

.control
save outp outn inp inn
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  ac lin 1 7.5meg 7.5meg
  let h = (v(outp) - v(outn))/(v(inp) - v(inn))
  let error_mrad = 1000*(cph(h) - pi/2)
  echo "phase_error_code{$code}_mrad = $&error_mrad"
end
.endc
.end
