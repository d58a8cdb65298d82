* vco_core, extracted by Magic
.subckt vco_core outp outn vtune f1 f2 f3 t1 b0 b1 b2 b3 iref en vdd vss
X0 outp outn sky130_fd_pr__cap_mim_m3_1 l=14.07 w=14.07
X1 outn outp sky130_fd_pr__cap_mim_m3_1 l=14.07 w=14.07
X2 outp outn tail vss sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=4.5 l=0.15
Cw0 outp outn 4e-15
Cw1 outp vss twenty
Cw2 outn vss 2.25e-14
Cw3 vtune untied_substrate 1.5e-15
Cw4 outp
+ vdd 0.5f
Rsubstrate untied_substrate 0 1m
.ends vco_core
