switches block testbench: tgate, ctrl, trim_cap and vcm_ref

vdd vdd 0 {vdd}
vref vdd_ref 0 {vdd}
vcm cm 0 {vdd*11/29}

* Reference
xref vcm_out vdd_ref 0 vcm_ref

* Pins through 1 kohm, 1 ns edges for the settling run
vmode mode_pin 0 dc 0 pwl(0 0 5n 0 6n {vdd} 50n {vdd} 51n 0)
rmode mode_pin mode 1k
vtrim4 trim4_pin 0 dc 0 pwl(0 0 5n 0 6n {vdd} 50n {vdd} 51n 0)
rtrim4 trim4_pin trim4 1k
vtrim3 trim3_pin 0 dc 0 pwl(0 0 5n 0 6n {vdd} 50n {vdd} 51n 0)
rtrim3 trim3_pin trim3 1k
vtrim2 trim2_pin 0 dc 0 pwl(0 0 5n 0 6n {vdd} 50n {vdd} 51n 0)
rtrim2 trim2_pin trim2 1k
vtrim1 trim1_pin 0 dc 0 pwl(0 0 5n 0 6n {vdd} 50n {vdd} 51n 0)
rtrim1 trim1_pin trim1 1k
vtrim0 trim0_pin 0 dc 0 pwl(0 0 5n 0 6n {vdd} 50n {vdd} 51n 0)
rtrim0 trim0_pin trim0 1k
xctrl mode trim4 trim3 trim2 trim1 trim0 pp ppb b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd 0 ctrl

* Loads on the drives
xload1 cm cm pp ppb vdd 0 tgate
xload2 cm cm pp ppb vdd 0 tgate
xload3 cm cm pp ppb vdd 0 tgate
xload4 cm cm pp ppb vdd 0 tgate
xload5 cm cm pp ppb vdd 0 tgate
xload6 cm cm pp ppb vdd 0 tgate
xload7 cm cm pp ppb vdd 0 tgate
xload8 cm cm pp ppb vdd 0 tgate
xload9 cm cm pp ppb vdd 0 tgate
xload10 cm cm pp ppb vdd 0 tgate
xload11 cm cm pp ppb vdd 0 tgate
xload12 cm cm pp ppb vdd 0 tgate
xload13 cm cm pp ppb vdd 0 tgate
xload14 cm cm pp ppb vdd 0 tgate
xload15 cm cm pp ppb vdd 0 tgate
xload16 cm cm pp ppb vdd 0 tgate
xload17 cm cm pp ppb vdd 0 tgate
xload18 cm cm pp ppb vdd 0 tgate
xload19 cm cm pp ppb vdd 0 tgate
xload20 cm cm pp ppb vdd 0 tgate
xload21 cm cm pp ppb vdd 0 tgate
xload22 cm cm pp ppb vdd 0 tgate
xload23 cm cm pp ppb vdd 0 tgate
xload24 cm cm pp ppb vdd 0 tgate
xload25 cm cm pp ppb vdd 0 tgate
xload26 cm cm pp ppb vdd 0 tgate
xload27 cm cm pp ppb vdd 0 tgate
xload28 cm cm pp ppb vdd 0 tgate
xload29 cm cm pp ppb vdd 0 tgate
xload30 cm cm pp ppb vdd 0 tgate
xload31 cm cm pp ppb vdd 0 tgate
xload32 cm cm pp ppb vdd 0 tgate
xload33 cm cm pp ppb vdd 0 tgate
xload34 cm cm pp ppb vdd 0 tgate
xload35 cm cm pp ppb vdd 0 tgate
xload36 cm cm pp ppb vdd 0 tgate
xload37 cm cm pp ppb vdd 0 tgate
xload38 cm cm pp ppb vdd 0 tgate
xload39 cm cm pp ppb vdd 0 tgate
xload40 cm cm pp ppb vdd 0 tgate
xload41 cm cm pp ppb vdd 0 tgate
xload42 cm cm pp ppb vdd 0 tgate
xload43 cm cm pp ppb vdd 0 tgate
xload44 cm cm pp ppb vdd 0 tgate
xload45 cm cm pp ppb vdd 0 tgate
xload46 cm cm pp ppb vdd 0 tgate
xload47 cm cm pp ppb vdd 0 tgate
xload48 cm cm pp ppb vdd 0 tgate
xload49 cm cm pp ppb vdd 0 tgate
xload50 cm cm pp ppb vdd 0 tgate
xload51 cm cm pp ppb vdd 0 tgate
xload52 cm cm pp ppb vdd 0 tgate
xload53 cm cm pp ppb vdd 0 tgate
xload54 cm cm pp ppb vdd 0 tgate
xload55 cm cm pp ppb vdd 0 tgate
xload56 cm cm pp ppb vdd 0 tgate
xload57 cm cm pp ppb vdd 0 tgate
xload58 cm cm pp ppb vdd 0 tgate
xload59 cm cm pp ppb vdd 0 tgate
xload60 cm cm pp ppb vdd 0 tgate
cw_pp pp 0 100f $ wire load
cw_ppb ppb 0 100f $ wire load
cw_b4 b4 0 50f $ wire load
cw_b4b b4b 0 50f $ wire load
cw_b3 b3 0 50f $ wire load
cw_b3b b3b 0 50f $ wire load
cw_b2 b2 0 50f $ wire load
cw_b2b b2b 0 50f $ wire load
cw_b1 b1 0 50f $ wire load
cw_b1b b1b 0 50f $ wire load
cw_b0 b0 0 50f $ wire load
cw_b0b b0b 0 50f $ wire load

* Measured Cf, seven more on the bit drives
vout out 0 dc {vdd*11/29} ac 1
vx x 0 {vdd*11/29}
xcf out x b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd 0 trim_cap
xcf2 cm cm b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd 0 trim_cap
xcf3 cm cm b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd 0 trim_cap
xcf4 cm cm b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd 0 trim_cap
xcf5 cm cm b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd 0 trim_cap
xcf6 cm cm b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd 0 trim_cap
xcf7 cm cm b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd 0 trim_cap
xcf8 cm cm b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd 0 trim_cap

* Unit tgate, on-resistance
vron_a ron_a 0 {vdd*11/29}
vron_b ron_b 0 {vdd*11/29+1m}
xron ron_a ron_b vdd 0 vdd 0 tgate

* Unit tgate, capacitance at b when on and when off
vcon con_b 0 dc {vdd*11/29} ac 1
rcon con_a cm 1g
xcon con_a con_b vdd 0 vdd 0 tgate
vcoff coff_b 0 dc {vdd*11/29} ac 1
rcoff coff_a cm 1g
xcoff coff_a coff_b 0 vdd vdd 0 tgate

.control
option noinit
save pp ppb b4 b3 b2 b1 b0 b4b b3b b2b b1b b0b vdd vcm_out out xcf.plate4
save vref#branch vron_b#branch vcon#branch vcoff#branch vx#branch

* Drive settling: every pin rises at 5 ns and falls at 50 ns
tran 0.1n 100n
let vsup = v(vdd)[0]
set vs = $&vsup
let hi = 0.9*vsup
let lo = 0.1*vsup

* A missed crossing leaves 1 s and shows as a huge settling time. The raw
* times go to /dev/null to keep them out of the figures.
let t_pp_r = 1
let t_ppb_f = 1
let t_b4_r = 1
let t_b4b_f = 1
let t_pp_f = 1
let t_ppb_r = 1
let t_b4_f = 1
let t_b4b_r = 1
meas tran t_pp_r when v(pp)=$&hi rise=1 > /dev/null
meas tran t_ppb_f when v(ppb)=$&lo fall=1 > /dev/null
meas tran t_b4_r when v(b4)=$&hi rise=1 > /dev/null
meas tran t_b4b_f when v(b4b)=$&lo fall=1 > /dev/null
meas tran t_pp_f when v(pp)=$&lo fall=1 > /dev/null
meas tran t_ppb_r when v(ppb)=$&hi rise=1 > /dev/null
meas tran t_b4_f when v(b4)=$&lo fall=1 > /dev/null
meas tran t_b4b_r when v(b4b)=$&hi rise=1 > /dev/null
let settle = t_pp_r - 5n
foreach t t_ppb_f t_b4_r t_b4b_f
  if $t - 5n gt settle
    let settle = $t - 5n
  end
end
foreach t t_pp_f t_ppb_r t_b4_f t_b4b_r
  if $t - 50n gt settle
    let settle = $t - 50n
  end
end
let ctrl_settle_ns = 1e9*settle
print ctrl_settle_ns

* Static levels, mode 1 and trim 10110
alter vmode dc = $vs
alter vtrim4 dc = $vs
alter vtrim3 dc = 0
alter vtrim2 dc = $vs
alter vtrim1 dc = $vs
alter vtrim0 dc = 0
op
let hi = 0.9*$vs
let lo = 0.1*$vs
let bad = (v(pp) lt hi) + (v(ppb) gt lo)
let bad = bad + (v(b4) lt hi) + (v(b3) gt lo) + (v(b2) lt hi) + (v(b1) lt hi) + (v(b0) gt lo)
let bad = bad + (v(b4b) gt lo) + (v(b3b) lt hi) + (v(b2b) gt lo) + (v(b1b) gt lo) + (v(b0b) lt hi)
set bad_first = $&bad

let tgate_ron_ohm = 1m/abs(i(vron_b))
let vcm_v = v(vcm_out)
let vcm_ratio = vcm_v/$vs
let vcm_ua = -1e6*i(vref)
print tgate_ron_ohm vcm_v vcm_ratio vcm_ua

* Complement pattern, mode 0 and trim 01001
alter vmode dc = 0
alter vtrim4 dc = 0
alter vtrim3 dc = $vs
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = $vs
op
let hi = 0.9*$vs
let lo = 0.1*$vs
let bad = (v(pp) gt lo) + (v(ppb) lt hi)
let bad = bad + (v(b4) gt lo) + (v(b3) lt hi) + (v(b2) gt lo) + (v(b1) gt lo) + (v(b0) lt hi)
let bad = bad + (v(b4b) lt hi) + (v(b3b) gt lo) + (v(b2b) lt hi) + (v(b1b) lt hi) + (v(b0b) gt lo)
let ctrl_ok = (bad + $bad_first) eq 0
print ctrl_ok

* Cf at code 0, with the unit tgate capacitance
alter vmode dc = $vs
alter vtrim3 dc = 0
alter vtrim0 dc = 0
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let cf_code0_pf = 1e12*abs(imag(i(vx)))/w
let tgate_con_ff = 1e15*abs(imag(i(vcon)))/w
let tgate_coff_ff = 1e15*abs(imag(i(vcoff)))/w
print cf_code0_pf tgate_con_ff tgate_coff_ff

* Code 14
alter vtrim3 dc = $vs
alter vtrim2 dc = $vs
alter vtrim1 dc = $vs
ac lin 1 1meg 1meg
let cf_code14_pf = 1e12*abs(imag(i(vx)))/(2*pi*real(frequency))
print cf_code14_pf

* Code 31. The MSB switch drop over the MSB capacitor drop gives its time constant.
alter vtrim4 dc = $vs
alter vtrim0 dc = $vs
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let cf_code31_pf = 1e12*abs(imag(i(vx)))/w
let msb_tau_ns = 1e9*abs(v(xcf.plate4))/(w*abs(v(out) - v(xcf.plate4)))
print cf_code31_pf msb_tau_ns
.endc

.end
