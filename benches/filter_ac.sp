filter_ac: loop filter impedance, zero and poles
* ----------------------------------------------------------------------------
* filter_ac.sp    loop filter impedance, zero and poles
* ----------------------------------------------------------------------------

.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* Filter in the loop
* ----------------------------------------------------------------------------
* Pump current into in, oscillator tuning input (0.3 pF) and wires on out
Iin       0      in_a   dc 0 ac 1
* 10 Gohm gives the floating node a DC path and is invisible above 1 kHz
Rdc       in_a   0      10G
Xloop     in_a   out_a  0     loop_filter
Xtune     out_a  0      sky130_fd_pr__cap_mim_m3_1 w=12.10 l=12.10
Cw_vctrl  in_a   0      20f
Cw_vtune  out_a  0      20f

* ----------------------------------------------------------------------------
* Element extraction
* ----------------------------------------------------------------------------
* in driven with out shorted gives R1, C1, C2; out driven with in shorted
* gives R3 and C3
Vdrive_in    in_b   0  dc 0 ac 1
Vshort_out   out_b  0  dc 0
Xshunt       in_b   out_b  0  loop_filter

Vdrive_out   out_c  0  dc 0 ac 1
Vshort_in    in_c   0  dc 0
Xseries      in_c   out_c  0  loop_filter

.control
set num_threads=1
* Low frequency, total capacitance at in
ac lin 1 1e3 1e3
let ctot = -imag(vdrive_in#branch) / (2*pi*1e3)

* 2 MHz, impedances and element values
ac lin 1 2e6 2e6
let omega = 2*pi*2e6
let zin = mag(v(in_a))
let ztr = mag(v(out_a))
let g3 = real(vshort_out#branch)
let r3 = 1/g3
let c3 = -imag(vdrive_out#branch) / omega
let g = (-real(vdrive_in#branch) - g3) / omega
let b = (-imag(vdrive_in#branch)) / omega
let ctotal = ac1.ctot
let x = (ctotal - b) / g
let c2 = b - g/x
let c1 = ctotal - c2
let r1 = x / (omega*c1)

* Zero and poles, third pole with the 0.3 pF tuning input
let fz = 1/(2*pi*r1*c1)
let fp2 = (c1 + c2)/(2*pi*r1*c1*c2)
let fp3 = 1/(2*pi*r3*(c3 + 0.3e-12))

* Results
let r1_kohm = r1/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let r3_kohm = r3/1e3
let c3_pf = c3*1e12
let fz_khz = fz/1e3
let fp2_mhz = fp2/1e6
let fp3_mhz = fp3/1e6
echo "zin_2mhz_ohm = $&zin"
echo "ztr_2mhz_ohm = $&ztr"
echo "fz_khz = $&fz_khz"
echo "fp2_mhz = $&fp2_mhz"
echo "fp3_mhz = $&fp3_mhz"
echo "r1_kohm = $&r1_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "r3_kohm = $&r3_kohm"
echo "c3_pf = $&c3_pf"
.endc

.end
