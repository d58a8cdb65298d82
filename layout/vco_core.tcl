# ----------------------------------------------------------------------------
# vco_core.tcl    drawn oscillator core, placed and wired
# ----------------------------------------------------------------------------
# Coordinates are in um. The tank's axis is x = 0, the outp half lies at
# x < 0 and the outn half is its mirror image.

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# MOS total width, length and fingers, MIM and resistor width and length. A
# name without its half or bit sizes every such instance (XCb2 sizes XCb2p
# and XCb2n, XMbp sizes XMb0p to XMb3p).
array set size {
    XMref   {5    0.3 1}
    XMpass  {1   0.15 1}
    XMoff   {1   0.15 1}
    XMenp   {2   0.15 1}
    XMenn   {1   0.15 1}
    XMtail  {200 0.3  40}
    XM1     {72  0.15 16}
    XM2     {72  0.15 16}
    XCfixp  {13.3 13.3}
    XCfixn  {13.3 13.3}
    XMbp    {2   0.15 1}
    XMbn    {1   0.15 1}
    XCb0    {5.4  6.0}
    XCb1    {10.8 6.0}
    XCb2    {21.6 6.0}
    XCb3    {43.2 6.0}
    XSb0    {12  0.15 2}
    XSb1    {24  0.15 4}
    XSb2    {48  0.15 8}
    XSb3    {96  0.15 16}
    XRb     {0.35 40}
    XCc     {17.3 17.3}
    XV      {32  0.5  8}
    XRg     {0.35 50}
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
set capInner    13.7   ;# inner edge of the MIM columns
set capMax      17.3   ;# widest MIM unit that leaves the middle free
set topStrip    2.0    ;# width of the top plate contact
set spineX      13.0   ;# vss spines either side of the middle, 2 mA each
set switchStrap 1.2    ;# switch straps at the finger ends, off the other strips
set resX        33.5   ;# innermost resistor bar
set resPitch    2.5
set resBottom   20.5
set deviceY     24.0   ;# bank inverters and tail mirror
set rowBottom   28.5
set rowGap      1.6
set edge        43.5

# channel: rails, then one m2 track a net
set railVss {0.4 2.0}
set railVdd {2.6 4.0}
set trackY [dict create]
set y 5.0
foreach net {t1 en enb iref gtail b0 b1 b2 b3 vtune bb0 bb1 bb2 bb3 f1 f2 f3} {
    dict set trackY $net $y
    set y [expr {$y + 0.9}]
}
set ports {t1 en iref b0 b1 b2 b3 vtune f1 f2 f3}

# middle column lines, m3, from their tracks up to their rows
array set bundleX {gtail -2.5 b3 -1.5 b1 -0.5 b0 0.5 b2 1.5 vtune 2.5}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
units microns
snap internal
drc off
load vco_core -force

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um \
        [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

# via n over an area, with its two metals grown around it
array set viaMin  {1 0.26 2 0.28 3 0.32 4 1.18}
array set viaLow  {1 m1 2 m2 3 m3 4 m4}
array set viaHigh {1 m2 2 m3 3 m4 4 m5}
array set viaGrow {1 0.06 2 0.06 3 0.07 4 0.2}

proc via {n xa ya xb yb} {
    global viaLow viaHigh viaGrow
    set x1 [expr {min($xa,$xb)}]
    set x2 [expr {max($xa,$xb)}]
    set y1 [expr {min($ya,$yb)}]
    set y2 [expr {max($ya,$yb)}]
    set g $viaGrow($n)
    rect $viaLow($n)  [expr {$x1-$g}] [expr {$y1-$g}] [expr {$x2+$g}] [expr {$y2+$g}]
    rect $viaHigh($n) [expr {$x1-$g}] [expr {$y1-$g}] [expr {$x2+$g}] [expr {$y2+$g}]
    rect via$n $x1 $y1 $x2 $y2
}

# vias from metal a up to metal b, centred on (x, y)
proc stack {x y a b} {
    global viaMin
    for {set n $a} {$n < $b} {incr n} {
        set h [expr {$viaMin($n) / 2.0}]
        via $n [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
        if {$n > $a && $n < 4} {
            rect m$n [expr {$x-0.26}] [expr {$y-0.26}] [expr {$x+0.26}] [expr {$y+0.26}]
        }
    }
}

proc vline {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2
}

proc hline {layer y x1 x2 {w 0.4}} {
    rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]
}

proc label_port {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# place a kit generator's device with its origin at (x, y)
proc place {inst device params x y {orient ""}} {
    box values 0 0 0 0
    magic::gencell sky130::$device tmp_$inst {*}$params
    set cell [instance list celldef tmp_$inst]
    select cell tmp_$inst
    delete
    box position ${x}um ${y}um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $inst
    select clear
}

# ----------------------------------------------------------------------------
# MOS devices
# ----------------------------------------------------------------------------
# The generator draws one m1 strip on every source and drain, and gate pads
# above and below the fingers. Minimum-length fingers alternate their pads, so
# such a device gets a strap on both sides joined at its outer edge.

proc mos {inst device x y {orient ""} {key ""}} {
    global size mosGeom
    if {$key eq ""} {set key $inst}
    lassign $size($key) wTotal l nf
    set w [expr {double($wTotal) / $nf}]
    place $inst $device [list w $w l $l nf $nf] $x $y $orient
    set pitch [expr {($l == 0.15 && $nf > 1) ? 0.48 : $l + 0.29}]
    set pfet [string match *pfet* $device]
    set padOffset [expr {$pfet ? 0.205 : 0.16}]
    set ringOffset [expr {$pfet ? 0.83 : 0.785}]
    set mosGeom($inst) [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        top [expr {$y + $w/2 + $padOffset}] bottom [expr {$y - $w/2 - $padOffset}] \
        ringX [expr {$nf*$pitch/2 + 0.57}] ringY [expr {$y - $w/2 - $ringOffset}]]
}

proc geom {inst key} {
    global mosGeom
    return [dict get $mosGeom($inst) $key]
}

proc strip {inst i} {
    return [expr {[geom $inst x] + ($i - [geom $inst nf]/2.0) * [geom $inst pitch]}]
}

# source strips are the even ones, drains the odd ones
proc strap {inst parity x1 x2 {band 0}} {
    set y [geom $inst y]
    set w [geom $inst w]
    set inner [expr {$band > 0 ? $w/2 - 0.05 - $band : 0.3}]
    if {$w >= 1.5} {
        set span [expr {$parity ? [list [expr {$y+$inner}] [expr {$y+$w/2-0.05}]] \
                                : [list [expr {$y-$w/2+0.05}] [expr {$y-$inner}]]}]
    } else {
        set span [expr {$parity ? [list [expr {$y+0.19}] [expr {$y+0.45}]] \
                                : [list [expr {$y-0.45}] [expr {$y-0.19}]]}]
    }
    lassign $span y1 y2
    for {set i $parity} {$i <= [geom $inst nf]} {incr i 2} {
        set sx [strip $inst $i]
        rect m1 [expr {$sx-0.13}] [expr {$y1-0.06}] [expr {$sx+0.13}] [expr {$y2+0.06}]
        rect via1 [expr {$sx-0.13}] $y1 [expr {$sx+0.13}] $y2
    }
    rect m2 $x1 $y1 $x2 $y2
    return $span
}

# gate straps; a via up to m2 at each x in vias
proc gate {inst side vias} {
    set nf [geom $inst nf]
    set l [geom $inst l]
    set half [expr {max($l, 0.29)/2}]
    set g0 [expr {min(([strip $inst 0] + [strip $inst 1])/2 - $half, [geom $inst x] - 0.25)}]
    set g1 [expr {max(([strip $inst $nf] + [strip $inst [expr {$nf-1}]])/2 + $half, [geom $inst x] + 0.25)}]
    foreach x $vias {
        set g0 [expr {min($g0, $x-0.2)}]
        set g1 [expr {max($g1, $x+0.2)}]
    }
    set top [geom $inst top]
    set bottom [geom $inst bottom]
    set both [expr {$l == 0.15 && $nf > 1}]
    if {$both} {
        set edgeX [expr {$side < 0 ? [strip $inst 0] - 0.54 : [strip $inst $nf] + 0.54}]
        set g0 [expr {min($g0, $edgeX-0.1)}]
        set g1 [expr {max($g1, $edgeX+0.1)}]
        rect m1 [expr {$edgeX-0.1}] [expr {$bottom-0.23}] [expr {$edgeX+0.1}] [expr {$top+0.23}]
    }
    rect m1 $g0 $top $g1 [expr {$top+0.23}]

    # pads of short gates alone fall under the minimum m1 area
    if {$l < 0.5 || $side == 0} {
        rect m1 $g0 [expr {$bottom-0.23}] $g1 $bottom
    }
    if {$side == 0} {
        foreach x $vias {
            rect m1 [expr {$x-0.18}] [expr {$bottom-0.45}] [expr {$x+0.18}] $bottom
            rect via1 [expr {$x-0.13}] [expr {$bottom-0.40}] [expr {$x+0.13}] [expr {$bottom-0.14}]
            rect m2 [expr {$x-0.13}] [expr {$bottom-0.46}] [expr {$x+0.13}] [expr {$bottom-0.08}]
        }
        return [expr {$bottom-0.27}]
    }
    foreach x $vias {
        rect m1 [expr {$x-0.18}] $top [expr {$x+0.18}] [expr {$top+0.45}]
        rect via1 [expr {$x-0.13}] [expr {$top+0.14}] [expr {$x+0.13}] [expr {$top+0.40}]
        rect m2 [expr {$x-0.13}] [expr {$top+0.08}] [expr {$x+0.13}] [expr {$top+0.46}]
    }
    return [expr {$top+0.27}]
}

# substrate or well ring tied along its bottom side; holes leave room for vias
proc ring {inst {holes {}}} {
    set x [geom $inst x]
    set rx [geom $inst ringX]
    set ry [geom $inst ringY]
    set cuts [list [expr {$x-$rx+0.3}]]
    foreach h $holes {
        lappend cuts [expr {$h-0.7}] [expr {$h+0.7}]
    }
    lappend cuts [expr {$x+$rx-0.3}]
    foreach {a b} $cuts {
        rect mcon $a [expr {$ry-0.085}] $b [expr {$ry+0.085}]
        rect m1 [expr {$a-0.06}] [expr {$ry-0.115}] [expr {$b+0.06}] [expr {$ry+0.115}]
    }
    return $ry
}

# ----------------------------------------------------------------------------
# Small devices: pins dropped on m3 to the channel
# ----------------------------------------------------------------------------
# Source pin at x - 1, gate at x, drain at x + 1, so that three straight m3
# drops leave each device.
set drops {}

proc pin_drop {x y net} {
    global drops
    stack $x $y 2 3
    lappend drops [list $x $y $net]
}

proc small {inst device x key source gate drain well} {
    global deviceY
    mos $inst $device $x $deviceY "" $key
    lassign [strap $inst 0 [expr {$x-1.2}] [expr {[strip $inst 0]+0.18}]] s1 s2
    lassign [strap $inst 1 [expr {[strip $inst 1]-0.18}] [expr {$x+1.2}]] d1 d2
    rect m2 [expr {$x-1.2}] [expr {($s1+$s2)/2-0.2}] [expr {$x-0.8}] [expr {($s1+$s2)/2+0.2}]
    rect m2 [expr {$x+0.8}] [expr {($d1+$d2)/2-0.2}] [expr {$x+1.2}] [expr {($d1+$d2)/2+0.2}]
    pin_drop [expr {$x-1}] [expr {($s1+$s2)/2}] $source
    pin_drop [expr {$x+1}] [expr {($d1+$d2)/2}] $drain
    set gy [gate $inst 1 [list $x]]
    pin_drop $x $gy $gate
    set ry [ring $inst]
    lappend ::wellDrops [list $x $ry $well]
}

# ----------------------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------------------
# A cap wider than capMax is split into parallel units stacked upwards, with
# their bottom plates joined on m3. The generator puts the bottom plate's
# contact on a unit's right edge, and every unit is drawn with that edge
# facing the middle. The top plate is contacted along the same edge, so the
# fringe of its contact and of the output bus falls on the bottom plate and
# not on the substrate.

proc mim {inst key side y} {
    global size capInner capMax topStrip mimGeom
    lassign $size($key) w l
    set units [expr {int(ceil($w / $capMax - 1e-9))}]
    set unitW [expr {$w / $units}]
    set halfW [expr {($unitW + 1.86) / 2}]
    set x [expr {$side * ($capInner + $unitW + 0.2 - $halfW)}]
    set cover [format "-%.1f" [expr {100.0 * $topStrip / ($unitW - 0.4)}]]
    set pitch [expr {$l + 1.6}]
    set centres {}
    for {set k 0} {$k < $units} {incr k} {
        set yc [expr {$y + ($k - ($units-1)/2.0) * $pitch}]
        lappend centres $yc
        place ${inst}_$k sky130_fd_pr__cap_mim_m3_1 [list w $unitW l $l ccov $cover] $x $yc \
            [expr {$side > 0 ? "h" : ""}]
    }
    set inner [expr {$x - $side*$halfW}]
    if {$units > 1} {
        rect m3 $inner [expr {[lindex $centres 0]-$l/2}] [expr {$inner+$side*0.6}] \
            [expr {[lindex $centres end]+$l/2}]
    }
    set mimGeom($inst) [dict create inner $inner outer [expr {$x + $side*$halfW}] \
        l $l centres $centres]
}

proc cap {inst key} {
    global mimGeom
    return [dict get $mimGeom($inst) $key]
}

# the fixed capacitor's top plate meets the pair's m5 output strap
proc top_plate {inst side} {
    global capInner
    set l [cap $inst l]
    foreach yc [cap $inst centres] {
        set h [expr {max($l/2 - 0.8, 0.6)}]
        via 4 [expr {$side*($capInner+0.45)}] [expr {$yc-$h}] [expr {$side*($capInner+1.95)}] [expr {$yc+$h}]
    }
}

# ----------------------------------------------------------------------------
# Rows of the MIM columns and the middle
# ----------------------------------------------------------------------------
# each row is as tall as its stack of MIM units or its middle devices
proc stack_height {key} {
    global size capMax
    lassign $size($key) w l
    set units [expr {int(ceil($w / $capMax - 1e-9))}]
    return [expr {$units * ($l + 1.6) - 1.2}]
}

set rows {
    Cc3 XCc 6.0 Cc2 XCc 6.0 Cc1 XCc 6.0 Cb0 XCb0 8.6 Cb1 XCb1 8.6
    Cb2 XCb2 8.6 Cb3 XCb3 8.6 Cfix XCfixp 24.0
}
set y $rowBottom
foreach {name key middle} $rows {
    set h [expr {max([stack_height $key], $middle)}]
    set rowY($name) [expr {$y + $h/2}]
    set y [expr {$y + $h + $rowGap}]
}
set top [expr {$y - $rowGap}]
set tailY [expr {$rowY(Cfix) - 8.25}]
set pairY [expr {$tailY + 7.2}]

# Resistor bars stand in an outer column beside their caps, innermost first,
# so that no m3 riser from a cap crosses another. The end nearer the cap takes
# the riser to keep the plate node short. The far end sits on a node held by
# a bank inverter or a tap filter, and runs down to the channel on m1 or m4.
set gateBars  {Cc1 Cc2 Cc3}
set plateBars {Cb0 Cb1 Cb2 Cb3}
set plateBottom [expr {$rowY(Cb0) - 3.0}]

set bars {}
proc bar {inst key side column bottom riseY near track} {
    global size resX resPitch resBottom bars
    lassign $size($key) w l
    set x [expr {$side * ($resX + $column*$resPitch)}]
    set yc [expr {$bottom + $l/2 + 2.05}]
    place $inst sky130_fd_pr__res_high_po_0p35 [list w $w l $l guard 0] $x $yc
    set ends [list [expr {$yc - $l/2 - 1.0}] [expr {$yc + $l/2 + 1.0}]]
    set nearY [lindex $ends [expr {$near eq "top"}]]
    set farY  [lindex $ends [expr {$near ne "top"}]]
    stack $x $nearY 1 3
    vline m3 $x [expr {min($nearY, $riseY)-0.2}] [expr {max($nearY, $riseY)+0.2}]
    if {$near eq "top" && $bottom == $resBottom} {
        lappend bars [list $x $track m1]
    } else {
        set x4 [expr {$x + $side*1.25}]
        stack $x $farY 1 4
        hline m4 $farY $x $x4 0.6
        lappend bars [list $x4 $track m4 $farY]
    }
}

foreach side {-1 1} {
    set half [expr {$side < 0 ? "p" : "n"}]

    # coupling caps, varactor slices and gate resistors
    foreach k {1 2 3} {
        set y $rowY(Cc$k)
        mim XCc$k$half XCc $side $y
        set riseY [expr {$y + 1.6}]
        set column [lsearch $gateBars Cc$k]
        hline m3 $riseY [cap XCc$k$half outer] [expr {$side*($resX + $column*$resPitch)}]
        bar XRg$k$half XRg $side $column $resBottom $riseY top f$k

        set vx [expr {$side*5.2}]
        mos XV$k$half sky130_fd_pr__nfet_01v8_lvt $vx $y [expr {$side > 0 ? "h" : ""}] XV
        set gx [expr {$vx + $side*2.6}]
        set gy [gate XV$k$half 1 [list $gx]]
        stack $gx $gy 2 3
        hline m3 $gy [cap XCc$k$half inner] $gx
        set ry [ring XV$k$half]
        hline m1 $ry $vx [expr {$side*($spineX+0.9)}] 0.23
    }

    # band caps, their switches and plate resistors
    foreach i {0 1 2 3} {
        set y $rowY(Cb$i)
        set name [expr {$side < 0 ? "XCb${i}p" : "XCb${i}n"}]
        mim $name XCb$i $side $y
        set riseY [expr {$y + 1.6}]
        set column [lsearch $plateBars Cb$i]
        hline m3 $riseY [cap $name outer] [expr {$side*($resX + $column*$resPitch)}]
        bar XRb$i$half XRb $side $column $plateBottom $riseY \
            [expr {$i < 2 ? "bottom" : "top"}] bb$i
        set plateY [expr {$y - $side*2.0}]
        hline m3 $plateY [cap $name inner] [expr {$side*5.0}] 0.7
        stack [expr {$side*4.95}] $plateY 2 3
    }

    # fixed tank capacitor halves
    set name [expr {$side < 0 ? "XCfixp" : "XCfixn"}]
    set l [lindex $size($name) 1]
    mim $name $name $side [expr {$pairY + 11.7 - $l/2 - 0.14}]
    top_plate $name $side

    # Output bus. The top plate contacts are joined into one m4 column,
    # because an m5 bus over them extracts about 9 fF more to the substrate
    # a side.
    rect m4 [expr {$side*($capInner+0.2)}] $rowBottom [expr {$side*($capInner+2.2)}] $top
}

# ----------------------------------------------------------------------------
# Varactor tuning node
# ----------------------------------------------------------------------------
foreach k {1 2 3} {
    set y $rowY(Cc$k)
    foreach half {p n} {
        for {set i 0} {$i <= 8} {incr i} {
            set sx [strip XV$k$half $i]
            rect m1 [expr {$sx-0.13}] [expr {$y-1.96}] [expr {$sx+0.13}] [expr {$y-0.84}]
            rect via1 [expr {$sx-0.13}] [expr {$y-1.9}] [expr {$sx+0.13}] [expr {$y-0.9}]
        }
    }
    rect m2 [expr {[strip XV${k}p 0]-0.18}] [expr {$y-1.9}] [expr {[strip XV${k}n 8]+0.18}] [expr {$y-0.9}]
    stack $bundleX(vtune) [expr {$y-1.4}] 2 3
}
vline m3 $bundleX(vtune) [expr {[dict get $trackY vtune]-0.2}] [expr {$rowY(Cc1)+0.2}]

# ----------------------------------------------------------------------------
# Band switches
# ----------------------------------------------------------------------------
foreach i {0 1 2 3} {
    set y $rowY(Cb$i)
    mos XSb$i sky130_fd_pr__nfet_01v8_lvt 0 $y "" XSb$i
    set nf [geom XSb$i nf]
    strap XSb$i 1 -5.3 [expr {[strip XSb$i $nf]+0.18}] $switchStrap
    strap XSb$i 0 [expr {[strip XSb$i 0]-0.18}] 5.3 $switchStrap
    set gy [gate XSb$i -1 [list $bundleX(b$i)]]
    stack $bundleX(b$i) $gy 2 3
    vline m3 $bundleX(b$i) [expr {[dict get $trackY b$i]-0.2}] $gy
    set ry [ring XSb$i]
    hline m1 $ry [expr {-$spineX-0.9}] [expr {$spineX+0.9}] 0.23
}

# ----------------------------------------------------------------------------
# Cross-coupled pair and tail
# ----------------------------------------------------------------------------
mos XMtail sky130_fd_pr__nfet_01v8 0 $tailY
strap XMtail 1 [expr {[strip XMtail 0]-0.18}] [expr {[strip XMtail 40]+0.18}]
lassign [strap XMtail 0 [expr {-$spineX-0.9}] [expr {$spineX+0.9}]] s1 s2
foreach side {-1 1} {
    rect via1 [expr {$side*($spineX-0.7)}] [expr {$s1+0.1}] [expr {$side*($spineX+0.7)}] [expr {$s2-0.1}]
}
set gy [gate XMtail 0 [list $bundleX(gtail)]]
stack $bundleX(gtail) $gy 2 3
vline m3 $bundleX(gtail) [expr {[dict get $trackY gtail]-0.2}] $gy
set ry [ring XMtail [list $bundleX(gtail)]]
hline m1 $ry [expr {-$spineX-0.9}] [expr {$bundleX(gtail)-0.8}] 0.23
hline m1 $ry [expr {$bundleX(gtail)+0.8}] [expr {$spineX+0.9}] 0.23

mos XM1 sky130_fd_pr__nfet_01v8 -5.0 $pairY
mos XM2 sky130_fd_pr__nfet_01v8 5.0 $pairY h

# shared source plate down to the tail's drains
rect m2 -9.1 [expr {$tailY+0.3}] 9.1 [expr {$pairY-1.0}]

foreach {inst side} {XM1 -1 XM2 1} {
    set x [geom $inst x]
    strap $inst 0 [expr {[strip $inst 0]-0.18}] [expr {[strip $inst 16]+0.18}] 1.2
    lassign [strap $inst 1 [expr {[strip $inst 0]-0.18}] [expr {[strip $inst 16]+0.18}]] d1 d2
    set x1 [expr {[strip $inst 0]-0.1}]
    set x2 [expr {[strip $inst 16]+0.1}]

    # drains straight up to the m5 output strap
    via 2 $x1 [expr {$d1+0.1}] $x2 [expr {$d2-0.25}]
    via 3 $x1 [expr {$d1+0.1}] $x2 [expr {$d2-0.25}]
    via 4 [expr {$x1+0.3}] [expr {$d1+0.25}] [expr {$x2-0.3}] [expr {$d1+1.65}]
    rect m5 [expr {$side*1.0}] [expr {$pairY+0.1}] [expr {$side*($capInner+2.2)}] [expr {$pairY+2.2}]
    rect m5 [expr {$side*1.9}] [expr {$pairY+0.1}] [expr {$side*4.1}] [expr {$pairY+12.2}]

    set gy [gate $inst $side [list [expr {$side*8.0}]]]
    stack [expr {$side*8.0}] $gy 2 3
    set ry [ring $inst]
    hline m1 $ry $x [expr {$side*($spineX+0.9)}] 0.23
}

# cross-coupling: each gate line starts under the other output's m5 strap
foreach {side lineY} {-1 3.6 1 4.8} {
    set y [expr {$pairY + $lineY}]
    set from [expr {-$side*3.0}]
    stack $from $y 3 5
    hline m3 $y [expr {-$side*3.3}] [expr {$side*8.2}]
    vline m3 [expr {$side*8.0}] [expr {$pairY+2.4}] [expr {$y+0.2}]
}

# fixed capacitor bottom plates cross to the other output
foreach {side lineY} {-1 9.6 1 11.3} {
    set y [expr {$pairY + $lineY}]
    set name [expr {$side < 0 ? "XCfixp" : "XCfixn"}]
    hline m4 $y [expr {[cap $name inner] + $side*1.0}] [expr {-$side*3.6}] 0.8
    via 4 [expr {-$side*3.59}] [expr {$y-0.59}] [expr {-$side*2.41}] [expr {$y+0.59}]
}

# ----------------------------------------------------------------------------
# vss spines
# ----------------------------------------------------------------------------
foreach side {-1 1} {
    rect m1 [expr {$side*($spineX-0.9)}] [lindex $railVss 0] [expr {$side*($spineX+0.9)}] [expr {$tailY-0.3}]
    rect via1 [expr {$side*($spineX-0.7)}] [expr {[lindex $railVss 0]+0.2}] \
        [expr {$side*($spineX+0.7)}] [expr {[lindex $railVss 1]-0.2}]
}

# ----------------------------------------------------------------------------
# Bank inverters and tail mirror
# ----------------------------------------------------------------------------
set wellDrops {}
foreach {i xp xn} {3 -28.7 -25.7 2 -22.7 -19.7 1 -16.7 -10.5 0 -7.5 -4.5} {
    small XMb${i}p sky130_fd_pr__pfet_01v8 $xp XMbp t1  b$i bb$i vdd
    small XMb${i}n sky130_fd_pr__nfet_01v8 $xn XMbn vss b$i bb$i vss
}
small XMenn  sky130_fd_pr__nfet_01v8 4.5  XMenn  vss   en   enb  vss
small XMenp  sky130_fd_pr__pfet_01v8 7.5  XMenp  vdd   en   enb  vdd
small XMpass sky130_fd_pr__nfet_01v8 10.5 XMpass gtail en   iref vss
small XMoff  sky130_fd_pr__nfet_01v8 16.7 XMoff  vss   enb  gtail vss
small XMref  sky130_fd_pr__nfet_01v8 20.5 XMref  vss   iref iref vss

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
proc target {net} {
    global railVss railVdd trackY
    if {$net eq "vss"} {return [expr {([lindex $railVss 0]+[lindex $railVss 1])/2}]}
    if {$net eq "vdd"} {return [expr {([lindex $railVdd 0]+[lindex $railVdd 1])/2}]}
    return [dict get $trackY $net]
}

set reach [dict create]
proc reach {net x} {
    global reach
    dict lappend reach $net $x
}

foreach d $drops {
    lassign $d x y net
    set ty [target $net]
    vline m3 $x [expr {$ty-0.2}] $y 0.38
    stack $x $ty 2 3
    reach $net $x
}
foreach d $wellDrops {
    lassign $d x y net
    set ty [target $net]
    vline m1 $x [expr {$ty-0.2}] $y 0.3
    rect via1 [expr {$x-0.13}] [expr {$ty-0.13}] [expr {$x+0.13}] [expr {$ty+0.13}]
}
foreach b $bars {
    lassign $b x net layer farY
    set ty [target $net]
    if {$layer eq "m1"} {
        vline m1 $x [expr {$ty-0.2}] [expr {$resBottom+0.6}] 0.3
        rect via1 [expr {$x-0.13}] [expr {$ty-0.13}] [expr {$x+0.13}] [expr {$ty+0.13}]
    } else {
        vline m4 $x [expr {$ty-0.3}] [expr {$farY+0.3}] 0.6
        stack $x $ty 2 4
    }
    reach $net $x
}
foreach {net x} [array get bundleX] {
    stack $x [target $net] 2 3
    reach $net $x
}

foreach {net ty} $trackY {
    set xs [dict get $reach $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    if {$net in $ports} {
        set x1 [expr {-$edge}]
        label_port $net m2 [expr {-$edge}] [expr {$ty-0.2}] [expr {-$edge+0.4}] [expr {$ty+0.2}]
    }
    hline m2 $ty $x1 $x2
}
foreach {net rail} [list vss $railVss vdd $railVdd] {
    lassign $rail y1 y2
    rect m2 [expr {-$edge}] $y1 $edge $y2
    label_port $net m2 [expr {-$edge}] $y1 [expr {-$edge+0.4}] $y2
}
label_port outp m4 [expr {-$capInner-2.2}] [expr {$top-1.0}] [expr {-$capInner-0.2}] $top
label_port outn m4 [expr {$capInner+0.2}] [expr {$top-1.0}] [expr {$capInner+2.2}] $top

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
