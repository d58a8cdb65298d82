vvar_settle varactor tap settling from power-up
* ----------------------------------------------------------------------------
* vvar_settle.sp    varactor tap settling after the supply comes up
* ----------------------------------------------------------------------------
.include ../circuits/coil_pi.sp
.include ../circuits/varactor_bias.sp
.include ../circuits/vco_core.sp

* supply ramp
Vdd      vdd     0     pwl(0 0 1u {vdd})
Voff     off     0     0

* taps loaded by the core, oscillator tail off
Xvbias   f1      f2    f3    t1   vdd 0                     varactor_bias
Xvco     outp    outn  vtune f1 f2 f3 t1 off off off off iref off vdd 0  vco_core
Xcoil    outp    outn  vdd                                  coil_pi
Vtune    vtune   0     0.85
Cw_f1    f1      0     20f
Cw_f2    f2      0     20f
Cw_f3    f3      0     20f
Cw_t1    t1      0     20f
Cw_iref  iref    0     20f

.control
set num_threads=1
option method=trap
tran 0.5u 500u 0 0.5u
meas tran f3_end find v(f3) at=495u
meas tran f2_end find v(f2) at=495u
meas tran f1_end find v(f1) at=495u
let f3_low = f3_end - 3m
let f2_low = f2_end - 3m
let f1_low = f1_end - 3m
meas tran settle_f3 when v(f3)=f3_low rise=1
meas tran settle_f2 when v(f2)=f2_low rise=1
meas tran settle_f1 when v(f1)=f1_low rise=1
let vvar_settle_us = max(max(settle_f3, settle_f2), settle_f1) * 1e6
print vvar_settle_us
.endc
.end
