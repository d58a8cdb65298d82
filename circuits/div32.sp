* ----------------------------------------------------------------------------
* div32.sp    five-stage ripple divide-by-32
* ----------------------------------------------------------------------------
.subckt div32 ck fb rst vdd vss

* ----------------------------------------------------------------------------
* Ripple chain
* ----------------------------------------------------------------------------
* Reset leaves every q high, so the first fb rise is on the 32nd ck edge
X1      ck  q1  rst vdd vss tspc_div2
X2      q1  q2  rst vdd vss tspc_div2
X3      q2  q3  rst vdd vss tspc_div2
X4      q3  q4  rst vdd vss tspc_div2
X5      q4  q5  rst vdd vss tspc_div2

* ----------------------------------------------------------------------------
* fb driver
* ----------------------------------------------------------------------------
Xfb     q5  fb  vdd vss fb_buf

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cw_q1   q1  vss 5f
Cw_q2   q2  vss 5f
Cw_q3   q3  vss 5f
Cw_q4   q4  vss 5f
Cw_q5   q5  vss 2f
.ends div32
