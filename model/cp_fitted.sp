* ----------------------------------------------------------------------------
* cp_fitted.sp    detector and pump mean current, fitted
* ----------------------------------------------------------------------------
* The detector's phase error comes from the oscillator model (perr, in ns),
* and the pump delivers its mean charge a reference cycle. Edge-shaped
* pulses were tried and lose 10 to 20 % of their charge at the time steps a
* long run can afford. Only the up side wakes slowly, as in the transistor
* pump, whose up mirror takes several times longer than its down side.

.subckt cp_fitted perr en_pfd t0 t1 t2 t3 p0 p1 p2 p3 force offp offn hold en out vdd vss
+ iunit=83.33u gain=0.8 zero=0 fref=100e6 vmin=0.35 vmax=1.35 voff=0.225
+ wake=0.7u edge=0.03 slope=16.7 gforce=10m rladder=360k rswitch=15k

* logic levels, 0 to 1
Bk0   k0   vss  V = 0.5*(1 + tanh({slope}*(V(t0,vss) - 0.5*V(vdd,vss))))
Bk1   k1   vss  V = 0.5*(1 + tanh({slope}*(V(t1,vss) - 0.5*V(vdd,vss))))
Bk2   k2   vss  V = 0.5*(1 + tanh({slope}*(V(t2,vss) - 0.5*V(vdd,vss))))
Bk3   k3   vss  V = 0.5*(1 + tanh({slope}*(V(t3,vss) - 0.5*V(vdd,vss))))
Bq0   q0   vss  V = 0.5*(1 + tanh({slope}*(V(p0,vss) - 0.5*V(vdd,vss))))
Bq1   q1   vss  V = 0.5*(1 + tanh({slope}*(V(p1,vss) - 0.5*V(vdd,vss))))
Bq2   q2   vss  V = 0.5*(1 + tanh({slope}*(V(p2,vss) - 0.5*V(vdd,vss))))
Bq3   q3   vss  V = 0.5*(1 + tanh({slope}*(V(p3,vss) - 0.5*V(vdd,vss))))
Bdet  det  vss  V = 0.5*(1 + tanh({slope}*(V(en_pfd,vss) - 0.5*V(vdd,vss))))
Ben   e    vss  V = 0.5*(1 + tanh({slope}*(V(en,vss) - 0.5*V(vdd,vss))))
Bfrc  f    vss  V = 0.5*(1 + tanh({slope}*(V(force,vss) - 0.5*V(vdd,vss))))
Bhld  h    vss  V = 0.5*(1 + tanh({slope}*(V(hold,vss) - 0.5*V(vdd,vss))))
Boff  off  vss  V = {voff}*(tanh({slope}*(V(offp,vss) - 0.5*V(vdd,vss)))
+                   - tanh({slope}*(V(offn,vss) - 0.5*V(vdd,vss))))/2

* pump current of the code, (8 + t[2:0]) x (1 + t3) units, with the gain
Bicp  icp  vss  V = {gain*iunit}*(8 + V(k0,vss) + 2*V(k1,vss) + 4*V(k2,vss))*(1 + V(k3,vss))

* preset tap at (8 + p)/32 of vdd
Btap  tap  vss  V = V(vdd,vss)*(8 + V(q0,vss) + 2*V(q1,vss) + 4*V(q2,vss) + 8*V(q3,vss))/32

* sources on with en and without force
Bon   on   vss  V = V(e,vss)*(1 - V(f,vss))

* up side wake, within 5 % of its current after the fitted wake time
Cwk   wk   vss  1f
Bwk   vss  wk   I = 1f*(V(on,vss)*(1 - V(wk,vss))*{log(20)/wake} - (1 - V(on,vss))*V(wk,vss)/1n)

* mean charge a cycle over the reference period, fb late pumps up
Bmean mean vss  V = V(det,vss)*(V(perr,vss)*1e-9 - {zero})*{fref}
Bpump vss  out  I = V(icp,vss)*V(on,vss)*(
+                   max(V(mean,vss), 0)*V(wk,vss)*0.5*(1 + tanh(({vmax} - V(out,vss))/{edge}))
+                 + min(V(mean,vss), 0)*0.5*(1 + tanh((V(out,vss) - {vmin})/{edge})))

* force through the amplifier, hold through the ladder and its switches
Bforc vss  out  I = {gforce}*V(f,vss)*(V(tap,vss) + V(off,vss) - V(out,vss))
Bhold vss  out  I = V(h,vss)*(V(tap,vss) - V(out,vss))
+                   /({rswitch} + {rladder}*V(tap,vss)/V(vdd,vss)*(1 - V(tap,vss)/V(vdd,vss)))
.ends cp_fitted
