* ----------------------------------------------------------------------------
* coil_pi.sp    centre-tapped 2 nH coil, pi model
* ----------------------------------------------------------------------------
* The kit has no inductor model, so the coil is ideal L, R and C. Each half is
* 1 nH with no mutual coupling, so p to n is 2 nH. The substrate capacitance
* returns to ct, which is vdd and an AC ground, because vss is not a port.
*
* The winding is top metal, so its resistance takes the kit's met5
* coefficients (SKY130 ngspice device models, resistors, generic met5
* resistor: TC1 3.5e-3/K and TC2 -7.5e-7/K^2 about 30 C). It rises by 33 %
* from 30 C to 125 C and falls by 24 % at -40 C.

.subckt coil_pi p n ct

.model coil_met5 r tc1=3.5e-3 tc2=-7.5e-7 tnom=30

* winding halves
Lp    p   mp   1n                 $ half of 2 nH differential
Rp    mp  ct   coil_met5 r=2.031  $ 2.010 ohm at 27 C, Q = 2*pi*3.2G*2n/4.02 = 10
Ln    n   mn   1n                 $ half of 2 nH differential
Rn    mn  ct   coil_met5 r=2.031  $ 2.010 ohm at 27 C, Q = 10 at 3.2 GHz

* substrate shunt
Csp   p   ct   50f      $ 100 fF estimate for a 200 um top-metal coil, half each end
Csn   n   ct   50f      $ 100 fF estimate for a 200 um top-metal coil, half each end

.ends coil_pi
