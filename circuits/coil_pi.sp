* ----------------------------------------------------------------------------
* coil_pi.sp    centre-tapped 2 nH coil, pi model
* ----------------------------------------------------------------------------
* The kit has no inductor model, so the coil is ideal L, R and C. Each half is
* 1 nH with no mutual coupling, so p to n is 2 nH. The substrate capacitance
* returns to ct, which is vdd and an AC ground, because vss is not a port.

.subckt coil_pi p n ct

* winding halves
Lp    p   mp   1n       $ half of 2 nH differential
Rp    mp  ct   2.01     $ 4.02 ohm in all, Q = 2*pi*3.2G*2n/4.02 = 10
Ln    n   mn   1n       $ half of 2 nH differential
Rn    mn  ct   2.01     $ 4.02 ohm in all, Q = 10 at 3.2 GHz

* substrate shunt
Csp   p   ct   50f      $ 100 fF estimate for a 200 um top-metal coil, half each end
Csn   n   ct   50f      $ 100 fF estimate for a 200 um top-metal coil, half each end

.ends coil_pi
