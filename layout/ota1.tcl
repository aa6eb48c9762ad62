# ota1 layout: the first integrator's OTA drawn with the kit's Magic device generators (sg13g2::*).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota1.tcl
# Writes $env(OTA1_GDS) (default build/layout/ota1_magic.gds); layout/fixres.py then adds the resistor marker layers.
#
# Floorplan: rows of devices in pairs around a routing channel. A row "up" has its gates on top and the channel above;
# a row "dn" is flipped (gates below, channel below). Each device's drains and sources are strapped on Metal3 across its
# fingers; its gate strip (Metal2) and its straps (Metal4) drop straight into the channel, where every net has one
# Metal3 track. A net that lives in several channels, or on a capacitor, has one Metal4 riser in the right margin.
# The capacitors (MIM, Metal5 / TopMetal1) sit over the rows and reach their risers by tabs. Taps run along the far
# side of each row (p+ on the substrate for vss; n+ in each n-well, tied to that well's body net).
#
# Matching: input pair as 2 x 10 units in a 2-D common centroid (ABBAABBAAB over BAABBAABBA) with dummies at the ends;
# first-stage loads M3A/M3B interdigitated finger by finger (ABBAABBAABBAAB) with dummies; second stages side by side
# in the same orientation; CMFB pairs each ABBAABBAABBA; output sources M7A/M7B in 10-finger units crossed over two
# rows (ABBA over BAAB); Miller capacitors alike, stacked with the same tabs; CMFB mirror MX/MY as XYYXXYYX.

set OUT [expr {[info exists env(OTA1_GDS)] ? $env(OTA1_GDS) : "build/layout/ota1_magic.gds"}]

# ---------------------------------------------------------------------------------------------------------------
# Helpers: geometry, generator calls, drops, channels, risers
# ---------------------------------------------------------------------------------------------------------------
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}
# a via of 0.3 um square (one cut; 0.055 um of metal around it on both layers), with pads of the minimum metal area
# (0.144 um2) stretched along each layer's direction: Metal1 and Metal3 run across, Metal2 and Metal4 up and down
proc via {layer x y} {
    rect $layer [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    set pads [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $layer]
    foreach m $pads {
        if {$m in {m1 m3}} { rect $m [expr {$x-0.23}] [expr {$y-0.16}] [expr {$x+0.23}] [expr {$y+0.16}] } \
        else { rect $m [expr {$x-0.16}] [expr {$y-0.23}] [expr {$x+0.16}] [expr {$y+0.23}] }
    }
}

set ::drops {}        ;# drawn verticals: {layer x y1 y2 net}
set ::reqs {}         ;# drop requests: {chan net layer candidates y}
set ::chanNets [dict create]
set ::used [dict create]     ;# chan,net -> x list
set ::capPads {}      ;# {net x y}

proc gen {type inst params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $inst {*}$params
    select cell $inst
    return [box values]
}
proc moveinst {inst x y} {
    select cell $inst
    move to [snap $x]um [snap $y]um
    select clear
}

# A MOS device: kind n|p, finger width wf, length l, nf fingers, nets d g s; diffusion's left edge at x;
# yref = diffusion top (row up) or bottom (row dn). Returns the diffusion's right edge.
proc mos {chan orient inst kind wf l nf d g s x yref} {
    set type [expr {$kind eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set tb [expr {$orient eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    # source and drain vias over the middle 80 % of the finger: at full length their Metal2 ends 0.15 um from the
    # gate strip (M2.b)
    set bb [gen $type $inst [list w $wf l $l nf $nf guard 0 conn_gates 1 doports 0 viasrc 80 viadrn 80 {*}$tb]]
    set well [expr {$kind eq "p" ? 0.31 : 0.0}]
    set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    if {$orient eq "up"} {
        moveinst $inst [expr {$x - $well}] [expr {$yref + 0.37 - $h}]
        set yt $yref; set yb [expr {$yref - $wf}]; set yg [expr {$yref + 0.22}]
    } else {
        moveinst $inst [expr {$x - $well}] [expr {$yref - 0.37}]
        set yb $yref; set yt [expr {$yref + $wf}]; set yg [expr {$yref - 0.22}]
    }
    set p [expr {$l + 0.38}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$x + 0.15 + $k * $p}] }
    set yc [expr {($yt + $yb) / 2.0}]
    if {$nf == 1} {
        set yd $yc; set ys $yc
    } else {
        # drain strap nearer the channel, source strap farther
        set q [expr {$orient eq "up" ? $wf / 4.0 : -$wf / 4.0}]
        set yd [expr {$yc + $q}]; set ys [expr {$yc - $q}]
    }
    # Metal3 straps with a via2 on every drain (even) and source (odd) stripe
    set dxs {}; set sxs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [lindex $xs $k]
        if {$k % 2 == 0} { via via2 $xk $yd; lappend dxs $xk } else { via via2 $xk $ys; lappend sxs $xk }
    }
    if {$nf > 1} {
        rect m3 [expr {[lindex $dxs 0] - 0.15}] [expr {$yd - 0.18}] [expr {[lindex $dxs end] + 0.15}] [expr {$yd + 0.18}]
        rect m3 [expr {[lindex $sxs 0] - 0.15}] [expr {$ys - 0.18}] [expr {[lindex $sxs end] + 0.15}] [expr {$ys + 0.18}]
    }
    set gxs {}
    for {set k 0} {$k < $nf} {incr k} { lappend gxs [expr {[lindex $xs $k] + $p / 2.0}] }
    # each terminal drops to its net's track (a diode's gate and drain meet there; a dummy's three likewise)
    lappend ::reqs [list $chan $d m4 $dxs $yd]
    lappend ::reqs [list $chan $s m4 $sxs $ys]
    lappend ::reqs [list $chan $g m2 $gxs $yg]
    return [expr {[lindex $xs end] + 0.15}]
}

# A poly resistor (rppd | rhigh), body vertical, pads at both ends; t1 is the pad next to the channel.
proc res {chan orient inst type w l t1 t2 x yref} {
    set bb [gen $type $inst [list w $w l $l guard 0 bar 0 doports 0]]
    set bw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set bh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    if {$orient eq "up"} {
        moveinst $inst $x [expr {$yref + 0.59 - $bh}]
        set yn [expr {$yref + 0.22}]; set yf [expr {$yn - ($bh - 0.74)}]
    } else {
        moveinst $inst $x [expr {$yref - 0.59}]
        set yn [expr {$yref - 0.22}]; set yf [expr {$yn + ($bh - 0.74)}]
    }
    set xc [expr {$x + $bw / 2.0}]
    lappend ::reqs [list $chan $t1 m2 [list $xc] $yn]
    via via2 $xc $yf
    lappend ::reqs [list $chan $t2 m4 [list $xc] $yf]
    return [expr {$x + $bw}]
}

# Depth of a unit below (up) or above (dn) the row's reference line, to place the taps.
proc depth {u} {
    lassign $u inst kind a b
    if {$kind eq "n"} { return [expr {$a + 0.18}] }
    if {$kind eq "p"} { return [expr {$a + 0.31}] }
    # resistor: its generator's box is l + 1.22 um tall (body, two contact heads, implant); 0.59 of it is above yref
    return [expr {$b + 1.22 - 0.59}]
}

# A row: orient, kind of well (n: psub, p: n-wells), segments {body units} drawn left to right from x0.
proc row {chan orient rowkind yref segs {x0 1.0}} {
    set x $x0
    # taps 1 um tall in n-wells, 0.6 um on the substrate, along the far side of each segment (LU.a: no p+ in an
    # n-well more than 20 um from its tie, so a segment's taps follow its own depth, not its deepest neighbour's)
    set tapH [expr {$rowkind eq "p" ? 1.0 : 0.6}]
    set ext {}
    foreach seg $segs {
        lassign $seg body units
        set dmax 0
        foreach u $units { set dd [depth $u]; if {$dd > $dmax} { set dmax $dd } }
        if {$orient eq "up"} {
            set t1 [expr {$yref - $dmax - 0.4 - $tapH}]; set t2 [expr {$t1 + $tapH}]
        } else {
            set t1 [expr {$yref + $dmax + 0.4}]; set t2 [expr {$t1 + $tapH}]
        }
        lappend ext $t1 $t2
        # a segment of PMOS sits in its own n-well tied to its body net; any other on the substrate
        set wellkind [expr {[lindex $units 0 1] eq "p" ? "p" : "n"}]
        set xstart $x
        foreach u $units {
            lassign $u inst kind
            if {$kind eq "n" || $kind eq "p"} {
                lassign $u inst kind wf l nf d g s
                set x [expr {[mos $chan $orient $inst $kind $wf $l $nf $d $g $s $x $yref] + 0.4}]
            } else {
                lassign $u inst kind w l t1n t2n
                set x [expr {[res $chan $orient $inst $kind $w $l $t1n $t2n $x $yref] + 0.9}]
            }
        }
        set xend [expr {$x - 0.4}]
        # tap strip along the far side, its drop just past the last device
        set tx [expr {$xend + 0.75}]
        set tapx2 [expr {$xend + 1.2}]
        set tapx1 [expr {$xstart - 0.3}]
        # taps as n+ (nsd) or p+ (psd) diffusion: Magic's ntap type would write nBuLay under the whole well
        if {$wellkind eq "p"} {
            rect nsd $tapx1 $t1 $tapx2 $t2
            rect nsc [expr {$tapx1 + 0.2}] [expr {($t1 + $t2) / 2 - 0.1}] [expr {$tapx2 - 0.2}] [expr {($t1 + $t2) / 2 + 0.1}]
            set wy1 [expr {$orient eq "up" ? $t1 - 0.31 : $yref - 0.31}]
            set wy2 [expr {$orient eq "up" ? $yref + 0.31 : $t2 + 0.31}]
            rect nwell [expr {$tapx1 - 0.31}] $wy1 [expr {$tapx2 + 0.31}] $wy2
        } else {
            rect psd $tapx1 $t1 $tapx2 $t2
            rect psc [expr {$tapx1 + 0.2}] [expr {($t1 + $t2) / 2 - 0.1}] [expr {$tapx2 - 0.2}] [expr {($t1 + $t2) / 2 + 0.1}]
        }
        rect m1 $tapx1 [expr {($t1 + $t2) / 2 - 0.18}] $tapx2 [expr {($t1 + $t2) / 2 + 0.18}]
        set ty [expr {($t1 + $t2) / 2}]
        via via1 $tx $ty; via via2 $tx $ty
        lappend ::reqs [list $chan $body m4 [list $tx] $ty]
        # n-wells on different nets 1.8 um apart (NW.b1)
        set x [expr {$x + 3.6}]
    }
    return [list $x [tcl::mathfunc::min {*}$ext] [tcl::mathfunc::max {*}$ext]]
}

# The nets of a channel, in order of first use (tracks are stacked in that order from the lower row upward).
proc chan_nets_of {chan} {
    set nets {}
    foreach r $::reqs { if {[lindex $r 0] eq $chan && [lsearch -exact $nets [lindex $r 1]] < 0} { lappend nets [lindex $r 1] } }
    return $nets
}
proc trackw {net} { return [expr {$net in {vdd vss} ? 0.8 : 0.32}] }

# Stacked track centres of a channel from its lower edge y0; returns {ytop dict}.
proc tracks {nets y0} {
    set y [expr {$y0 + 0.45}]
    set d [dict create]
    foreach n $nets {
        set w [trackw $n]
        dict set d $n [expr {$y + $w / 2.0}]
        set y [expr {$y + $w + 0.26}]
    }
    return [list [expr {$y - 0.26 + 0.45}] $d]
}

proc conflict {layer net x ya yb} {
    set lo [expr {min($ya, $yb) - 0.35}]; set hi [expr {max($ya, $yb) + 0.35}]
    foreach dr $::drops {
        lassign $dr l2 x2 y1 y2 n2
        if {$l2 ne $layer || $n2 eq $net} continue
        if {abs($x2 - $x) < 0.6 && $y2 > $lo && $y1 < $hi} { return 1 }
    }
    return 0
}

# Draw every drop of a channel to its track: Metal2 from a gate strip or resistor pad (via2 at the track),
# Metal4 from a strap (via3 at both ends). The first finger whose column is free is taken.
proc drop_all {chan ytr} {
    # terminals with fewest columns to choose from go first
    set mine {}
    foreach r $::reqs { if {[lindex $r 0] eq $chan} { lappend mine $r } }
    set mine [lsort -command {apply {{a b} {expr {[llength [lindex $a 3]] - [llength [lindex $b 3]]}}}} $mine]
    foreach r $mine {
        lassign $r c net layer cands y
        set yt [dict get $ytr $net]
        set ok 0
        foreach x $cands {
            if {![conflict $layer $net $x $y $yt]} { set ok 1; break }
        }
        if {!$ok} { puts stderr "ota1.tcl: no free column for $net in $chan ($layer, $cands)"; exit 1 }
        set y1 [expr {min($y, $yt)}]; set y2 [expr {max($y, $yt)}]
        lappend ::drops [list $layer $x $y1 $y2 $net]
        rect $layer [expr {$x - 0.16}] [expr {$y1 - 0.15}] [expr {$x + 0.16}] [expr {$y2 + 0.15}]
        if {$layer eq "m2"} {
            via via2 $x $yt
        } else {
            via via3 $x $y; via via3 $x $yt
        }
        dict lappend ::used "$chan,$net" $x
    }
}

# nets of a row's data, in the order its requests are made (for sizing its channel before it is drawn)
proc row_nets {segs} {
    set nets {}
    foreach seg $segs {
        foreach u [lindex $seg 1] {
            lassign $u inst kind
            if {$kind eq "n" || $kind eq "p"} { lassign $u inst kind wf l nf d g s; set ns [list $d $s $g] } \
            else { lassign $u inst kind w l a b; set ns [list $a $b] }
            foreach n $ns { if {[lsearch -exact $nets $n] < 0} { lappend nets $n } }
        }
        if {[lsearch -exact $nets [lindex $seg 0]] < 0} { lappend nets [lindex $seg 0] }
    }
    return $nets
}

# A pair of rows around channel chan: rowA (up) from y, rowB (dn) above the channel. Returns the top of rowB's taps.
set ::xmax 0
set ::chanY [dict create]
proc pair {chan y kindA segsA kindB segsB} {
    set dmax 0
    foreach seg $segsA { foreach u [lindex $seg 1] { set dd [depth $u]; if {$dd > $dmax} { set dmax $dd } } }
    set tapH [expr {$kindA eq "p" ? 1.0 : 0.6}]
    set yA [expr {$y + $tapH + 0.4 + $dmax}]
    set rA [row $chan up $kindA $yA $segsA]
    set nets [row_nets $segsA]
    foreach n [row_nets $segsB] { if {[lsearch -exact $nets $n] < 0} { lappend nets $n } }
    lassign [tracks $nets [expr {$yA + 0.37}]] ytop ytr
    dict set ::chanY $chan $ytr
    set rB [row $chan dn $kindB [expr {$ytop + 0.37}] $segsB]
    set ::xmax [expr {max($::xmax, [lindex $rA 0], [lindex $rB 0])}]
    drop_all $chan $ytr
    return [lindex $rB 2]
}

# units of a device split into same-size units after a pattern of letters; dummies at both ends
proc unitlist {pattern map dummy} {
    set us [list [linsert $dummy 0 D[incr ::nd]]]
    set i 0
    foreach c [split $pattern ""] { lappend us [linsert [dict get $map $c] 0 X[incr ::nd]] }
    lappend us [linsert $dummy 0 D[incr ::nd]]
    return $us
}
set ::nd 0

# ---------------------------------------------------------------------------------------------------------------
# Signal path (sizes of cells/ota1.sch): {name kind finger_w l fingers drain gate source}
# ---------------------------------------------------------------------------------------------------------------
# input pair M1/M2, 100/0.5 ng 20 each: 20 units of 2 x 5 um, 2-D common centroid over rows P1 and P2, dummies on tail
set PAIR [dict create A {p 5 0.5 2 d1 inp tail} B {p 5 0.5 2 d2 inn tail}]
set PDUM {p 5 0.5 2 tail tail tail}
# tail M5 100/0.5 ng 20; output sources M7A/M7B 200/0.5 ng 40 each as 4 units of 10 x 5 um, crossed over P3 and P4
set M5  {M5 p 5 0.5 20 tail ib vdd}
set M7  [dict create A {p 5 0.5 10 outp ib vdd} B {p 5 0.5 10 outn ib vdd}]
# first-stage loads M3A/M3B 17.5/0.7 ng 7: one-finger units interleaved; cascodes M4A/M4B 12.5/0.3 ng 5
set M3  [dict create A {n 2.5 0.7 1 c1 vcmfb vss} B {n 2.5 0.7 1 c2 vcmfb vss}]
set NDUM {n 2.5 0.7 1 vss vss vss}
set M4A {M4A n 2.5 0.3 5 d1 vcasn c1}
set M4B {M4B n 2.5 0.3 5 d2 vcasn c2}
# second stages: M6 40/0.3 ng 8, cascode M8 50/0.3 ng 20
set M6A {M6A n 5 0.3 8 e1 d1 vss}
set M6B {M6B n 5 0.3 8 e2 d2 vss}
set M8A {M8A n 2.5 0.3 20 outp vcasn e1}
set M8B {M8B n 2.5 0.3 20 outn vcasn e2}
# Miller: RZ rppd 1/5.25, CC cap_cmim 23 x 23
set RZA {RZA rppd 1 5.25 d1 z1}
set RZB {RZB rppd 1 5.25 d2 z2}
set CAPS_SIGNAL {{CCA 23 z1 outp} {CCB 23 z2 outn}}

# ---------------------------------------------------------------------------------------------------------------
# CMFB and bias (changing: edit sizes here). Same format; pairs MCA*/MCB* split in 2-finger units ABBAABBAABBA.
# ---------------------------------------------------------------------------------------------------------------
set CMA [dict create A {n 4 1 2 x outp sa1} B {n 4 1 2 y vcm sa2}]
set CMB [dict create A {n 4 1 2 x outn sb1} B {n 4 1 2 y vcm sb2}]
set CMPAT ABBAABBAABBA
set MTA1 {MTA1 n 4 2 1 sa1 vbn rsa1}
set MTA2 {MTA2 n 4 2 1 sa2 vbn rsa2}
set MTB1 {MTB1 n 4 2 1 sb1 vbn rsb1}
set MTB2 {MTB2 n 4 2 1 sb2 vbn rsb2}
# CMFB current copy MN 17.5/0.7 ng 7, a diode at vcmfb, beside the second stages (same row as M3A/M3B's channel)
set MN   {MN n 2.5 0.7 7 vcmfb vcmfb vss}
# PMOS mirror MX (diode at x) and MY (gate gy), 32/0.5 ng 8 each, as 2-finger units XYYXXYYX with dummies; MYM
# 32/0.5 ng 8 (gate y) beside them at the row's right end, next to the risers of y and vcmfb
set MXY  [dict create X {p 4 0.5 2 x x vdd} Y {p 4 0.5 2 y gy vdd}]
set PDUM4 {p 4 0.5 1 vdd vdd vdd}
set MXYPAT XYYXXYYX
set MYM  {MYM p 4 0.5 8 vcmfb y vdd}
set MB3  {MB3 n 4 2 2 vbn vbn rb3}
set MU   {MU n 2.5 0.3 1 vcasn vcasn mcas}
set ML   {ML n 1 1 1 mcas vcasn vss}
set MB1  {MB1 p 5 0.5 4 ib ib vdd}
set MB4  {MB4 p 5 0.5 2 vcasn ib vdd}
set M5R  {M5R p 5 0.5 4 vbn ib vdd}
# tail resistors over their devices MT*; RG beside MX/MY (short gy); RCA/RCB past MYM, next to the risers of sa*/sb*
set RES_CMFB {
    {RTA1 rppd 0.5 9.5 rsa1 vss} {RTA2 rppd 0.5 9.5 rsa2 vss} {RTB1 rppd 0.5 9.5 rsb1 vss} {RTB2 rppd 0.5 9.5 rsb2 vss}
    {RB3 rppd 1 9.5 rb3 vss}
}
set RG   {RG rhigh 0.5 20 gy x}
set RCAB {{RCA rhigh 0.5 6 sa1 sa2} {RCB rhigh 0.5 6 sb1 sb2}}
set CAPS_CMFB {{CG 18 y gy} {CRA 16 sa1 sa2} {CRB 16 sb1 sb2}}

# ---------------------------------------------------------------------------------------------------------------
# Draw
# ---------------------------------------------------------------------------------------------------------------
cellname create ota1
load ota1

set y 0
# K1: second stages and the CMFB's current copy (R1), first-stage loads and cascodes (R2)
set y [pair K1 $y n [list [list vss [list $M8A $M6A $M6B $M8B $MN]]] \
                  n [list [list vss [concat [list $M4A] [unitlist ABBAABBAABBAAB $M3 $NDUM] [list $M4B]]]]]
set y [expr {$y + 0.6}]
# K2: CMFB pairs A (R3) and B (R4) with their degenerated tails
set y [pair K2 $y n [list [list vss [unitlist $CMPAT $CMA $NDUM]]] \
                  n [list [list vss [unitlist $CMPAT $CMB $NDUM]]]]
set y [expr {$y + 0.6}]
# K3: the CMFB pairs' degenerated tails, tail bias diode and cascode bias (R5); tail, bias and Miller resistors and
# RG, the CMFB's PMOS mirror MX/MY and MYM in one n-well on vdd, then RCA/RCB (R6)
set y [pair K3 $y n [list [list vss [list $MTA1 $MTA2 $MTB1 $MTB2 $MB3 $MU $ML]]] \
                  n [list [list vss [concat $RES_CMFB [list $RZA $RZB $RG]]] \
                          [list vdd [concat [unitlist $MXYPAT $MXY $PDUM4] [list $MYM]]] [list vss $RCAB]]]
# R6's n-wells and P1's 1.8 um apart (NW.b1)
set y [expr {$y + 2.5}]
# K4: input pair (P1, P2) with the tail (P1) and the bias mirrors (P2)
set y [pair K4 $y p [list [list tail [unitlist ABBAABBAAB $PAIR $PDUM]] [list vdd [list $M5]]] \
                  p [list [list tail [unitlist BAABBAABBA $PAIR $PDUM]] [list vdd [list $M5R $MB1 $MB4]]]]
set y [expr {$y + 1.5}]
# K5: output sources crossed (P3, P4)
set M7U {}
foreach {r pat} {P3 ABBA P4 BAAB} {
    set us {}
    foreach c [split $pat ""] { lappend us [linsert [dict get $M7 $c] 0 M7$c[incr ::nd]] }
    dict set M7U $r $us
}
set ytop [pair K5 $y p [list [list vdd [dict get $M7U P3]]] \
                     p [list [list vdd [dict get $M7U P4]]]]

# ---- risers: one Metal4 column in the right margin for each net in two or more channels or on a capacitor ----
set caps [concat $CAPS_SIGNAL $CAPS_CMFB]
set where [dict create]
dict for {chan ytr} $::chanY { dict for {net yy} $ytr { dict lappend where $net $yy } }
foreach c $caps { lassign $c name a t b; dict lappend where $t cap; dict lappend where $b cap }
set xr [expr {$::xmax + 0.6}]
set riserX [dict create]
dict for {net ys} $where {
    if {[llength $ys] < 2} continue
    set w [expr {$net in {vdd vss} ? 1.0 : 0.32}]
    dict set riserX $net [expr {$xr + $w / 2.0}]
    set xr [expr {$xr + $w + 0.3}]
}

# ---- capacitors: a column over the rows, right edge 1 um left of the risers; bottom plate (Metal5) and top plate
# (TopMetal1) reach their risers by tabs ----
set capPad [dict create]
set cy [expr {$ytop - 1.0}]
foreach c $caps {
    lassign $c name a t b
    set bb [gen cap_cmim $name [list w $a l $a doports 0]]
    set s [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set cx [expr {$::xmax - 0.4 - $s}]
    moveinst $name $cx [expr {$cy - $s}]
    set xc [expr {$cx + $s / 2.0}]; set yc [expr {$cy - $s / 2.0}]
    # bottom plate tab, Metal5, to the riser of net b
    set yb [expr {$yc - $a / 4.0}]
    set xb [dict get $riserX $b]
    rect m5 [expr {$cx + $s - 0.5}] [expr {$yb - 0.5}] [expr {$xb + 0.5}] [expr {$yb + 0.5}]
    via via4 $xb $yb
    dict lappend capPad $b $yb
    # top plate tab, TopMetal1, down through TopVia1 to a Metal5 island and Via4 onto the riser of net t
    set yt [expr {$yc + $a / 4.0}]
    set xt [dict get $riserX $t]
    rect m6 [expr {$xc}] [expr {$yt - 1.0}] [expr {$xt + 1.0}] [expr {$yt + 1.0}]
    rect m5 [expr {$xt - 0.7}] [expr {$yt - 0.7}] [expr {$xt + 0.7}] [expr {$yt + 0.7}]
    rect via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]
    via via4 $xt $yt
    dict lappend capPad $t $yt
    set cy [expr {$cy - $s - 1.5}]
}

# ---- tracks, then risers ----
dict for {chan ytr} $::chanY {
    dict for {net yy} $ytr {
        set xs [dict get $::used "$chan,$net"]
        if {[dict exists $riserX $net]} { lappend xs [dict get $riserX $net]; via via3 [dict get $riserX $net] $yy }
        set w [trackw $net]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yy - $w / 2.0}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yy + $w / 2.0}]
    }
}
dict for {net x} $riserX {
    set ys {}
    dict for {chan ytr} $::chanY { if {[dict exists $ytr $net]} { lappend ys [dict get $ytr $net] } }
    if {[dict exists $capPad $net]} { lappend ys {*}[dict get $capPad $net] }
    set w [expr {$net in {vdd vss} ? 1.0 : 0.32}]
    rect m4 [expr {$x - $w / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$x + $w / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ---- ports: a label on each port's riser (Metal4) past its last via, or at the left end of its track (Metal3) ----
set i 0
foreach p {vdd vss inp inn outp outn vcm ib} {
    if {[dict exists $riserX $p]} {
        set x [dict get $riserX $p]
        set ys {}
        dict for {chan ytr} $::chanY { if {[dict exists $ytr $p]} { lappend ys [dict get $ytr $p] } }
        if {[dict exists $capPad $p]} { lappend ys {*}[dict get $capPad $p] }
        set yy [expr {[tcl::mathfunc::max {*}$ys] + 0.28}]
        set layer m4
    } else {
        dict for {chan ytr} $::chanY {
            if {[dict exists $ytr $p]} {
                set yy [dict get $ytr $p]
                set x [expr {[tcl::mathfunc::min {*}[dict get $::used "$chan,$p"]] - 0.27}]
                break
            }
        }
        set layer m3
    }
    box values [snap $x]um [snap $yy]um [snap $x]um [snap $yy]um
    label $p c $layer
    port make [incr i]
}

select top cell
puts "ota1 box (um): [box values]"
gds write $OUT
quit -noprompt
