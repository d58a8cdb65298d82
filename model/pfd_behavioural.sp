* ----------------------------------------------------------------------------
* pfd_behavioural.sp    smooth behavioural phase-frequency detector
* ----------------------------------------------------------------------------
* Each flip-flop is a 1 fF state node charged by a B-source, so the edge
* timing comes from the integrator and not from an event queue. The arm node
* is set while its clock is low and cleared once the output has fired, which
* makes the output respond to rising edges only.

.subckt pfd ref fb up upb dn dnb en vdd vss tau=5p trst=60p gain=30 rout=100

* input levels, 0 to 1
Bref  r    vss  V = 0.5*(1 + tanh({gain}*(V(ref,vss)/V(vdd,vss) - 0.5)))
Bfb   f    vss  V = 0.5*(1 + tanh({gain}*(V(fb,vss)/V(vdd,vss) - 0.5)))
Ben   e    vss  V = 0.5*(1 + tanh({gain}*(V(en,vss)/V(vdd,vss) - 0.5)))

* up flip-flop
Carmu armu vss  1f
Barmu vss  armu I = 1f/{tau}*((1 - V(r,vss))*(1 - V(armu,vss))
+                   - 0.5*(1 + tanh(20*(V(qu,vss) - 0.5)))*V(armu,vss))
Cqu   qu   vss  1f
Bqu   vss  qu   I = 1f/{tau}*(V(r,vss)*V(e,vss)*0.5*(1 + tanh(20*(V(armu,vss) - 0.5)))*(1 - V(qu,vss))
+                   - (0.5*(1 + tanh(20*(V(rst,vss) - 0.5))) + 1 - V(e,vss) + 1e-4)*V(qu,vss))

* down flip-flop
Carmd armd vss  1f
Barmd vss  armd I = 1f/{tau}*((1 - V(f,vss))*(1 - V(armd,vss))
+                   - 0.5*(1 + tanh(20*(V(qd,vss) - 0.5)))*V(armd,vss))
Cqd   qd   vss  1f
Bqd   vss  qd   I = 1f/{tau}*(V(f,vss)*V(e,vss)*0.5*(1 + tanh(20*(V(armd,vss) - 0.5)))*(1 - V(qd,vss))
+                   - (0.5*(1 + tanh(20*(V(rst,vss) - 0.5))) + 1 - V(e,vss) + 1e-4)*V(qd,vss))

* delayed reset, no dead zone
Crst  rst  vss  1f
Brst  vss  rst  I = 1f/{trst}*(0.5*(1 + tanh(20*(V(qu,vss) - 0.5)))
+                   *0.5*(1 + tanh(20*(V(qd,vss) - 0.5))) - V(rst,vss))

* outputs
Bup   upi  vss  V = V(vdd,vss)*0.5*(1 + tanh(20*(V(qu,vss) - 0.5)))
Bupb  upbi vss  V = V(vdd,vss)*0.5*(1 - tanh(20*(V(qu,vss) - 0.5)))
Bdn   dni  vss  V = V(vdd,vss)*0.5*(1 + tanh(20*(V(qd,vss) - 0.5)))
Bdnb  dnbi vss  V = V(vdd,vss)*0.5*(1 - tanh(20*(V(qd,vss) - 0.5)))
Rup   upi  up   {rout}
Rupb  upbi upb  {rout}
Rdn   dni  dn   {rout}
Rdnb  dnbi dnb  {rout}
.ends pfd
