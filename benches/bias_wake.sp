bias ivco output at wake from standby
* ----------------------------------------------------------------------------
* bias_wake.sp    ivco settling after en rises
* ----------------------------------------------------------------------------
.include ../circuits/bias.sp

.param ton = 30u

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
* The bias core runs through standby, so the deck starts there and holds it
* for 30 us before en rises through a kit inverter pair.
Vdd      vdd      0        {vdd}
Vens     ens      0        pwl(0 {vdd} {ton} {vdd} {ton + 50p} 0)
XMpe1    enm      ens      vdd      vdd      sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMne1    enm      ens      0        0        sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_enm   enm      0        5f
Ren      enm      en       1k
Cw_en    en       0        20f

* ----------------------------------------------------------------------------
* Bias and its loads
* ----------------------------------------------------------------------------
* Each output feeds the diode that it feeds in wrap_top, through 20 fF of wire
Xbias    en ivco icp ibuf vdd 0 bias
Vivco    ivco     ivco_d   0
XMivco   ivco_d   ivco_d   0        0        sky130_fd_pr__nfet_01v8  w=5   l=0.3  ad=1.45  as=1.45  pd=10.58 ps=10.58
XMicp    icp      icp      0        0        sky130_fd_pr__nfet_01v8  w=5   l=0.3  ad=1.45  as=1.45  pd=10.58 ps=10.58
XMibuf   ibuf     ibuf     0        0        sky130_fd_pr__nfet_01v8  w=2   l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
Cw_ivco  ivco     0        20f
Cw_icp   icp      0        20f
Cw_ibuf  ibuf     0        20f

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
* The error is taken from 720 ns after en (ton + 720n) against the mean of
* the last 2 us, 10 us after en.
* Gear, because trap rang from step to step on the current into the diode
.control
set num_threads=1
option method=gear
tran 2n 42u 0 10n
meas tran i_final avg i(Vivco) from=40u to=42u
meas tran i_standby avg i(Vivco) from=28u to=29.9u
meas tran i_high max i(Vivco) from=30.72u to=42u
meas tran i_low min i(Vivco) from=30.72u to=42u
let ivco_error_pct = max(abs(i_high - i_final), abs(i_final - i_low)) / i_final * 100
let ivco_ua = i_final * 1e6
let ivco_standby_ua = abs(i_standby) * 1e6
print ivco_ua ivco_standby_ua ivco_error_pct
wrdata bias_wake.dat i(Vivco)
.endc
.end
