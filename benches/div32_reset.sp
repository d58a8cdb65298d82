div32 reset release at 3.2 GHz behind cml2cmos
* ----------------------------------------------------------------------------
* div32_reset.sp    first fb edge after reset release
* ----------------------------------------------------------------------------
.include ../circuits/cml2cmos.sp
.include ../circuits/tspc_div2.sp
.include ../circuits/fb_buf.sp
.include ../circuits/div32.sp

.param fin  = 3.2e9
.param amp  = 0.2
.param trel = 4.95n

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vbuf     vdd_buf  0        {vdd}
Vdiv     vdd_div  0        {vdd}
Vctl     vdd_ctl  0        {vdd}
Ven      en       0        {vdd}
Iref     vdd_buf  iref     50u

* ----------------------------------------------------------------------------
* Tank-like differential source
* ----------------------------------------------------------------------------
Vsp      sp       0        sin({vdd} {amp} {fin} 0 0 0)
Vsn      sn       0        sin({vdd} {amp} {fin} 0 0 180)
Rsp      sp       inp      200
Rsn      sn       inn      200
Cw_inp   inp      0        10f
Cw_inn   inn      0        10f

* ----------------------------------------------------------------------------
* Reset driver
* ----------------------------------------------------------------------------
* Kit inverter gives rst a real edge; the release is placed off the ck grid
Vrstn    rstn     0        pwl(0 0 {trel} 0 {trel + 50p} {vdd})
XMprst   rst      rstn     vdd_ctl  vdd_ctl  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMnrst   rst      rstn     0        0        sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_rst   rst      0        20f

* ----------------------------------------------------------------------------
* Buffer, divider and loads
* ----------------------------------------------------------------------------
Xbuf     inp inn ck ckb iref en vdd_buf 0 cml2cmos
Cclk_out ck       0        50f
Cw_ck    ck       0        5f
Cw_ckb   ckb      0        5f
Xdiv     ckb fb rst vdd_div 0 div32
Cw_fb    fb       0        20f

* Detector input stand-in
XMpfb    fbo      fb       vdd_ctl  vdd_ctl  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMnfb    fbo      fb       0        0        sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cw_fbo   fbo      0        5f

* Mid-supply level for the measures, read back in the control block
Vhalf    half     0        {vdd/2}
Rhalf    half     0        1meg

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------
.control
set num_threads=1
option method=trap
tran 6.25p 37n 0 6.25p
let level = v(half)[0]
meas tran t_rel when v(rst)=$&level fall=1
meas tran t_fb1 when v(fb)=$&level rise=1 from=$&t_rel
meas tran t_fb2 when v(fb)=$&level rise=2 from=$&t_rel
meas tran t_fb3 when v(fb)=$&level rise=3 from=$&t_rel

* Two whole fb periods, so the average does not depend on phase
meas tran i_div avg i(Vdiv) from=$&t_fb1 to=$&t_fb3
meas tran i_buf avg i(Vbuf) from=$&t_fb1 to=$&t_fb3
meas tran i_hold avg i(Vdiv) from=2n to=4.5n
let release_to_fb_ns = (t_fb1 - t_rel) * 1e9
let fb_period_ns = (t_fb3 - t_fb2) * 1e9
let i_div32_ma = -i_div * 1e3
let i_buf_ma = -i_buf * 1e3
let i_div32_reset_ua = -i_hold * 1e6
print release_to_fb_ns fb_period_ns i_div32_ma i_buf_ma i_div32_reset_ua
set wr_singlescale
wrdata div32_reset.dat v(rst) v(ckb) v(xdiv.q1) v(xdiv.q2) v(xdiv.q3) v(xdiv.q4) v(fb)
.endc
.end
