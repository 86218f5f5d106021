# ------------------------------------------------------------------------
# forvel_core.tcl   Magic layout of the Forvel core
# ------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes
# Schematic sizes in um. A transistor's w is its total width, split over
# its fingers. A resistor's l is its total length, split over its bars.

#               w       l       fingers or bars
set size(rin)  {1       46      8}
set size(cin)  {7.3     7.3     1}
set size(m1)   {4.41    0.5     2}
set size(m2)   {4.5     0.5     2}
set size(rs)   {1       6       1}
set size(m3)   {16      0.5     4}
set size(m4)   {16      0.5     4}
set size(m5)   {9       0.5     2}
set size(m6)   {56      0.3     8}
set size(rm)   {1       10      1}
set size(cm)   {16.5    16.5    1}
set size(r1)   {1       38.2    4}
set size(cff)  {16.3    16.3    1}
set size(rg2)  {1       19      2}
set size(gn)   {6.4     2       2}
set size(gp)   {30.6    2       4}
set size(tgn)  {2       0.3     1}
set size(tgp)  {4       0.3     1}
set size(tgin) {0.5     0.13    1}
set size(tgip) {1       0.13    1}

# ---------------------------------------------------------------- grid
# Track pitch, gap between single fingers, and the first drain-source and
# gate tracks from the channel edge, in um.

set pitch   0.56
set gap     0.40
set stripgap 0.45
set gategap  0.67

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# A via between metal n and n+1, with pads that meet the endcap rules
proc via {n x y} {
    set metals {m1 m2 m3 m4 m5 m6}
    set lower [lindex $metals [expr {$n - 1}]]
    set upper [lindex $metals $n]
    if {$n == 5} {
        rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        return
    }
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal "from" up to metal "to". Metals between the two get
# pads large enough for the minimum area.
proc stack {from to x y} {
    set metals {m1 m2 m3 m4 m5}
    for {set n [expr {$from + 1}]} {$n < $to} {incr n} {
        rect [lindex $metals [expr {$n - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
    }
}

# Points that the top level wires to, in the coordinates of their block
proc mark {name x y} {
    global pt current
    set pt($current,$name) [list [snap $x] [snap $y]]
}

# A port label, on a patch of its metal in the cell being drawn
proc pin {name layer x y} {
    mark $name $x $y
    rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}

# A label on a wire already drawn, naming an inner net in the extraction
proc netname {net layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
}

# Substrate or well tie along a box: contact row, implant and metal1
proc tie {kind x0 y0 x1 y1} {
    if {$kind eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $diffusion [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect $contact $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
}

# ---------------------------------------------------------------- devices
# Each device is a cell from the kit's generator, made once for each size.

proc devicecell {type params} {
    set params [dict merge [sg13g2::${type}_defaults] $params]
    set params [sg13g2::${type}_check $params]
    set name ${type}_[magic::get_gencell_hash $params]
    if {[cellname list exists $name] eq "0"} {
        cellname create $name
        pushstack $name
        sg13g2::${type}_draw $params
        property library sg13g2
        property gencell $type
        property parameters $params
        popstack
    }
    return $name
}

proc extent {cell types} {
    pushstack $cell
    select top cell
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $types
    set found [select bbox]
    select clear
    popstack
    return $found
}

# Finger widths on the 10 nm grid that add up to the total
proc fingers {total count} {
    set hundredths [expr {round($total * 100)}]
    set base [expr {$hundredths / $count}]
    set more [expr {$hundredths - $base * $count}]
    set widths {}
    for {set i 0} {$i < $count} {incr i} {
        lappend widths [expr {($base + ($i < $more)) / 100.0}]
    }
    return $widths
}

# Transistor with its channel centred at x y. Its gate contacts are above
# the channel, or below it when flip is 1, so that the drain and source
# strips can run on to tracks on the other side. The generator puts the
# strips 0.19 um from the gate edge, so fingers repeat every l + 0.38 um.
proc mos {name type w l x y {flip 0} {count 1}} {
    global device
    set cell [devicecell $type [list w $w l $l nf $count guard 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0 topc 1 botc 0 conn_gates 0]]
    lassign [extent $cell [expr {$type eq "sg13_lv_nmos" ? "nfet" : "pfet"}]] cx0 cy0 cx1 cy1
    set x0 [snap [expr {$x - ($cx1 - $cx0) / 2.0}]]
    set y0 [snap [expr {$y - ($cy1 - $cy0) / 2.0}]]
    if {$flip} {
        box values 0 0 0 0
        getcell $cell v child ${cx0} ${cy1} parent $x0 $y0
    } else {
        getcell $cell child ${cx0} ${cy0} parent $x0 $y0
    }
    identify $name
    set device($name,y0) $y0
    set device($name,y1) [expr {$y0 + $w}]
    set device($name,side) [expr {$flip ? -1 : 1}]
    set device($name,gates) {}
    set device($name,strips) {}
    for {set i 0} {$i < $count} {incr i} {
        set gate [expr {$x0 + $l / 2.0 + $i * ($l + 0.38)}]
        lappend device($name,gates) $gate
        lappend device($name,strips) [expr {$gate - $l / 2.0 - 0.19}]
    }
    lappend device($name,strips) [expr {$gate + $l / 2.0 + 0.19}]
    set device($name,left) [expr {$x0 - 0.34}]
    set device($name,right) [expr {$gate + $l / 2.0 + 0.34}]
}

# Edge of the channel on the contact side (gate) or the other side (far)
proc edge {name which} {
    global device
    set up [expr {$device($name,side) > 0}]
    if {($which eq "gate") == $up} {
        return $device($name,y1)
    }
    return $device($name,y0)
}

# Drain or source strip i down to a via at height y
proc strip {name i y {layers 1}} {
    global device
    set x [lindex $device($name,strips) $i]
    set end [expr {[edge $name far] + $device($name,side) * 0.2}]
    vwire m1 $x $end $y 0.3
    stack 1 [expr {1 + $layers}] $x $y
}

# Gate contact i up to a via at height y
proc gate {name i y {layers 1}} {
    global device
    set x [lindex $device($name,gates) $i]
    set contact [expr {[edge $name gate] + $device($name,side) * 0.27}]
    vwire m1 $x $contact $y 0.3
    stack 1 [expr {1 + $layers}] $x $y
}

# Metal1 bar over all gate contacts of a multi-finger device
proc gatebar {name} {
    global device
    set edge [edge $name gate]
    set side $device($name,side)
    set x0 [expr {[lindex $device($name,gates) 0] - 0.15}]
    set x1 [expr {[lindex $device($name,gates) end] + 0.15}]
    rect m1 $x0 [expr {$edge + $side * 0.14}] $x1 [expr {$edge + $side * 0.35}]
}

# Height of drain-source track k, or of gate track k
proc stripline {name k} {
    global device stripgap pitch
    return [expr {[edge $name far] - $device($name,side) * ($stripgap + $k * $pitch)}]
}

proc gateline {name k} {
    global device gategap pitch
    return [expr {[edge $name gate] + $device($name,side) * ($gategap + $k * $pitch)}]
}

proc rppd {name w l x y} {
    global device
    set cell [devicecell rppd [list w $w l $l bar 0 guard 0 doports 0 vias 0]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $name
    set device($name,x) [snap $x]
    set device($name,top) [expr {[snap $y] + $l / 2.0 + 0.28}]
    set device($name,bottom) [expr {[snap $y] - $l / 2.0 - 0.28}]
}

proc cmim {name w l x y} {
    global device
    set cell [devicecell cap_cmim [list w $w l $l doports 0]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $name
}

# ---------------------------------------------------------------- transmission gate
# NMOS row below with its gate contacts down, PMOS row above with its gate
# contacts up. The ends a and b join the two rows in the band between them,
# where b also meets a metal2 track that crosses the cell, so the signal
# nets stay short. The controls take the long way round on metal3.

proc tgate {} {
    global size device pitch
    lassign $size(tgn) wn ln
    lassign $size(tgp) wp lp
    lassign $size(tgin) wi li
    lassign $size(tgip) wip lip
    set band 1.4
    set xs 0.0
    set xi [expr {$xs + $ln / 2.0 + 0.34 + 0.6 + $li / 2.0 + 0.34}]
    set left [expr {$xs - 1.2}]
    set right [expr {$xi + 1.4}]

    mos sn sg13_lv_nmos $wn $ln $xs [expr {-$wn / 2.0}] 1
    mos in sg13_lv_nmos $wi $li $xi [expr {-$wi / 2.0}] 1
    mos sp sg13_lv_pmos $wp $lp $xs [expr {$band + $wp / 2.0}]
    mos ip sg13_lv_pmos $wip $lip $xi [expr {$band + $wip / 2.0}]

    # switch ends and the inverter output, across the band
    foreach i {0 1} {
        vwire m1 [lindex $device(sn,strips) $i] -0.2 [expr {$band + 0.2}] 0.3
    }
    vwire m1 [lindex $device(in,strips) 0] -0.2 [expr {$band + 0.2}] 0.3
    set yb 0.4
    hwire m2 $yb $left $right
    via 1 [lindex $device(sn,strips) 1] $yb

    # inverter sources round the outside to the ties
    set en [expr {min([gateline sn 0], [gateline in 0])}]
    set enb [expr {max([gateline sp 0], [gateline ip 0])}]
    set ent [expr {$enb + $pitch}]
    set ptie [expr {$en - 0.7}]
    set ntie [expr {$ent + 0.7}]
    set xs1 [lindex $device(in,strips) 1]
    set loop [expr {$xs1 + 0.46}]
    vwire m1 $xs1 -0.2 0.15 0.3
    hwire m1 0.15 $xs1 $loop
    vwire m1 $loop 0.15 $ptie
    vwire m1 $xs1 [expr {$band + 0.2}] [expr {$band - 0.15}] 0.3
    hwire m1 [expr {$band - 0.15}] $xs1 $loop
    vwire m1 $loop [expr {$band - 0.15}] $ntie

    # gate tracks
    set xen [expr {$xi + 1.0}]
    gate sn 0 $en
    gate in 0 $en
    gate ip 0 $ent
    gate sp 0 $enb
    hwire m2 $en $xs $xen
    hwire m2 $ent $xi $xen
    vwire m3 $xen $en $ent
    via 2 $xen $en
    via 2 $xen $ent
    set xenb [lindex $device(in,strips) 0]
    hwire m2 $enb $xs $xenb
    stack 1 3 $xenb 1.05
    vwire m3 $xenb 1.05 $enb
    via 2 $xenb $enb

    # ties, which run on into the neighbouring cells
    foreach {kind y} [list p $ptie n $ntie] {
        tie $kind [expr {$left - 0.08}] [expr {$y - 0.08}] [expr {$right + 0.08}] [expr {$y + 0.08}]
        rect m1 [expr {$left - 0.4}] [expr {$y - 0.13}] [expr {$right + 0.4}] [expr {$y + 0.13}]
    }
    rect nwell [expr {$left - 0.4}] [expr {$band - 0.31}] [expr {$right + 0.4}] [expr {$ntie + 0.5}]

    pin a m1 [lindex $device(sn,strips) 0] [expr {$band / 2.0}]
    pin b m2 [lindex $device(sn,strips) 1] $yb
    pin en m2 $xen $en
    pin vdd m1 $right $ntie
    pin vss m1 $right $ptie
    mark stack [lindex $device(sn,strips) 0] 1.05
    mark left $left $yb
    mark right $right $yb
}

# ---------------------------------------------------------------- gain element
# The NMOS sits in an isolated p-well over nBuLay: a p-tap ring on vref
# inside, and an n-well ring with n-taps on vdd around it. The PMOS has its
# own n-well on vref. Both drains are the middle strips, on tap.

proc ring {layer x0 y0 x1 y1 width} {
    rect $layer [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] $y0
    rect $layer [expr {$x0 - $width}] $y1 [expr {$x1 + $width}] [expr {$y1 + $width}]
    rect $layer [expr {$x0 - $width}] $y0 $x0 $y1
    rect $layer $x1 $y0 [expr {$x1 + $width}] $y1
}

# Tie ring along a centre-line rectangle
proc tiering {kind x0 y0 x1 y1} {
    tie $kind [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y0 + 0.08}]
    tie $kind [expr {$x0 - 0.08}] [expr {$y1 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
    tie $kind [expr {$x0 - 0.08}] [expr {$y0 + 0.5}] [expr {$x0 + 0.08}] [expr {$y1 - 0.5}]
    tie $kind [expr {$x1 - 0.08}] [expr {$y0 + 0.5}] [expr {$x1 + 0.08}] [expr {$y1 - 0.5}]
    rect m1 [expr {$x0 - 0.13}] [expr {$y0 - 0.13}] [expr {$x1 + 0.13}] [expr {$y0 + 0.13}]
    rect m1 [expr {$x0 - 0.13}] [expr {$y1 - 0.13}] [expr {$x1 + 0.13}] [expr {$y1 + 0.13}]
    rect m1 [expr {$x0 - 0.13}] [expr {$y0 - 0.13}] [expr {$x0 + 0.13}] [expr {$y1 + 0.13}]
    rect m1 [expr {$x1 - 0.13}] [expr {$y0 - 0.13}] [expr {$x1 + 0.13}] [expr {$y1 + 0.13}]
}

proc gain {} {
    global size device pitch
    lassign $size(gn) wn ln nn
    lassign $size(gp) wp lp np
    set fn [expr {round(double($wn) / $nn * 100) / 100.0}]
    set fp [expr {round(double($wp) / $np * 100) / 100.0}]

    # NMOS and its p-tap ring
    mos gn sg13_lv_nmos $fn $ln 0 [expr {$fn / 2.0}] 0 $nn
    set xa [expr {$device(gn,left) - 1.0}]
    set xb [expr {$device(gn,right) + 1.0}]
    set ya -1.0
    set yb [expr {$fn + 1.1}]
    tiering p $xa $ya $xb $yb
    for {set i 0} {$i <= $nn} {incr i 2} {
        vwire m1 [lindex $device(gn,strips) $i] [expr {$device(gn,y0) + 0.2}] $ya
    }

    # isolated p-well: nBuLay under the interior and the inner part of the
    # n-well ring (nmosi.b, nmosi.d)
    set ix0 [expr {$xa - 0.75}]
    set iy0 [expr {$ya - 0.75}]
    set ix1 [expr {$xb + 0.75}]
    set iy1 [expr {$yb + 0.75}]
    rect dnwell [expr {$ix0 - 0.65}] [expr {$iy0 - 0.65}] [expr {$ix1 + 0.65}] [expr {$iy1 + 0.65}]
    ring nwell $ix0 $iy0 $ix1 $iy1 1.05
    tiering n [expr {$ix0 - 0.525}] [expr {$iy0 - 0.525}] [expr {$ix1 + 0.525}] [expr {$iy1 + 0.525}]

    # PMOS in its own n-well
    set wellx [expr {$ix1 + 1.05 + 2.0}]
    set span [expr {$np * $lp + ($np - 1) * 0.38}]
    mos gp sg13_lv_pmos $fp $lp [expr {$wellx + 0.9 + $span / 2.0}] [expr {$fp / 2.0}] 0 $np
    set ntie -1.6
    set wellx1 [expr {$device(gp,right) + 0.5}]
    rect nwell $wellx [expr {$ntie - 0.45}] $wellx1 [expr {$fp + 0.4}]
    tie n [expr {$wellx + 0.45}] [expr {$ntie - 0.08}] [expr {$wellx1 - 0.45}] [expr {$ntie + 0.08}]

    # tap on the middle strips
    set tap [stripline gn 0]
    for {set i 1} {$i < $nn} {incr i 2} {
        strip gn $i $tap
    }
    for {set i 1} {$i < $np} {incr i 2} {
        strip gp $i $tap
    }
    hwire m2 $tap [lindex $device(gn,strips) 1] [lindex $device(gp,strips) end-1]

    # vref on the outer strips, both tie rings and the PMOS well tie, two
    # pitches below the tap track
    for {set i 0} {$i <= $np} {incr i 2} {
        set x [lindex $device(gp,strips) $i]
        vwire m1 $x [expr {$device(gp,y0) + 0.2}] $ntie
    }
    via 1 $xb $ya
    vwire m2 $xb $ya $ntie
    hwire m2 $ntie $xb [expr {$wellx + 0.6}]
    via 1 [expr {$wellx + 0.6}] $ntie

    # gates
    gatebar gn
    set vb [expr {$device(gn,y1) + 0.5}]
    gate gn 0 $vb
    set out [expr {$iy1 + 1.8}]
    vwire m2 [lindex $device(gn,gates) 0] $vb $out
    gatebar gp
    set vbp [gateline gp 0]
    gate gp 0 $vbp
    hwire m2 $vbp [lindex $device(gp,gates) 0] [lindex $device(gp,gates) end]

    pin tap m2 [lindex $device(gp,strips) 1] $tap
    mark tapleft [lindex $device(gn,strips) 1] $tap
    pin vref m2 [expr {$wellx + 0.6}] $ntie
    pin vb m2 [lindex $device(gn,gates) 0] $out
    pin vbp m2 [lindex $device(gp,gates) 0] $vbp
    pin vdd m1 [expr {$ix0 - 0.525}] [expr {$iy0 - 0.525}]
}

# ---------------------------------------------------------------- resistor array
# R1 and the gain-2 string R1', R2' in one row of rppd bars, with a dummy
# at each end. Every segment is two bars joined at the bottom, so that all
# connections are at the top. R1 is at the left end, under TG1. The gain-2
# segments are interleaved a b a b b a b a, so that R1' and R2' share their
# centroid. Cff lies over the row right of R1b, its bottom plate on out.

# Segments from left to right, each with the nets of its two top heads
set segments {
    r1b {tap1 r1m}   r1a {r1m out}
    a1  {out n1}     b1  {tap2 n4}
    a2  {n1 n2}      b2  {n4 n5}
    b3  {n5 n6}      a3  {n2 n3}
    b4  {n6 vref}    a4  {n3 tap2}
}

# Tracks over the row, counted up from the heads
set tracks {n1 0 n2 0 n3 0 n4 1 n6 1 tap2 2 out 3 tap1 5 vref 6}

set barpitch 1.6

# Head of a bar to a via on the track at height y
proc head {name side y {layers 1}} {
    global device
    set end [expr {$side eq "top" ? $device($name,top) : $device($name,bottom)}]
    vwire m1 $device($name,x) $end $y 0.3
    stack 1 [expr {1 + $layers}] $device($name,x) $y
}

proc resistors {} {
    global size device segments tracks barpitch pitch
    lassign $size(r1) wr lr nr
    lassign $size(rg2) wg lg ng
    set lr [expr {double($lr) / $nr}]
    set lg [expr {double($lg) / $ng}]

    # bars, the segments' bottoms joined
    rppd dummy0 $wg $lg 0 0
    set x 0.0
    set ends {}
    foreach {segment nets} $segments {
        set l [expr {[string match r1* $segment] ? $lr : $lg}]
        set w [expr {[string match r1* $segment] ? $wr : $wg}]
        foreach side {l r} net $nets {
            set x [expr {$x + $barpitch}]
            rppd $segment$side $w $l $x 0
            lappend ends $net $segment$side
        }
        hwire m1 $device(${segment}l,bottom) $device(${segment}l,x) $device(${segment}r,x) 0.16
    }
    rppd dummy1 $wg $lg [expr {$x + $barpitch}] 0
    set top [expr {max($lr, $lg) / 2.0 + 0.28 + 0.6}]

    # neighbouring heads of one net meet directly, the others on tracks
    set previous ""
    foreach {net bar} $ends {
        if {$net eq [lindex $previous 0]} {
            hwire m1 $device($bar,top) $device([lindex $previous 1],x) $device($bar,x) 0.16
        }
        lappend at($net) $bar
        set previous [list $net $bar]
    }
    foreach {net k} $tracks {
        set y [expr {$top + $k * $pitch}]
        set track($net) $y
        if {$net in {tap1 vref out}} {
            continue
        }
        set xs {}
        foreach bar $at($net) {
            head $bar top $y
            lappend xs $device($bar,x)
        }
        hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    head r1ar top $track(out) 4
    head b4r top $track(vref)
    head r1bl top $track(tap1) 2

    # dummies: both heads on vss, through a strip outside the row
    set vss [expr {-max($lr, $lg) / 2.0 - 1.3}]
    foreach name {dummy0 dummy1} outward {-1 1} {
        set side [expr {$device($name,x) + $outward * 0.9}]
        hwire m1 $device($name,top) $device($name,x) $side
        hwire m1 $device($name,bottom) $device($name,x) $side
        vwire m1 $side $device($name,top) $vss
    }
    set left [expr {$device(dummy0,x) - 0.9}]
    set right [expr {$device(dummy1,x) + 0.9}]
    hwire m1 $vss $left $right
    tie p [expr {$left + 0.2}] [expr {$vss - 0.08}] [expr {$right - 0.2}] [expr {$vss + 0.08}]

    # Cff, its top plate reaching back to tap1 over R1b
    lassign $size(cff) wc lc
    set plate [expr {$lc / 2.0 + 0.6}]
    set xt $device(r1bl,x)
    set yt [expr {$track(tap1) + 1.2}]
    set cx [expr {$xt + 1.0 + $plate}]
    set cy [expr {$vss - 0.3 + $plate}]
    cmim cff $wc $lc $cx $cy
    set xo $device(r1ar,x)
    vwire m3 $xt $track(tap1) $yt
    stack 3 5 $xt $yt
    via 5 $xt $yt
    rect m6 [expr {$xt - 0.82}] [expr {$yt - 0.82}] [expr {$cx - $wc / 2.0 + 1.84}] [expr {$yt + 0.82}]

    pin out m2 $xo $track(out)
    mark plate [expr {$cx + $plate}] 0
    pin tap1 m3 $xt $track(tap1)
    mark tap1top $xt $yt
    pin tap2 m2 $device(a4r,x) $track(tap2)
    mark tap2left $device(b1l,x) $track(tap2)
    pin vref m2 $device(b4r,x) $track(vref)
    pin vss m1 $left $vss
}

# ---------------------------------------------------------------- amplifier
# The input pair (M1 M2 M2 M1, single fingers) and the mirror (M3 and M4 in
# one diffusion, drains z mir mir z) face each other across a channel that
# holds their drain and source tracks, so that z and mir are short. Their
# gates are outside: inf and g2 under the pair, mir over the mirror. Each
# has a dummy at both ends. M5 and M6 turn the other way, with their gates
# on the z track in the channel. Cm lies over the PMOS row, its bottom
# plate on out.

# Dummy finger tied off through a metal1 loop on its outer side, which
# runs on to the tie at height rail, and meets the track at height y if
# one is given
proc tieoff {name outward rail {y ""}} {
    global device
    set side $device($name,side)
    set strip [lindex $device($name,strips) [expr {$outward < 0 ? 0 : 1}]]
    set loop [loop $name $outward]
    set contact [expr {[edge $name gate] + $side * 0.27}]
    set joint [stripline $name 0]
    hwire m1 $contact [lindex $device($name,gates) 0] $loop
    vwire m1 $loop [expr {min($contact, $joint, $rail)}] [expr {max($contact, $joint, $rail)}]
    foreach x $device($name,strips) {
        vwire m1 $x [expr {[edge $name far] + $side * 0.2}] $joint
    }
    hwire m1 $joint $loop $strip
    hwire m1 $joint [lindex $device($name,strips) 0] [lindex $device($name,strips) end]
    if {$y ne ""} {
        via 1 $loop $y
    }
}

proc loop {name outward} {
    global device
    set strip [lindex $device($name,strips) [expr {$outward < 0 ? 0 : 1}]]
    return [expr {$strip + $outward * 0.46}]
}

proc amp {} {
    global size device pitch gap
    lassign $size(m1) w1 l1 n1
    lassign $size(m2) w2 l2 n2
    lassign $size(rs) wrs lrs
    lassign $size(m3) w3 l3 n3
    lassign $size(m4) w4 l4 n4
    lassign $size(m5) w5 l5 n5
    lassign $size(m6) w6 l6 n6
    lassign $size(rm) wrm lrm
    lassign $size(cm) wcm lcm

    # channel tracks s1, s2, z, mir and vdd, counted up from the pair
    set ts1 0.45
    set ts2 [expr {$ts1 + $pitch}]
    set tz [expr {$ts1 + 3 * $pitch}]
    set tmir [expr {$ts1 + 5 * $pitch}]
    set tvdd [expr {$ts1 + 7 * $pitch}]
    set base [expr {$tvdd + 0.45}]

    # input pair between dummies, channel tops at 0, gates down
    set widths1 [fingers $w1 $n1]
    set widths2 [fingers $w2 $n2]
    set order {}
    for {set i 0} {$i < $n1 / 2} {incr i} {
        lappend order m1 [lindex $widths1 [expr {2 * $i}]] m2 [lindex $widths2 [expr {2 * $i}]]
        lappend order m2 [lindex $widths2 [expr {2 * $i + 1}]] m1 [lindex $widths1 [expr {2 * $i + 1}]]
    }
    set step [expr {$l1 + 0.68 + $gap}]
    set x 0.0
    set wd [lindex $widths1 0]
    mos dn0 sg13_lv_nmos $wd $l1 $x [expr {-$wd / 2.0}] 1
    set pair {}
    set k 0
    foreach {which w} $order {
        set x [expr {$x + $step}]
        mos $which$k sg13_lv_nmos $w $l1 $x [expr {-$w / 2.0}] 1
        lappend pair $which$k
        incr k
    }
    set x [expr {$x + $step}]
    mos dn1 sg13_lv_nmos $wd $l1 $x [expr {-$wd / 2.0}] 1
    set deep [tcl::mathfunc::max {*}$widths1 {*}$widths2]
    set inf [expr {-$deep - 0.67}]
    set g2 [expr {$inf - 2 * $pitch}]
    foreach name $pair {
        set which [string range $name 0 1]
        strip $name 0 [expr {$which eq "m1" ? $tz : $tmir}]
        strip $name 1 [expr {$which eq "m1" ? $ts1 : $ts2}]
        gate $name 0 [expr {$which eq "m1" ? $inf : $g2}]
    }

    # mirror between dummies, gates up
    set f3 [expr {round(double($w3) / $n3 * 100) / 100.0}]
    set count [expr {$n3 + $n4}]
    set span [expr {$count * $l3 + ($count - 1) * 0.38}]
    set yp [expr {$base + $f3 / 2.0}]
    mos dp0 sg13_lv_pmos $f3 $l3 0 $yp
    set xm [expr {$device(dp0,right) + $gap + 0.34 + $span / 2.0}]
    mos mm sg13_lv_pmos $f3 $l3 $xm $yp 0 $count
    mos dp1 sg13_lv_pmos $f3 $l3 [expr {$device(mm,right) + $gap + 0.34 + $l3 / 2.0}] $yp
    for {set i 0} {$i <= $count} {incr i} {
        if {$i % 2 == 0} {
            strip mm $i $tvdd
        } elseif {(($i - 1) / 2) % 4 in {0 3}} {
            strip mm $i $tz
        } else {
            strip mm $i $tmir
        }
    }
    gatebar mm
    set tmg [gateline mm 0]
    gate mm 0 $tmg 2
    vwire m3 [lindex $device(mm,gates) 0] $tmir $tmg
    via 2 [lindex $device(mm,gates) 0] $tmir

    # M5 right of the pair, gates up; M6 over it, gates down
    set right [expr {max($device(dn1,right), $device(dp1,right)) + 1.2}]
    set f5 [expr {round(double($w5) / $n5 * 100) / 100.0}]
    set span5 [expr {$n5 * $l5 + ($n5 - 1) * 0.38}]
    mos m5 sg13_lv_nmos $f5 $l5 [expr {$right + 0.34 + $span5 / 2.0}] [expr {-$f5 / 2.0}] 0 $n5
    set f6 [expr {round(double($w6) / $n6 * 100) / 100.0}]
    set span6 [expr {$n6 * $l6 + ($n6 - 1) * 0.38}]
    mos m6 sg13_lv_pmos $f6 $l6 [expr {$right + 0.34 + $span6 / 2.0}] [expr {$base + $f6 / 2.0}] 1 $n6
    set t5vss [stripline m5 0]
    set t5out [stripline m5 1]
    for {set i 0} {$i <= $n5} {incr i} {
        strip m5 $i [expr {$i % 2 ? $t5out : $t5vss}]
    }
    set t6vdd [stripline m6 0]
    set t6out [stripline m6 1]
    for {set i 0} {$i <= $n6} {incr i} {
        strip m6 $i [expr {$i % 2 ? $t6out : $t6vdd}]
    }
    gatebar m5
    gate m5 0 $tz
    gatebar m6
    gate m6 0 $tz
    set xo [lindex $device(m5,strips) 1]
    hwire m2 $t5vss [lindex $device(m5,strips) 0] [lindex $device(m5,strips) end]
    hwire m2 $t5out [expr {$xo - 0.3}] [expr {$xo + 0.3}]
    hwire m2 $t6vdd [lindex $device(m6,strips) 0] [lindex $device(m6,strips) end]
    hwire m2 $t6out [expr {min($xo, [lindex $device(m6,strips) 1])}] [lindex $device(m6,strips) end-1]
    vwire m3 $xo $t5out $t6out
    stack 2 3 $xo $t5out
    stack 2 3 $xo $t6out
    set edge [expr {max($device(m5,right), $device(m6,right))}]

    # degeneration resistors left of the pair, their heads on s1 and s2
    set xr2 [expr {[loop dn0 -1] - 1.2}]
    set xr1 [expr {$xr2 - 1.6}]
    set yr [expr {-0.2 - 0.28 - $lrs / 2.0}]
    rppd rs1 $wrs $lrs $xr1 $yr
    rppd rs2 $wrs $lrs $xr2 $yr
    head rs1 top $ts1
    head rs2 top $ts2
    set tail [expr {$device(rs1,bottom) - 0.6}]
    head rs1 bottom $tail
    head rs2 bottom $tail

    # channel tracks
    set last [lindex $pair end]
    hwire m2 $ts1 $xr1 [lindex $device($last,strips) 1]
    hwire m2 $ts2 $xr2 [lindex $device([lindex $pair end-1],strips) 1]
    set xz [lindex $device([lindex $pair 0],strips) 0]
    set xrm [expr {$edge + 1.6}]
    hwire m2 $tz $xz $xrm
    set xmir [lindex $device([lindex $pair 1],strips) 0]
    hwire m2 $tmir [expr {min($xmir, [lindex $device(mm,gates) 0])}] [expr {max([lindex $device([lindex $pair end-1],strips) 0], [lindex $device(mm,strips) end-1])}]
    hwire m2 $tvdd [loop dp0 -1] [loop dp1 1]
    set gl [expr {$xr1 - 1.0}]
    hwire m2 $inf $gl [lindex $device($last,gates) 0]
    hwire m2 $g2 $gl [lindex $device([lindex $pair end-1],gates) 0]

    # supplies
    set vss [expr {min($tail, $g2, $t5out) - 0.9}]
    set xl [expr {$gl - 0.5}]
    set top [expr {max($t6out, $tmg) + 0.8}]
    set wl [expr {[loop dp0 -1] - 1.0}]
    set wr [expr {$edge + 0.5}]
    tie p $xl [expr {$vss - 0.08}] $xrm [expr {$vss + 0.08}]
    tie n [expr {$wl + 0.45}] [expr {$top - 0.08}] [expr {$wr - 0.45}] [expr {$top + 0.08}]
    rect nwell $wl [expr {$base - 0.31}] $wr [expr {$top + 0.5}]
    tieoff dn0 -1 $vss
    tieoff dn1 1 $vss
    tieoff dp0 -1 $top $tvdd
    tieoff dp1 1 $top $tvdd
    hwire m2 $tail $xr1 $xr2
    vwire m1 [expr {$xr1 - 0.6}] $vss $tail
    via 1 [expr {$xr1 - 0.6}] $tail
    hwire m2 $tail [expr {$xr1 - 0.6}] $xr1
    foreach x [list [lindex $device(m5,strips) 0] [lindex $device(m5,strips) end]] {
        vwire m1 $x $t5vss $vss
    }
    foreach x [list [lindex $device(m6,strips) 0] [lindex $device(m6,strips) end]] {
        vwire m1 $x $t6vdd $top
    }

    # Rm right of M6, from z up to the Cm top plate on zc
    set yrm [expr {$tz + 0.6 + $lrm / 2.0 + 0.28}]
    rppd rm $wrm $lrm $xrm $yrm
    head rm bottom $tz

    # Cm over the PMOS row
    set plate [expr {$wcm / 2.0 + 0.6}]
    set cx [expr {min(($device(dp0,left) + $edge) / 2.0, $xrm - 1.6 - $plate)}]
    set cy [expr {$top - $lcm / 2.0 - 0.6}]
    cmim cm $wcm $lcm $cx $cy
    stack 3 5 $xo $t6out
    set yzc [expr {$device(rm,top) + 1.2}]
    vwire m1 $xrm $device(rm,top) $yzc
    stack 1 5 $xrm $yzc
    via 5 $xrm $yzc
    set ytab [expr {min($yzc - 0.82, $cy + $lcm / 2.0 - 1.84)}]
    rect m6 [expr {$cx + $wcm / 2.0 - 1.84}] $ytab [expr {$xrm + 0.82}] [expr {$yzc + 0.82}]

    pin inp m2 $gl $inf
    pin inn m2 $gl $g2
    pin out m3 $xo [expr {($t5out + $t6out) / 2.0}]
    mark outlow $xo $t5out
    pin vss m1 $xl $vss
    mark vssright $xrm $vss
    pin vdd m1 [expr {$wl + 0.45}] $top
}

# ---------------------------------------------------------------- core
# The amplifier sits at the origin. The transmission gates are in a row to
# its left, on the height of its g2 track. The resistor array lies under
# TG1 and the amplifier with R1b under TG1, and the gain element over the
# gates, so that tap1 is one metal3 column from R1b through TG1 to the
# gain element. The input pole, Rin and Cin, lies under TGin and TGtin.

proc bounds {cell} {
    pushstack $cell
    select top cell
    set found [box values]
    select clear
    popstack
    return $found
}

proc place {cell name x y} {
    global origin
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    identify $name
    set origin($name) [list [snap $x] [snap $y] $cell]
}

# A block's point in top-level coordinates
proc at {name key} {
    global origin pt
    lassign $origin($name) x y cell
    lassign $pt($cell,$key) px py
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc core {} {
    global pt pitch size device origin
    lassign [bounds forvel_amp] ax0 ay0 ax1 ay1
    lassign [bounds forvel_tgate] tx0 ty0 tx1 ty1
    lassign [bounds forvel_resistors] rx0 ry0 rx1 ry1
    lassign [bounds forvel_gain] gx0 gy0 gx1 gy1
    place forvel_amp xamp 0 0
    lassign [at xamp inp] xg yinf
    lassign [at xamp inn] - yg2

    # transmission gates, TG1 nearest the amplifier
    set ty [expr {$yg2 - [lindex $pt(forvel_tgate,b) 1]}]
    set x [expr {$ax0 - 1.0 - $tx1}]
    foreach name {xtg1 xtg2 xtgin xtgtin} {
        place forvel_tgate $name $x $ty
        set x [expr {$x - ($tx1 - $tx0)}]
    }
    set below [expr {min($ty + $ty0, $ay0)}]

    # g2 from the b tracks of TG2 and TG1 to the amplifier
    hwire m2 $yg2 [lindex [at xtg2 right] 0] [lindex [at xtg1 left] 0]
    hwire m2 $yg2 [lindex [at xtg1 right] 0] $xg

    # resistor array under TG1 and the amplifier, R1b under TG1.a
    lassign [at xtg1 stack] xa1 ya1
    set rx [expr {$xa1 - [lindex $pt(forvel_resistors,tap1) 0]}]
    set ry [expr {$below - 2.4 - $ry1}]
    place forvel_resistors xres $rx $ry

    # gain element over the gates, its tap track over TG1.a. Its wells keep
    # 1.9 um from the gates' well (NBL.c, NBL.d).
    set gx [expr {$ax0 - 1.0 - $gx1}]
    set gateline [expr {$ty + $ty1 + 1.9 - $gy0}]
    place forvel_gain xgain $gx $gateline

    # tap1 column from R1b and Cff through TG1 to the gain element
    lassign [at xres tap1top] xt yt
    lassign [at xgain tap] - ye
    vwire m3 $xt $yt $ye
    stack 1 3 $xt $ya1
    stack 2 3 $xt $ye

    # tap2 from the array to TG2
    lassign [at xtg2 stack] xa2 ya2
    lassign [at xres tap2left] xr y2
    hwire m2 $y2 $xa2 $xr
    via 2 $xa2 $y2
    vwire m3 $xa2 $y2 $ya2
    stack 1 3 $xa2 $ya2

    # vref from the array, up between TGin and TG2, to the gain element
    lassign [at xres vref] xr yv
    set xv [expr {[lindex $origin(xtg2) 0] - 1.0}]
    lassign [at xgain vref] xgv ygv
    hwire m2 $yv $xr $xv
    vwire m3 $xv $yv $ygv
    via 2 $xv $yv
    via 2 $xv $ygv
    hwire m2 $ygv $xv $xgv

    # out from the Cff plate to the M5 drain column, on metal5 over the
    # bars, where no track runs under it
    lassign [at xamp outlow] xo yo
    lassign [at xres plate] xp yp
    hwire m5 $yp [expr {$xp - 1.0}] $xo 1.0
    stack 3 5 $xo $yp
    vwire m3 $xo $yp $yo

    # input pole left of the array: Rin from g1 to inf, Cin over it with
    # its bottom plate on vss. inf runs over the array to the M1 gates.
    lassign $size(rin) wr lr nr
    set lr [expr {double($lr) / $nr}]
    set yinf0 [expr {$yt + 0.82 + 0.6}]
    set yr [expr {$yinf0 - 0.6 - 0.28 - $lr / 2.0}]
    set xr1 [expr {$rx + $rx0 - 2.2}]
    set xr0 [expr {$xr1 - ($nr - 1) * 1.6}]
    for {set i 0} {$i < $nr} {incr i} {
        rppd rin$i $wr $lr [expr {$xr0 + $i * 1.6}] $yr
        if {$i > 0} {
            set side [expr {$i % 2 ? "bottom" : "top"}]
            hwire m1 $device(rin$i,$side) $device(rin[expr {$i - 1}],x) $device(rin$i,x) 0.16
        }
    }
    set last rin[expr {$nr - 1}]
    head $last top $yinf0
    hwire m2 $yinf0 $device($last,x) $xg
    via 2 $xg $yinf0
    vwire m3 $xg $yinf0 $yinf
    via 2 $xg $yinf

    # g1 from the b tracks of TGtin and TGin down to the first bar
    hwire m2 $yg2 [lindex [at xtgtin right] 0] [lindex [at xtgin left] 0]
    lassign [at xtgin b] xb
    set yg1 [expr {$yinf0 + $pitch}]
    vwire m3 $xb $yg2 $yg1
    via 2 $xb $yg2
    via 2 $xb $yg1
    hwire m2 $yg1 $xb $device(rin0,x)
    head rin0 top $yg1

    lassign $size(cin) wc lc
    set cx [expr {($device(rin0,x) + $device($last,x)) / 2.0}]
    set cy [expr {$yr - 0.6}]
    cmim cin $wc $lc $cx $cy
    set xi [expr {$device($last,x) + 1.2}]
    stack 2 5 $xi $yinf0
    via 5 $xi $yinf0
    rect m6 [expr {$cx + $wc / 2.0 - 1.84}] [expr {$cy + $lc / 2.0 - 1.84}] [expr {$xi + 0.82}] [expr {$yinf0 + 0.82}]

    # vdd to the gates' well tie, the isolated well's ring and the
    # amplifier's well tie. The ring's corner lies left of the gates' row,
    # and a metal1 run along the tie height joins its strap to the row.
    # LVS passes without the run, as the ring is on no schematic device.
    lassign [at xtg1 vdd] xt1 yt1
    lassign [at xgain vdd] xd yd
    vwire m2 $xd $yt1 $yd
    via 1 $xd $yt1
    via 1 $xd $yd
    hwire m1 $yt1 $xd [lindex [at xtgtin vdd] 0]
    lassign [at xamp vdd] xn yn
    set xw [expr {$ax0 - 0.5}]
    hwire m1 $yt1 $xt1 $xw
    hwire m1 $yn $xw $xn
    vwire m2 $xw $yt1 $yn
    via 1 $xw $yt1
    via 1 $xw $yn

    # guard ring on vss, joined by the tie strips
    select top cell
    lassign [box values] x0 y0 x1 y1
    set x0 [expr {$x0 - 1.2}]
    set y0 [expr {$y0 - 1.2}]
    set x1 [expr {$x1 + 1.2}]
    set y1 [expr {$y1 + 1.2}]
    tiering p $x0 $y0 $x1 $y1
    lassign [at xtgtin vss] - ys
    hwire m1 $ys $x0 [lindex [at xtgtin vss] 0]
    lassign [at xres vss] xs ys
    hwire m1 $ys $x0 $xs
    lassign [at xamp vssright] xs ys
    hwire m1 $ys $xs $x1
    rect m5 [expr {$cx - 0.5}] $y0 [expr {$cx + 0.5}] $cy
    stack 1 5 $cx $y0

    # ports
    pin vss m1 $x0 [expr {($y0 + $y1) / 2.0}]
    pin vdd m1 $xn $yn
    pin out m3 {*}[at xamp out]
    pin vref m2 {*}[at xgain vref]
    pin vb m2 {*}[at xgain vb]
    pin vbp m2 {*}[at xgain vbp]
    pin in_node m1 {*}[at xtgin a]
    pin tin_node m1 {*}[at xtgtin a]
    pin tin_sel m2 {*}[at xtgtin en]
    pin tin_selb m2 {*}[at xtgin en]
    pin gain2 m2 {*}[at xtg2 en]
    pin gain2b m2 {*}[at xtg1 en]

    # inner nets, named as in the schematic so that benches can probe them
    lassign [at xres tap1top] xt yt
    lassign [at xgain tap] - ye
    lassign [at xtg2 stack] xa2
    lassign [at xres tap2left] xr y2
    netname g1 m2 [expr {([lindex [at xtgtin right] 0] + [lindex [at xtgin left] 0]) / 2.0}] $yg2
    netname g2 m2 [expr {([lindex [at xtg1 right] 0] + $xg) / 2.0}] $yg2
    netname tap1 m3 $xt [expr {($yt + $ye) / 2.0}]
    netname tap2 m2 [expr {($xa2 + $xr) / 2.0}] $y2
}

# ---------------------------------------------------------------- build
# Magic's own output goes to build/layout; the make target adds the layers
# that Magic leaves out and writes build/gds/forvel_core.gds.

proc block {name body} {
    global current
    set current $name
    cellname create $name
    pushstack $name
    uplevel 1 $body
    popstack
}

load forvel_core
block forvel_tgate {tgate}
block forvel_gain {gain}
block forvel_resistors {resistors}
block forvel_amp {amp}
set current forvel_core
core
select top cell
file mkdir build/layout
gds write build/layout/forvel_core.gds
quit -noprompt
