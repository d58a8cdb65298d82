* ----------------------------------------------------------------------------
* cp_behavioural.sp    behavioural charge pump with output range
* ----------------------------------------------------------------------------

.subckt cp up upb dn dnb t0 t1 t2 t3 p0 p1 p2 p3 force offp offn hold iref en out vdd vss
+ iunit=83.33u vmin=0.35 vmax=1.35 edge=0.03 voff=0.225 gforce=10m rhold=360k rref=6k

* code bits, 0 to 1
Bt0   k0   vss  V = 0.5*(1 + tanh(30*(V(t0,vss)/V(vdd,vss) - 0.5)))
Bt1   k1   vss  V = 0.5*(1 + tanh(30*(V(t1,vss)/V(vdd,vss) - 0.5)))
Bt2   k2   vss  V = 0.5*(1 + tanh(30*(V(t2,vss)/V(vdd,vss) - 0.5)))
Bt3   k3   vss  V = 0.5*(1 + tanh(30*(V(t3,vss)/V(vdd,vss) - 0.5)))
Bp    tap  vss  V = V(vdd,vss)*(0.25 + 0.47/15*(
+                   0.5*(1 + tanh(30*(V(p0,vss)/V(vdd,vss) - 0.5)))
+                 + 2*0.5*(1 + tanh(30*(V(p1,vss)/V(vdd,vss) - 0.5)))
+                 + 4*0.5*(1 + tanh(30*(V(p2,vss)/V(vdd,vss) - 0.5)))
+                 + 8*0.5*(1 + tanh(30*(V(p3,vss)/V(vdd,vss) - 0.5)))))
Bctl  ctl  vss  V = 0.5*(1 + tanh(30*(V(en,vss)/V(vdd,vss) - 0.5)))
Bfrc  frc  vss  V = 0.5*(1 + tanh(30*(V(force,vss)/V(vdd,vss) - 0.5)))
Bhld  hld  vss  V = 0.5*(1 + tanh(30*(V(hold,vss)/V(vdd,vss) - 0.5)))
Boff  off  vss  V = {voff}*(0.5*(1 + tanh(30*(V(offp,vss)/V(vdd,vss) - 0.5)))
+                   - 0.5*(1 + tanh(30*(V(offn,vss)/V(vdd,vss) - 0.5))))

* unit current reference load
Rref  iref vss  {rref}

* switched sources, cut off smoothly at the range ends
Bpump vss  out  I = {iunit}*(8 + V(k0,vss) + 2*V(k1,vss) + 4*V(k2,vss))*(1 + V(k3,vss))*V(ctl,vss)*(
+                   0.5*(1 + tanh(30*(V(up,vss)/V(vdd,vss) - 0.5)))
+                   *0.5*(1 + tanh(({vmax} - V(out,vss))/{edge}))
+                 - 0.5*(1 + tanh(30*(V(dn,vss)/V(vdd,vss) - 0.5)))
+                   *0.5*(1 + tanh((V(out,vss) - {vmin})/{edge})))

* force and hold
Bforc vss  out  I = {gforce}*V(frc,vss)*(V(tap,vss) + V(off,vss) - V(out,vss))
Bhold vss  out  I = V(hld,vss)*(V(tap,vss) - V(out,vss))/{rhold}
.ends cp
