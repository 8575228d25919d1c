.subckt opamp inp inn outp outn vcm ib vdd vss
r1 vdd vss 1meg
.ends
