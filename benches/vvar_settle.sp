vvar_settle varactor bias settling from power-up
* ----------------------------------------------------------------------------
* vvar_settle.sp    varactor tap settling after the supply comes up
* ----------------------------------------------------------------------------
.include ../circuits/coil_pi.sp
.include ../circuits/vco_core.sp
.include ../circuits/bias.sp

* supply ramp and enables
Vdd      vdd     0     pwl(0 0 1u {vdd})
Ren      vdd     en    1k
Voff     off     0     0

* bias feeding the core, oscillator tail off
Xbias    en      ivco  icp   ibuf vvar vdd 0                bias
Xvco     outp    outn  vtune vvar off off off off ivco off vdd 0  vco_core
Xcoil    outp    outn  vdd                                  coil_pi
Vtune    vtune   0     0.85
Cw_vvar  vvar    0     20f
Cw_ivco  ivco    0     20f
Rloadcp  icp     0     10k
Rloadbf  ibuf    0     10k

.control
set num_threads=1
option method=trap
tran 0.5u 500u 0 0.5u
let supply = v(vdd)[length(v(vdd)) - 1]
meas tran f3_end find v(xvco.f3) at=495u
meas tran f2_end find v(xvco.f2) at=495u
meas tran f1_end find v(xvco.f1) at=495u
let f3_low = f3_end - 3m
let f2_low = f2_end - 3m
let f1_low = f1_end - 3m
meas tran t3 when v(xvco.f3)=f3_low rise=1
meas tran t2 when v(xvco.f2)=f2_low rise=1
meas tran t1 when v(xvco.f1)=f1_low rise=1
let vvar_settle_us = max(max(t3, t2), t1) * 1e6
print vvar_settle_us
.endc
.end
