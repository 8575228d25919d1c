* bench fixture: supply, bias, pins, source impedance, loads and the macro

* bias current
iib vdd ibias 10u
rib vdd ibias 10meg

* control pins through 1 kOhm, following the supply
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
emode moded 0 vdd 0 {mode}
et4 trim4d 0 vdd 0 {bit4}
et3 trim3d 0 vdd 0 {bit3}
et2 trim2d 0 vdd 0 {bit2}
et1 trim1d 0 vdd 0 {bit1}
et0 trim0d 0 vdd 0 {bit0}
rmode moded mode 1k
rt4 trim4d trim4 1k
rt3 trim3d trim3 1k
rt2 trim2d trim2 1k
rt1 trim1d trim1 1k
rt0 trim0d trim0 1k

* input common mode follows vcm, 1 kOhm source impedance per side
ecm cm 0 vcm 0 1
rsip inip_s inip 1k
rsin inin_s inin 1k
rsqp inqp_s inqp 1k
rsqn inqn_s inqn 1k

* macro
xdut inip inin inqp inqn outip outin outqp outqn vcm ibias mode
+ trim4 trim3 trim2 trim1 trim0 vdd 0 siamesebiquad

* next stage: 1 pF and a 50/0.15 PMOS pair per output
clip outip 0 1p
clin outin 0 1p
clqp outqp 0 1p
clqn outqn 0 1p
xmli tli outip 0 vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmli2 tli outin 0 vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmlq tlq outqp 0 vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
xmlq2 tlq outqn 0 vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6
itli vdd tli 200u
itlq vdd tlq 200u
