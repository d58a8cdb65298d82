cml2cmos standby clamp with the input driven
* ----------------------------------------------------------------------------
* buf_enable.sp    cml2cmos outputs and current with en low
* ----------------------------------------------------------------------------
.include ../circuits/cml2cmos.sp
.include ../circuits/tspc_div2.sp
.include ../circuits/div32.sp

.param fin = 3.2e9
.param amp = 0.5
.param toff = 2n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Bias is parked in standby, so iref carries no current
Vbuf     vdd_buf  0        {vdd}
Vdiv     vdd_div  0        {vdd}
Vctl     vdd_ctl  0        {vdd}
Iref     vdd_buf  iref     0

* ----------------------------------------------------------------------------
* Tank-like differential source at full amplitude
* ----------------------------------------------------------------------------
Vsp      sp       0        sin({vdd} {amp} {fin} 0 0 0)
Vsn      sn       0        sin({vdd} {amp} {fin} 0 0 180)
Rsp      sp       inp      200
Rsn      sn       inn      200
Cw_inp   inp      0        10f
Cw_inn   inn      0        10f

* ----------------------------------------------------------------------------
* Control drivers
* ----------------------------------------------------------------------------
* en falls at toff while the buffer runs; rst is held high as in standby
Venn     enn      0        pwl(0 0 {toff} 0 {toff + 50p} {vdd})
XMpen    en       enn      vdd_ctl  vdd_ctl  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMnen    en       enn      0        0        sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_en    en       0        20f
XMprst   rst      0        vdd_ctl  vdd_ctl  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMnrst   rst      0        0        0        sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_rst   rst      0        20f

* ----------------------------------------------------------------------------
* Buffer and loads
* ----------------------------------------------------------------------------
Xbuf     inp inn ck ckb iref en vdd_buf 0 cml2cmos
Cclk_out ck       0        50f
Cw_ck    ck       0        5f
Cw_ckb   ckb      0        5f
Xdiv     ckb fb rst vdd_div 0 div32
Cw_fb    fb       0        20f

Vsupply  ref      0        {vdd}
Rsupply  ref      0        1meg

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=trap
tran 6.25p 12n 0 6.25p
let supply = v(ref)[0]
meas tran ck_run_max max v(ck) from=1n to=2n
meas tran ck_max  max v(ck)  from=6n to=12n
meas tran ckb_min min v(ckb) from=6n to=12n
meas tran i_buf   avg i(Vbuf) from=6n to=12n
meas tran i_div   avg i(Vdiv) from=6n to=12n
let ck_high_pct = ck_max / supply * 100
let ckb_low_pct = ckb_min / supply * 100
let ck_running_pct = ck_run_max / supply * 100
let i_buf_standby_ua = -i_buf * 1e6
let i_div_standby_ua = -i_div * 1e6
print ck_running_pct ck_high_pct ckb_low_pct i_buf_standby_ua i_div_standby_ua
.endc
.end
