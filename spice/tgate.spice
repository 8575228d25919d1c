* tgate: unit transmission gate for mode and Rc switches

.subckt tgate a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 250 ohm at vcm at slow_cold
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off near vcm, so kept small, and keeps the switch conducting if a node is pulled toward vdd
.ends tgate
