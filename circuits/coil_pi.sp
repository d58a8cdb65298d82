* ----------------------------------------------------------------------------
* coil_pi.sp    centre-tapped 2 nH coil, pi model
* ----------------------------------------------------------------------------
* The kit has no inductor model, so the coil is ideal L and C around the
* kit's met5 resistor (SKY130 ngspice device models, resistors, generic met5
* resistor). The winding therefore follows both temperature and the res
* corner. Each half is 1 nH with no mutual coupling, so p to n is 2 nH. The
* substrate capacitance returns to ct, which is vdd and an AC ground, because
* vss is not a port.
*
* ngspice ignores the model's tref, so its coefficients apply about 27 C, not
* 30 C. A half reads 2.010 ohm at tt and 27 C, 3.179 ohm at ss_hot (18 % over
* tt at 125 C) and 1.205 ohm at ff_cold (21 % under tt at -40 C).

.subckt coil_pi p n ct

* winding halves
Lp    p   mp   1n                                         $ half of 2 nH differential
Rp    mp  ct   sky130_fd_pr__res_generic_m5 w=10 l=724.3  $ 2.010 ohm, Q = 2*pi*3.2G*2n/4.02 = 10
Ln    n   mn   1n                                         $ half of 2 nH differential
Rn    mn  ct   sky130_fd_pr__res_generic_m5 w=10 l=724.3  $ 10 um wide, so width tolerance stays under 2 %

* substrate shunt
Csp   p   ct   50f                                        $ 100 fF estimate for a 200 um top-metal coil, half each end
Csn   n   ct   50f                                        $ 100 fF estimate for a 200 um top-metal coil, half each end

.ends coil_pi
