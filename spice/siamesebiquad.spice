* siamesebiquad: I/Q pair of Tow-Thomas biquads with complex-integrator coupling
.subckt siamesebiquad inip inin inqp inqn outip outin outqp outqn vcm ibias mode
+ trim4 trim3 trim2 trim1 trim0 vdd vss rc=32004

* support blocks
xctrl mode trim4 trim3 trim2 trim1 trim0 pp ppb b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss ctrl
xbias ibias ibi1 ibi2 ibq1 ibq2 vdd vss bias
xvcm vcm vdd vss vcm_ref

* channels
xchi inip inin outip outin o1ip o1in s1ip s1in s2ip s2in vcm ibi1 ibi2 pp ppb b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss channel
xchq inqp inqn outqp outqn o1qp o1qn s1qp s1qn s2qp s2qn vcm ibq1 ibq2 pp ppb b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vss channel

* complex coupling: I takes +Q, Q takes -I, so the passband sits at +2 MHz
.param l_rc = {(rc - 221)/230.7 - 0.247}
* int1 I from Q
xrc1ip o1qp mc1ip vss sky130_fd_pr__res_high_po w=1.41 l={l_rc}
xsc1ip mc1ip s1ip pp ppb vdd vss tgate
xrc1in o1qn mc1in vss sky130_fd_pr__res_high_po w=1.41 l={l_rc}
xsc1in mc1in s1in pp ppb vdd vss tgate
* int1 Q from -I
xrc1qp o1in mc1qp vss sky130_fd_pr__res_high_po w=1.41 l={l_rc}
xsc1qp mc1qp s1qp pp ppb vdd vss tgate
xrc1qn o1ip mc1qn vss sky130_fd_pr__res_high_po w=1.41 l={l_rc}
xsc1qn mc1qn s1qn pp ppb vdd vss tgate
* int2 I from Q
xrc2ip outqp mc2ip vss sky130_fd_pr__res_high_po w=1.41 l={l_rc}
xsc2ip mc2ip s2ip pp ppb vdd vss tgate
xrc2in outqn mc2in vss sky130_fd_pr__res_high_po w=1.41 l={l_rc}
xsc2in mc2in s2in pp ppb vdd vss tgate
* int2 Q from -I
xrc2qp outin mc2qp vss sky130_fd_pr__res_high_po w=1.41 l={l_rc}
xsc2qp mc2qp s2qp pp ppb vdd vss tgate
xrc2qn outip mc2qn vss sky130_fd_pr__res_high_po w=1.41 l={l_rc}
xsc2qn mc2qn s2qn pp ppb vdd vss tgate

* wire loads, control fan-out
cwpp pp vss 100f
cwppb ppb vss 100f
cwb4 b4 vss 60f
cwb3 b3 vss 60f
cwb2 b2 vss 60f
cwb1 b1 vss 60f
cwb0 b0 vss 60f
cwb4b b4b vss 60f
cwb3b b3b vss 60f
cwb2b b2b vss 60f
cwb1b b1b vss 60f
cwb0b b0b vss 60f
.ends siamesebiquad
