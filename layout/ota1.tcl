# ota1, ota2: the integrators' OTAs drawn with the kit's Magic device generators
# Run: OTA=ota1|ota2 OTA_GDS=out.gds magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota1.tcl
# Floorplan and matching: the datasheet, "Layout of ota1 and ota2". layout/fixres.py adds the resistor marker layers.

set OTA [expr {[info exists env(OTA)] ? $env(OTA) : "ota1"}]
set OUT [expr {[info exists env(OTA_GDS)] ? $env(OTA_GDS) : "build/layout/${OTA}_magic.gds"}]

# ---------------------------------------------------------------------------------------------------------------
# Sizes, one table per OTA, as in its schematic. MOS: {w l ng} (whole device, um); resistors: {w l} of one unit
# (RC and RG are four units in series); capacitors: {w l}.
# ---------------------------------------------------------------------------------------------------------------
set SIZES [dict create ota1 {
    M1  {100 0.5 20}  M5  {100 0.5 20}  M7  {200 0.5 40}
    M3  {17.5 0.7 7}  M4  {12.5 0.3 5}  M6  {40 0.3 8}    M8  {50 0.3 20}
    MC  {48 1 12}     MT  {4 2 1}       MN  {17.5 0.7 7}
    MX  {32 0.5 8}    MYM {32 0.5 8}    MB3 {8 2 2}       MU  {2.5 0.3 1}  ML {1 1 1}
    MB1 {20 0.5 4}    MB4 {10 0.5 2}    M5R {20 0.5 4}
    RZ  {1 5.25}      RT  {0.5 9.5}     RB3 {1 9.5}       RC  {0.5 13.1}   RG {0.5 9.5}
    CC  {23 23}       CR  {16 16}       CG  {18 45}
} ota2 {
    M1  {50 0.5 20}   M5  {50 0.5 20}   M7  {100 0.5 40}
    M3  {8.75 0.7 7}  M4  {6.25 0.3 5}  M6  {20 0.3 8}    M8  {25 0.3 20}
    MC  {24 1 12}     MT  {2 2 1}       MN  {8.75 0.7 7}
    MX  {16 0.5 8}    MYM {16 0.5 8}    MB3 {4 2 2}       MU  {1.25 0.3 1} ML {0.5 1 1}
    MB1 {10 0.5 4}    MB4 {5 0.5 2}     M5R {10 0.5 4}
    RZ  {0.5 5.25}    RT  {0.5 19}      RB3 {0.5 9.5}     RC  {0.5 30}     RG {0.5 14.25}
    CC  {11.5 23}     CR  {8 16}        CG  {9 45}
}]
set SZ [dict get $SIZES $OTA]
# finger width, length and fingers of a MOS entry; {w l} of a resistor or capacitor entry
proc fw {dev} { lassign [dict get $::SZ $dev] w l ng; return [expr {$w / double($ng)}] }
proc ln {dev} { return [lindex [dict get $::SZ $dev] 1] }
proc ng {dev} { return [lindex [dict get $::SZ $dev] 2] }
proc wl {dev} { return [dict get $::SZ $dev] }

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
set ::used [dict create]     ;# chan,net -> x list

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
# a resistor's generator box {width height}, measured once per size on a scratch instance
set ::resbox [dict create]
proc resbox {type w l} {
    set k "$type,$w,$l"
    if {![dict exists $::resbox $k]} {
        set bb [gen $type RSCRATCH [list w $w l $l guard 0 bar 0 doports 0]]
        select cell RSCRATCH
        delete
        dict set ::resbox $k [list [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
    }
    return [dict get $::resbox $k]
}

# A MOS device: kind n|p, finger width wf, length l, nf fingers, nets d g s; diffusion's left edge at x;
# yref = diffusion top (row up) or bottom (row dn). Returns the diffusion's right edge.
proc mos {chan orient inst kind wf l nf d g s x yref} {
    set type [expr {$kind eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set tb [expr {$orient eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    # source and drain vias over the middle 80 % of the finger: at full length their Metal2 ends 0.15 um from the
    # gate strip (M2.b)
    # on a finger under 0.9 um the generator's Metal2 stripe (at least its minimum area) reaches the gate strip: the
    # stripes get no Metal2, and via1 is drawn with via2 below
    set v [expr {$wf < 0.9 ? 0 : 80}]
    set bb [gen $type $inst [list w $wf l $l nf $nf guard 0 conn_gates 1 doports 0 viasrc $v viadrn $v {*}$tb]]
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
    # a via pad nearer than 0.39 um to the channel-side edge of the diffusion comes within 0.21 um of the gate
    # strip's contact pads (M2.b): on narrow fingers the vias move away from the channel
    set sg [expr {$orient eq "up" ? 1.0 : -1.0}]
    set ylim [expr {($orient eq "up" ? $yt : $yb) - $sg * 0.39}]
    if {$nf == 1} {
        set yd [expr {$sg * $yc < $sg * $ylim ? $yc : $ylim}]; set ys $yd
    } else {
        # drain strap nearer the channel, source strap farther (at least 0.6 um apart: Metal3 0.36 wide)
        set q [expr {max($wf / 4.0, 0.3)}]
        set yd [expr {$yc + $sg * $q}]; set ys [expr {$yc - $sg * $q}]
        if {$sg * $yd > $sg * $ylim} { set yd $ylim; set ys [expr {$ylim - $sg * 0.6}] }
    }
    # Metal3 straps with a via2 on every drain (even) and source (odd) stripe
    set dxs {}; set sxs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [lindex $xs $k]
        set yk [expr {$k % 2 == 0 ? $yd : $ys}]
        if {$v == 0} { via via1 $xk $yk }
        via via2 $xk $yk
        if {$k % 2 == 0} { lappend dxs $xk } else { lappend sxs $xk }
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

# One poly resistor unit (rppd | rhigh), body vertical, pads at both ends, placed at x; returns {xc yn yf right}:
# its centre line, the pad next to the channel and the far pad.
proc resunit {orient inst type w l x yref} {
    gen $type $inst [list w $w l $l guard 0 bar 0 doports 0]
    lassign [resbox $type $w $l] bw bh
    if {$orient eq "up"} {
        moveinst $inst $x [expr {$yref + 0.59 - $bh}]
        set yn [expr {$yref + 0.22}]; set yf [expr {$yn - ($bh - 0.74)}]
    } else {
        moveinst $inst $x [expr {$yref - 0.59}]
        set yn [expr {$yref - 0.22}]; set yf [expr {$yn + ($bh - 0.74)}]
    }
    return [list [expr {$x + $bw / 2.0}] $yn $yf [expr {$x + $bw}]]
}

# A resistor, t1 on the pad next to the channel (Metal2 drop), t2 on the far pad (Metal4 drop back past the body).
proc res {chan orient inst type w l t1 t2 x yref} {
    lassign [resunit $orient $inst $type $w $l $x $yref] xc yn yf right
    lappend ::reqs [list $chan $t1 m2 [list $xc] $yn]
    via via2 $xc $yf
    lappend ::reqs [list $chan $t2 m4 [list $xc] $yf]
    return $right
}

# Resistor units in series, nets n0 .. nN, drawn side by side as a meander: unit i runs from n(i) to n(i+1), and
# neighbours are joined pad to pad on Metal2, alternately at the far side and the channel side, so that with an even
# count both ends (n0, nN) sit next to the channel and the inner nodes never leave the chain.
proc chain {chan orient inst type w l nets x} {
    global chainY
    set n [expr {[llength $nets] - 1}]
    set pads {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [resunit $orient $inst[expr {$i + 1}] $type $w $l $x $::chainY] xc yn yf right
        lappend pads [list $xc $yn $yf]
        set x [expr {$right + 0.9}]
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lindex $pads $i] xa yna yfa
        lassign [lindex $pads [expr {$i + 1}]] xb
        set yy [expr {$i % 2 == 0 ? $yfa : $yna}]
        rect m2 [expr {$xa - 0.16}] [expr {$yy - 0.16}] [expr {$xb + 0.16}] [expr {$yy + 0.16}]
    }
    lassign [lindex $pads 0] x0 yn0
    lappend ::reqs [list $chan [lindex $nets 0] m2 [list $x0] $yn0]
    lassign [lindex $pads end] xe yne yfe
    if {($n - 1) % 2 == 1} {
        lappend ::reqs [list $chan [lindex $nets end] m2 [list $xe] $yne]
    } else {
        via via2 $xe $yfe
        lappend ::reqs [list $chan [lindex $nets end] m4 [list $xe] $yfe]
    }
    return [expr {$x - 0.9}]
}

# Unit formats: MOS {inst n|p wf l nf d g s}; resistor {inst rppd|rhigh w l t1 t2}; chain {inst chain type w l nets}.
proc ukind {u} {
    set k [lindex $u 1]
    if {$k in {n p}} { return mos }
    if {$k eq "chain"} { return chain }
    return res
}
# Depth of a unit below (up) or above (dn) the row's reference line, to place the taps.
proc depth {u} {
    switch [ukind $u] {
        mos   { lassign $u inst kind a; return [expr {$a + ($kind eq "p" ? 0.31 : 0.18)}] }
        res   { lassign $u inst type w l; return [expr {[lindex [resbox $type $w $l] 1] + 0.36 - 0.59}] }
        chain { lassign $u inst k type w l; return [expr {[lindex [resbox $type $w $l] 1] + 0.36 - 0.59}] }
    }
}
# Width of a unit, and the gap after it
proc uwidth {u} {
    switch [ukind $u] {
        mos   { lassign $u inst kind wf l nf; return [expr {$nf * ($l + 0.38) + 0.3}] }
        res   { lassign $u inst type w l; return [lindex [resbox $type $w $l] 0] }
        chain {
            lassign $u inst k type w l nets
            set n [expr {[llength $nets] - 1}]
            return [expr {$n * [lindex [resbox $type $w $l] 0] + ($n - 1) * 0.9}]
        }
    }
}
proc ugap {u} { return [expr {[ukind $u] eq "mos" ? 0.4 : 0.9}] }
# Width of a row from its left edge to the right end of its last tap strip (and n-well)
proc row_width {segs} {
    set x 0.0
    foreach seg $segs {
        set xstart $x
        foreach u [lindex $seg 1] { set x [expr {$x + [uwidth $u] + [ugap $u]}] }
        set xend [expr {$x - 0.4}]
        set right [expr {$xend + 1.2 + ([lindex $seg 1 0 1] eq "p" ? 0.31 : 0.0)}]
        set x [expr {$x + 3.6}]
    }
    return [expr {$right + 0.3}]
}

# A row: orient, kind of well (n: psub, p: n-wells), segments {body units} drawn left to right from x0.
proc row {chan orient rowkind yref segs x0} {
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
        set ::chainY $yref
        foreach u $units {
            switch [ukind $u] {
                mos {
                    lassign $u inst kind wf l nf d g s
                    set x [mos $chan $orient $inst $kind $wf $l $nf $d $g $s $x $yref]
                }
                res {
                    lassign $u inst kind w l t1n t2n
                    set x [res $chan $orient $inst $kind $w $l $t1n $t2n $x $yref]
                }
                chain {
                    lassign $u inst k type w l nets
                    set x [chain $chan $orient $inst $type $w $l $nets $x]
                }
            }
            set x [expr {$x + [ugap $u]}]
        }
        set xend [expr {$x - 0.4}]
        # tap strip along the far side, its drop just past the last device, or on the substrate just before the first
        set tx [expr {$xend + 0.75}]
        set tapx2 [expr {$xend + 1.2}]
        set tapx1 [expr {$xstart - ($wellkind eq "p" ? 0.3 : 1.0)}]
        set txs [expr {$wellkind eq "p" ? [list $tx] : [list $tx [expr {$xstart - 0.55}]]}]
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
        foreach t $txs { via via1 $t $ty; via via2 $t $ty }
        lappend ::reqs [list $chan $body m4 $txs $ty]
        # n-wells on different nets 1.8 um apart (NW.b1)
        set x [expr {$x + 3.6}]
    }
    return [list $x [tcl::mathfunc::min {*}$ext] [tcl::mathfunc::max {*}$ext]]
}

# Net groups that keep apart: a track or riser of one group stands 0.7 um from one of another, and a CMFB net 1.2 um
# from any other (0.26 / 0.3 um within a group, and between vdd or vss and any net but the CMFB's, whose every fF to
# ground costs common-mode phase margin).
proc group {net} {
    if {$net in {x y gy sa1 sa2 sb1 sb2 vcmfb vbn}} { return cmfb }
    if {$net in {outp outn}} { return out }
    if {$net in {d1 d2 z1 z2}} { return d }
    if {$net in {vdd vss}} { return supply }
    return other
}
proc apart {a b} {
    set ga [group $a]; set gb [group $b]
    if {$ga eq "supply" && $gb eq "cmfb" || $ga eq "cmfb" && $gb eq "supply"} { return 1 }
    if {$ga eq "supply" || $gb eq "supply" || $ga eq "other" && $gb eq "other"} { return 0 }
    if {$ga ne $gb} { return 1 }
    # within the CMFB group only the two plates of one capacitor sit side by side
    if {$ga eq "cmfb"} { return [expr {[lsort [list $a $b]] ni {{sa1 sa2} {sb1 sb2} {gy y}}}] }
    return 0
}

# nets of a row's data, in the order its requests are made (for sizing its channel before it is drawn)
proc row_nets {segs} {
    set nets {}
    foreach seg $segs {
        foreach u [lindex $seg 1] {
            switch [ukind $u] {
                mos   { lassign $u inst kind wf l nf d g s; set ns [list $d $s $g] }
                res   { lassign $u inst kind w l a b; set ns [list $a $b] }
                chain { lassign $u inst k type w l nets_; set ns [list [lindex $nets_ 0] [lindex $nets_ end]] }
            }
            foreach n $ns { if {[lsearch -exact $nets $n] < 0} { lappend nets $n } }
        }
        if {[lsearch -exact $nets [lindex $seg 0]] < 0} { lappend nets [lindex $seg 0] }
    }
    return $nets
}
proc trackw {net} { return [expr {$net in {vdd vss} ? 0.8 : 0.32}] }

# Stacked track centres of a channel from its lower edge y0, in the given order; returns {ytop dict}.
proc tracks {nets y0} {
    set y [expr {$y0 + 0.45}]
    set d [dict create]
    set prev ""
    foreach n $nets {
        if {$prev ne "" && [apart $prev $n]} { set y [expr {$y + ([group $prev] eq "cmfb" || [group $n] eq "cmfb" ? 0.94 : 0.44)}] }
        set w [trackw $n]
        dict set d $n [expr {$y + $w / 2.0}]
        set y [expr {$y + $w + 0.26}]
        set prev $n
    }
    return [list [expr {$y - 0.26 + 0.45}] $d]
}

# 1 if a drop of layer from ya to yb at x would come too near another drawn there; 0 if free; or {bridge x2} if the
# only one near is of the same net and comes from the other side of the track at yt (the two meet there)
proc conflict {layer net x ya yb yt} {
    set lo [expr {min($ya, $yb) - 0.7}]; set hi [expr {max($ya, $yb) + 0.7}]
    set res 0
    foreach dr $::drops {
        lassign $dr l2 x2 y1 y2 n2
        if {$l2 ne $layer} continue
        if {abs($x2 - $x) >= 0.6 || $y2 <= $lo || $y1 >= $hi} continue
        # drops of one net may share a column, or meet at their track from opposite sides, but not stand side by side
        # (M2.b, M4.b, V3.b)
        if {$n2 eq $net && abs($x2 - $x) < 0.01} continue
        set mine [expr {min($ya, $yb) < $yt - 0.01 ? "below" : "above"}]
        set his [expr {$y1 < $yt - 0.01 ? "below" : "above"}]
        if {$n2 eq $net && $mine ne $his && $res == 0} { set res [list bridge $x2]; continue }
        return 1
    }
    return $res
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
        # a free column first; else one that meets a drop of the same net at the track from the other side
        set pick ""
        foreach x $cands { if {[conflict $layer $net $x $y $yt $yt] == 0} { set pick [list $x 0]; break } }
        if {$pick eq ""} {
            foreach x $cands {
                set c [conflict $layer $net $x $y $yt $yt]
                if {[llength $c] == 2} { set pick [list $x [lindex $c 1]]; break }
            }
        }
        if {$pick eq ""} {
            puts stderr "ota1.tcl: no free column for $net in $chan ($layer, $cands, from y $y to $yt)"
            foreach dr $::drops { if {[lindex $dr 0] eq $layer && abs([lindex $dr 1] - [lindex $cands 0]) < 2.0} { puts stderr "  near: $dr" } }
            exit 1
        }
        lassign $pick x x2
        set y1 [expr {min($y, $yt)}]; set y2 [expr {max($y, $yt)}]
        lappend ::drops [list $layer $x $y1 $y2 $net]
        rect $layer [expr {$x - 0.16}] [expr {$y1 - 0.15}] [expr {$x + 0.16}] [expr {$y2 + 0.15}]
        if {$layer eq "m4"} { via via3 $x $y }
        if {$x2 == 0} {
            via [expr {$layer eq "m2" ? "via2" : "via3"}] $x $yt
        } else {
            # joined on its own layer to the other drop's via at the track
            rect $layer [expr {min($x, $x2) - 0.16}] [expr {$yt - 0.23}] [expr {max($x, $x2) + 0.16}] [expr {$yt + 0.23}]
        }
        dict lappend ::used "$chan,$net" $x
    }
}

# A pair of rows around channel chan: rowA (up) from y, rowB (dn) above the channel, both ending at the right edge XR;
# tracks in the order given (nets not named follow in order of first use). Returns the top of rowB's taps.
set ::chanY [dict create]
proc pair {chan y kindA segsA kindB segsB order} {
    set dmax 0
    foreach seg $segsA { foreach u [lindex $seg 1] { set dd [depth $u]; if {$dd > $dmax} { set dmax $dd } } }
    set tapH [expr {$kindA eq "p" ? 1.0 : 0.6}]
    set yA [expr {$y + $tapH + 0.4 + $dmax}]
    set rA [row $chan up $kindA $yA $segsA [expr {$::XR - [row_width $segsA]}]]
    set present [concat [row_nets $segsA] [row_nets $segsB]]
    set nets {}
    foreach n [concat $order $present] { if {$n in $present && [lsearch -exact $nets $n] < 0} { lappend nets $n } }
    lassign [tracks $nets [expr {$yA + 0.37}]] ytop ytr
    dict set ::chanY $chan $ytr
    set rB [row $chan dn $kindB [expr {$ytop + 0.37}] $segsB [expr {$::XR - [row_width $segsB]}]]
    drop_all $chan $ytr
    puts "$chan: rows at y = [format %.2f $yA], [format %.2f [expr {$ytop + 0.37}]]"
    return [lindex $rB 2]
}

# units of a device split into same-size units after a pattern of letters; dummies at both ends
proc unitlist {pattern map dummy} {
    set us [list [linsert $dummy 0 D[incr ::nd]]]
    foreach c [split $pattern ""] { lappend us [linsert [dict get $map $c] 0 X[incr ::nd]] }
    lappend us [linsert $dummy 0 D[incr ::nd]]
    return $us
}
set ::nd 0

# ---------------------------------------------------------------------------------------------------------------
# Devices, from the size table: {name kind finger_w l fingers drain gate source}
# ---------------------------------------------------------------------------------------------------------------
# input pair M1/M2 (ng 20 each): 20 two-finger units, 2-D common centroid over rows P1 and P2, dummies on tail
set wP [fw M1]; set lP [ln M1]
set PAIR [dict create A [list p $wP $lP 2 d1 inp tail] B [list p $wP $lP 2 d2 inn tail]]
set PDUM [list p $wP $lP 2 tail tail tail]
# tail M5; output sources M7A/M7B (ng 40 each) as 4 units of 10 fingers, crossed over P3 and P4
set M5  [list M5 p [fw M5] [ln M5] [ng M5] tail ib vdd]
set n7  [expr {[ng M7] / 4}]
set M7  [dict create A [list p [fw M7] [ln M7] $n7 outp ib vdd] B [list p [fw M7] [ln M7] $n7 outn ib vdd]]
# first-stage loads M3A/M3B: one-finger units interleaved; cascodes M4A/M4B
set M3  [dict create A [list n [fw M3] [ln M3] 1 c1 vcmfb vss] B [list n [fw M3] [ln M3] 1 c2 vcmfb vss]]
set NDUM [list n [fw M3] [ln M3] 1 vss vss vss]
set M4A [list M4A n [fw M4] [ln M4] [ng M4] d1 vcasn c1]
set M4B [list M4B n [fw M4] [ln M4] [ng M4] d2 vcasn c2]
# second stages M6, cascodes M8
set M6A [list M6A n [fw M6] [ln M6] [ng M6] e1 d1 vss]
set M6B [list M6B n [fw M6] [ln M6] [ng M6] e2 d2 vss]
set M8A [list M8A n [fw M8] [ln M8] [ng M8] outp vcasn e1]
set M8B [list M8B n [fw M8] [ln M8] [ng M8] outn vcasn e2]
# Miller: RZ rppd, CC cap_cmim (top plate first)
lassign [wl RZ] wz lz
set RZA [list RZA rppd $wz $lz d1 z1]
set RZB [list RZB rppd $wz $lz d2 z2]
lassign [wl CC] wc lc
set CAPS_SIGNAL [list [list CCA $wc $lc z1 outp] [list CCB $wc $lc z2 outn]]

# CMFB pairs MCA*/MCB*: two-finger units ABBAABBAABBA; degenerated tails MT* over RT*
set wM [fw MC]; set lM [ln MC]
set CMA [dict create A [list n $wM $lM 2 x outp sa1] B [list n $wM $lM 2 y vcm sa2]]
set CMB [dict create A [list n $wM $lM 2 x outn sb1] B [list n $wM $lM 2 y vcm sb2]]
set CMPAT ABBAABBAABBA
set MTA1 [list MTA1 n [fw MT] [ln MT] [ng MT] sa1 vbn rsa1]
set MTA2 [list MTA2 n [fw MT] [ln MT] [ng MT] sa2 vbn rsa2]
set MTB1 [list MTB1 n [fw MT] [ln MT] [ng MT] sb1 vbn rsb1]
set MTB2 [list MTB2 n [fw MT] [ln MT] [ng MT] sb2 vbn rsb2]
# CMFB current copy MN, a diode at vcmfb, beside the second stages
set MN   [list MN n [fw MN] [ln MN] [ng MN] vcmfb vcmfb vss]
# PMOS mirror MX (diode at x) and MY (gate gy) as 2-finger units XYYXXYYX with dummies; MYM (gate y) and the bias
# copy M5R beside them
set wX [fw MX]; set lX [ln MX]
set MXY  [dict create X [list p $wX $lX 2 x x vdd] Y [list p $wX $lX 2 y gy vdd]]
set PDUM4 [list p $wX $lX 1 vdd vdd vdd]
set MXYPAT XYYXXYYX
set MYM  [list MYM p [fw MYM] [ln MYM] [ng MYM] vcmfb y vdd]
set M5R  [list M5R p [fw M5R] [ln M5R] [ng M5R] vbn ib vdd]
set MB3  [list MB3 n [fw MB3] [ln MB3] [ng MB3] vbn vbn rb3]
set MU   [list MU n [fw MU] [ln MU] [ng MU] vcasn vcasn mcas]
set ML   [list ML n [fw ML] [ln ML] [ng ML] mcas vcasn vss]
set MB1  [list MB1 p [fw MB1] [ln MB1] [ng MB1] ib ib vdd]
set MB4  [list MB4 p [fw MB4] [ln MB4] [ng MB4] vcasn ib vdd]
# tail resistors RT* and RB3; RC chains (sa1-sa2, sb1-sb2) and the RG chain (x to gy) beside them
lassign [wl RT] wt lt
lassign [wl RB3] wb lb
set RES_T [list [list RTA1 rppd $wt $lt rsa1 vss] [list RTA2 rppd $wt $lt rsa2 vss] \
                [list RTB1 rppd $wt $lt rsb1 vss] [list RTB2 rppd $wt $lt rsb2 vss] [list RB3 rppd $wb $lb rb3 vss]]
lassign [wl RC] wrc lrc
lassign [wl RG] wrg lrg
set RCA [list RCA chain rppd $wrc $lrc {sa1 sam1 sam2 sam3 sa2}]
set RCB [list RCB chain rppd $wrc $lrc {sb1 sbm1 sbm2 sbm3 sb2}]
set RG  [list RG chain rppd $wrg $lrg {x gm1 gm2 gm3 gy}]
lassign [wl CR] wr lr
lassign [wl CG] wg lg
set CAPS_CMFB [list [list CRA $wr $lr sa1 sa2] [list CRB $wr $lr sb1 sb2] [list CG $wg $lg y gy]]

# ---------------------------------------------------------------------------------------------------------------
# Rows (segments {body units}) and channels, bottom to top
# ---------------------------------------------------------------------------------------------------------------
cellname create $OTA
load $OTA

# K2: CMFB pairs A (R3) and B (R4)
set R3 [list [list vss [unitlist $CMPAT $CMA $NDUM]]]
set R4 [list [list vss [unitlist $CMPAT $CMB $NDUM]]]
# K3: the pairs' tails and the tail bias diode, MYM and the bias copy M5R in an n-well on vdd (R5); every CMFB
# resistor, the RG chain (x to gy) last, next to MX/MY in an n-well on vdd (R6): the tall resistors stand on the
# side away from K2, so that K2 and K3 stay close
set R5 [list [list vss [list $MTA1 $MTA2 $MTB1 $MTB2 $MB3]] [list vdd [list $MYM $M5R]]]
set R6 [list [list vss [concat $RES_T [list $RCA $RCB $RG]]] [list vdd [unitlist $MXYPAT $MXY $PDUM4]]]
# K1: second stages, the CMFB's current copy and the cascode bias (R1), Miller resistors; first-stage loads and
# cascodes (R2)
set R1 [list [list vss [list $M8A $M6A $M6B $M8B $MN $MU $ML]] [list vss [list $RZA $RZB]]]
set R2 [list [list vss [concat [list $M4A] [unitlist ABBAABBAABBAAB $M3 $NDUM] [list $M4B]]]]
# K4: input pair (P1, P2) with the tail (P1) and the bias mirrors (P2)
set P1 [list [list tail [unitlist ABBAABBAAB $PAIR $PDUM]] [list vdd [list $M5]]]
set P2 [list [list tail [unitlist BAABBAABBA $PAIR $PDUM]] [list vdd [list $MB1 $MB4]]]
# K5: output sources crossed (P3, P4)
set M7U {}
foreach {r pat} {P3 ABBA P4 BAAB} {
    set us {}
    foreach c [split $pat ""] { lappend us [linsert [dict get $M7 $c] 0 M7$c[incr ::nd]] }
    dict set M7U $r $us
}
set P3 [list [list vdd [dict get $M7U P3]]]
set P4 [list [list vdd [dict get $M7U P4]]]

# common right edge of every row
set wmax 0
foreach r [list $R1 $R2 $R3 $R4 $R5 $R6 $P1 $P2 $P3 $P4] { set wmax [expr {max($wmax, [row_width $r])}] }
set ::XR [expr {$wmax + 1.0}]
puts "rows end at x = [format %.2f $::XR]"

set y 0
set y [pair K2 $y n $R3 n $R4 {outp outn vss vcm x y sa1 sa2 sb1 sb2}]
set y [expr {$y + 0.6}]
set y [pair K3 $y n $R5 n $R6 {rsa1 rsa2 rsb1 rsb2 rb3 vss sa1 sa2 sb1 sb2 vbn x gy y vcmfb vdd ib}]
# R6's n-well and R1's substrate ties apart
set y [expr {$y + 1.2}]
set y [pair K1 $y n $R1 n $R2 {outp outn e1 e2 mcas vcasn vss vcmfb c1 c2 d1 d2 z1 z2}]
# R2's substrate ties and P1's n-wells apart
set y [expr {$y + 1.5}]
set y [pair K4 $y p $P1 p $P2 {}]
set y [expr {$y + 1.5}]
set ytop [pair K5 $y p $P3 p $P4 {}]

# ---- risers: one Metal4 column in the right margin for each net in two or more channels or on a capacitor; signal
# nets first, then vss between them and the CMFB's nets, then vdd ----
set caps [concat $CAPS_CMFB $CAPS_SIGNAL]
set where [dict create]
dict for {chan ytr} $::chanY { dict for {net yy} $ytr { dict lappend where $net $yy } }
foreach c $caps { lassign $c name w l t b; dict lappend where $t cap; dict lappend where $b cap }
set RISERS {outp outn z1 z2 d1 d2 vcasn ib vss vcmfb x sa1 sa2 sb1 sb2 y gy vdd}
dict for {net ys} $where {
    if {[llength $ys] >= 2 && $net ni $RISERS} { puts stderr "ota1.tcl: $net needs a riser"; exit 1 }
}
set xr [expr {$::XR + 0.6}]
set riserX [dict create]
set prev ""
foreach net $RISERS {
    if {![dict exists $where $net] || [llength [dict get $where $net]] < 2} continue
    if {$prev ne "" && [apart $prev $net]} { set xr [expr {$xr + ([group $prev] eq "cmfb" || [group $net] eq "cmfb" ? 0.9 : 0.4)}] }
    set w [expr {$net in {vdd vss} ? 1.0 : 0.32}]
    dict set riserX $net [expr {$xr + $w / 2.0}]
    set xr [expr {$xr + $w + 0.3}]
    set prev $net
}

# ---- capacitors: a column right of the risers, over bare substrate, in the order listed (CMFB ones first, beside
# K2/K3; then the Miller capacitors), each as near its nets' tracks as the others allow and the column kept within
# the rows' height where it fits; bottom plate (Metal5) and top plate (TopMetal1) reach their risers by tabs ----
set capPad [dict create]
set cx [expr {$xr + 1.5}]
set cys {}; set shs {}; set sws {}
set cymin 0.0
foreach c $caps {
    lassign $c name w l t b
    set bb [gen cap_cmim $name [list w $w l $l wmax 50 lmax 50 doports 0]]
    set sw [expr {[lindex $bb 2] - [lindex $bb 0]}]
    set sh [expr {[lindex $bb 3] - [lindex $bb 1]}]
    # out of the way until placed (a new instance on top of an earlier one confuses its box)
    moveinst $name $cx [expr {-200.0 - 100.0 * [llength $cys]}]
    set ty {}
    foreach n [list $t $b] { foreach v [dict get $where $n] { if {$v ne "cap"} { lappend ty $v } } }
    set target [expr {([tcl::mathfunc::min {*}$ty] + [tcl::mathfunc::max {*}$ty]) / 2.0 - $sh / 2.0}]
    set cy [expr {max($target, $cymin)}]
    lappend cys $cy; lappend shs $sh; lappend sws $sw
    set cymin [expr {$cy + $sh + 1.5}]
}
set total [expr {[tcl::mathop::+ {*}$shs] + 1.5 * ([llength $shs] - 1)}]
set lim [expr {max($ytop, $total)}]
for {set k [expr {[llength $caps] - 1}]} {$k >= 0} {incr k -1} {
    set cy [expr {min([lindex $cys $k], $lim - [lindex $shs $k])}]
    lset cys $k $cy
    set lim [expr {$cy - 1.5}]
}
foreach c $caps cy $cys sh $shs sw $sws {
    lassign $c name w l t b
    moveinst $name $cx $cy
    set xc [expr {$cx + $sw / 2.0}]; set yc [expr {$cy + $sh / 2.0}]
    # bottom plate tab, Metal5, to the riser of net b
    set yb [expr {$yc - $sh / 4.0}]
    set xb [dict get $riserX $b]
    rect m5 [expr {$xb - 0.5}] [expr {$yb - 0.5}] [expr {$cx + 0.5}] [expr {$yb + 0.5}]
    via via4 $xb $yb
    dict lappend capPad $b $yb
    # top plate tab, TopMetal1, down through TopVia1 to a Metal5 island and Via4 onto the riser of net t
    set yt [expr {$yc + $sh / 4.0}]
    set xt [dict get $riserX $t]
    rect m6 [expr {$xt - 1.0}] [expr {$yt - 1.0}] $xc [expr {$yt + 1.0}]
    rect m5 [expr {$xt - 0.7}] [expr {$yt - 0.7}] [expr {$xt + 0.7}] [expr {$yt + 0.7}]
    rect via5 [expr {$xt - 0.31}] [expr {$yt - 0.31}] [expr {$xt + 0.31}] [expr {$yt + 0.31}]
    via via4 $xt $yt
    dict lappend capPad $t $yt
}

# ---- tracks, then risers ----
dict for {chan ytr} $::chanY {
    dict for {net yy} $ytr {
        if {![dict exists $::used "$chan,$net"]} continue
        set xs [dict get $::used "$chan,$net"]
        if {[dict exists $riserX $net]} { lappend xs [dict get $riserX $net]; via via3 [dict get $riserX $net] $yy }
        set w [trackw $net]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$yy - $w / 2.0}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$yy + $w / 2.0}]
    }
}
proc riser_ys {net} {
    set ys {}
    dict for {chan ytr} $::chanY { if {[dict exists $ytr $net] && [dict exists $::used "$chan,$net"]} { lappend ys [dict get $ytr $net] } }
    if {[dict exists $::capPad $net]} { lappend ys {*}[dict get $::capPad $net] }
    return $ys
}
dict for {net x} $riserX {
    set ys [riser_ys $net]
    set w [expr {$net in {vdd vss} ? 1.0 : 0.32}]
    rect m4 [expr {$x - $w / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {$x + $w / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ---- ports: a label on each port's riser (Metal4) past its last via, or at the left end of its track (Metal3) ----
set i 0
foreach p {vdd vss inp inn outp outn vcm ib} {
    if {[dict exists $riserX $p]} {
        set x [dict get $riserX $p]
        set yy [expr {[tcl::mathfunc::max {*}[riser_ys $p]] + 0.28}]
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
puts "$OTA box (um): [box values]"
gds write $OUT
quit -noprompt
