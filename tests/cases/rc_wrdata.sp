RC lowpass with its corner at 1 MHz, source of the wrdata test files
vin in 0 dc 0 ac 1 sin(0 0.5 1meg)
r1 in out 1k
c1 out 0 159.155p

.control
set wr_singlescale
set wr_vecnames
tran 10n 4u 0 20n
wrdata rc_tran.txt v(in) v(out)
ac dec 5 100k 10meg
wrdata rc_ac.txt v(in) v(out)
.endc
.end
