* ----------------------------------------------------------------------------
* loop_filter_behavioural.sp    third-order filter of ideal R and C
* ----------------------------------------------------------------------------

.subckt loop_filter in out vss r1=2.7k c1=160p c2=5.7p r3=1.3k c3=1.7p
R1  in   zero  {r1}
C1  zero  vss  {c1}
C2  in   vss  {c2}
R3  in   out  {r3}
C3  out  vss  {c3}
.ends loop_filter
