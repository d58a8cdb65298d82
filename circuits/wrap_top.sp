* ----------------------------------------------------------------------------
* wrap_top.sp    WRAP analog top level
* ----------------------------------------------------------------------------
* Wire loads are estimates: 0.2 fF per um of route, 5 fF for a short local
* net, 10 fF on each oscillator output, 20 fF on fb, pump output, control
* voltage and bias lines.

.subckt wrap_top ref clk_out fb b0 b1 b2 b3 t0 t1 t2 t3 p0 p1 p2 p3
+ force offp offn hold en_bias en_vco en_buf en_pfd en_cp div_rst vdd vss

* ----------------------------------------------------------------------------
* Oscillator and buffer
* ----------------------------------------------------------------------------
Xvco    outp outn vtune var_f1 var_f2 var_f3 var_t1 b0 b1 b2 b3 ivco en_vco vdd vss vco_core
Xcoil   outp outn vdd                                          coil_pi
Xbuf    outp outn clk_out ckb ibuf en_buf vdd vss              cml2cmos

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* div32 runs from ckb, which rests high in standby, so every stage holds
* reset with its clock high and draws no current
Xdiv    ckb fb div_rst vdd vss                                 div32

* ----------------------------------------------------------------------------
* Detector, pump and filter
* ----------------------------------------------------------------------------
Xpfd    ref fb up upb dn dnb en_pfd vdd vss                    pfd
Xcp     up upb dn dnb t0 t1 t2 t3 p0 p1 p2 p3 force offp offn hold
+       icp en_cp cpout vdd vss                                cp
Xlf     cpout vtune vss                                        loop_filter

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Xbias   en_bias ivco icp ibuf vdd vss                          bias
Xvbias  var_f1 var_f2 var_f3 var_t1 vdd vss                    varactor_bias

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_outp     outp     vss  10f
Cw_outn     outn     vss  10f
Cw_clk_out  clk_out  vss  5f
Cw_ckb      ckb      vss  5f
Cw_fb       fb       vss  20f
Cw_up       up       vss  5f
Cw_upb      upb      vss  5f
Cw_dn       dn       vss  5f
Cw_dnb      dnb      vss  5f
Cw_cpout    cpout    vss  20f
Cw_vtune    vtune    vss  20f
Cw_ivco     ivco     vss  20f
Cw_icp      icp      vss  20f
Cw_ibuf     ibuf     vss  20f
Cw_var_f1   var_f1   vss  20f
Cw_var_f2   var_f2   vss  20f
Cw_var_f3   var_f3   vss  20f
Cw_var_t1   var_t1   vss  20f

.ends wrap_top
