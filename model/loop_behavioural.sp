* WRAP behavioural loop at tt, started in lock with fb 1 ns late
* ----------------------------------------------------------------------------
* loop_behavioural.sp    all-behavioural loop settling from 1 ns
* ----------------------------------------------------------------------------
* Run from the project root after make model. Wire loads follow the top
* level (20 fF on fb, pump output and control voltage).

.include model/pfd_behavioural.sp
.include model/cp_behavioural.sp
.include model/loop_filter_behavioural.sp

.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Vref   refs 0  pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Rref   refs ref 100
Cw_ref ref  0  5f

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------
* phase0 puts the first fb edge at 3 ns, 1 ns after the reference edge
.model wrap_vco_model wrap_vco f0=3.2e9 v0=0.85 kvco=120e6 kvco2=0 ndiv=32
+ phase0=-9.1 amp=0.6 sharp=4 sharp_fb=100 cin=20f
Nvco  outp outn fb vtune vdd 0 wrap_vco_model
Xpfd  ref fb up upb dn dnb vdd vdd 0 pfd
Xcp   up upb dn dnb 0 0 0 vdd 0 0 0 0 0 0 0 0 iref vdd cpout vdd 0 cp
Xlf   cpout vtune 0 loop_filter
Iref  vdd iref 83.33u

Cw_fb     fb    0 20f
Cw_cpout  cpout 0 20f
Cw_vtune  vtune 0 20f
Cw_outp   outp  0 10f
Cw_outn   outn  0 10f
Cw_up     up    0 5f
Cw_upb    upb   0 5f
Cw_dn     dn    0 5f
Cw_dnb    dnb   0 5f

.ic v(cpout)=0.85 v(vtune)=0.85 v(xlf.zero)=0.85

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
pre_osdi build/model/wrap_vco.osdi
set num_threads=1
set wr_singlescale
option method=trap
tran 6.25p 3u 0 6.25p
wrdata build/loop_behavioural.dat v(ref) v(fb) v(outp,outn) v(cpout) v(xlf.zero) v(vtune)
rusage totcputime
.endc
.end
