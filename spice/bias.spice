.subckt bias ibias ib1 ib2 ib3 ib4 vdd vss
r1 vdd vss 1meg
.ends
