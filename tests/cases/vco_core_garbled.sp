* ----------------------------------------------------------------------------
* vco_core_garbled.sp    core netlist with a broken size
* ----------------------------------------------------------------------------
.subckt vco_core outp outn tail vss
XM1    outp  outn  tail  vss  sky130_fd_pr__nfet_01v8 w=7#2 l=0.15 nf=16
.ends vco_core
