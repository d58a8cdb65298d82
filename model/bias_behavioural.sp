* ----------------------------------------------------------------------------
* bias_behavioural.sp    behavioural bias currents
* ----------------------------------------------------------------------------

.subckt bias en ivco icp ibuf vdd vss ivco=100u icp=83.33u ibuf=50u
Bon   on   vss  V = 0.5*(1 + tanh(30*(V(en,vss)/V(vdd,vss) - 0.5)))
Bvco  vdd  ivco I = {ivco}*V(on,vss)
Bcp   vdd  icp  I = {icp}*V(on,vss)
Bbuf  vdd  ibuf I = {ibuf}*V(on,vss)
.ends bias
