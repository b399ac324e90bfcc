# OTA layout, both boosters, flat

units internal
snap internal
load ota

set vias {}
set pins {}
set blocks {}
# tracks 0.8 um apart (0.6 um gaps: less coupling)
set pitch 160

proc um {x} { return [expr {int(round($x * 200))}] }

proc paint_box {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# queue a via (0.2 um); vias go in after all metal
proc via {layer x y} {
    global vias
    lappend vias [list $layer [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]]
}

# record a pin rising on metal3 from y at x
proc pin {x y net} {
    global pins
    lappend pins [list $x $y $net]
}

# place a generator MOS, lower left at (x, y); returns its size
proc mos {name kind w l nf d g s b x y} {
    set c [magic::gencell_makecell sg13g2::sg13_hv_${kind}mos w $w l $l nf $nf guard 1]
    load $c
    set fb [property FIXED_BBOX]
    select top cell
    set bb [box values]
    load ota
    set ox [expr {$x - [lindex $bb 0]}]
    set oy [expr {$y - [lindex $bb 1]}]
    box values 0 0 0 0
    getcell $c child 0 0 parent $ox $oy
    identify $name
    set W [um $w]
    set L [um $l]
    set p [expr {$L + 76}]
    # drains and sources: via2 atop each metal2 stub; short end stubs grow to
    # the metal2 minimum area
    set sh [expr {$W / 2 - 6}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$ox + (2 * $k - $nf) * $p / 2}]
        if {$sh < 80} {
            if {$k == 0} {paint_box metal2 [expr {$cx - 60}] [expr {$oy - $sh}] [expr {$cx + 20}] [expr {$oy + $sh}]}
            if {$k == $nf} {paint_box metal2 [expr {$cx - 20}] [expr {$oy - $sh}] [expr {$cx + 60}] [expr {$oy + $sh}]}
        }
        via via2 $cx [expr {$oy + $sh - 30}]
        pin $cx [expr {$oy + $sh - 60}] [expr {$k % 2 ? $s : $d}]
    }
    # gate pads: lengthen outwards to the metal2 minimum area
    set gw [expr {$L / 2 - 22}]
    set gh [expr {6000 / (2 * $gw) - 58}]
    if {$gh > 0} {
        for {set k 0} {$k < $nf} {incr k} {
            set fx [expr {$ox + (2 * $k + 1 - $nf) * $p / 2}]
            set ty [expr {$oy + $W / 2 + 15}]
            paint_box metal2 [expr {$fx - $gw}] $ty [expr {$fx + $gw}] [expr {$ty + 58 + $gh}]
            paint_box metal2 [expr {$fx - $gw}] [expr {$oy - $W / 2 - 73 - $gh}] [expr {$fx + $gw}] [expr {$oy - $W / 2 - 15}]
        }
    }
    # gates: join the top contacts on metal1, take finger 0 up
    set gx [expr {$ox + (1 - $nf) * $p / 2}]
    set gy [expr {$oy + $W / 2 + 44}]
    if {$nf > 1} {
        paint_box metal1 [expr {$gx - 20}] [expr {$gy - 21}] [expr {$gx + ($nf - 1) * $p + 20}] [expr {$gy + 21}]
    }
    via via2 $gx $gy
    pin $gx [expr {$gy - 30}] $g
    # bulk: a via stack just outside the ring's upper left
    set rx [expr {$ox + [lindex $fb 0]}]
    set xb [expr {$rx - 50}]
    set yb [expr {$oy + [lindex $fb 3] - 40}]
    paint_box metal1 [expr {$xb - 40}] [expr {$yb - 40}] [expr {$rx + 16}] [expr {$yb + 40}]
    paint_box metal2 [expr {$xb - 40}] [expr {$yb - 40}] [expr {$xb + 40}] [expr {$yb + 40}]
    via via1 $xb $yb
    via via2 $xb $yb
    pin $xb [expr {$yb - 30}] $b
    return [list [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
}

# place a MIM, lower left at (x, y): top plate out on metal6 to the left,
# bottom plate on a metal5 tab to the right; returns its size
proc mim {name w l top bot x y} {
    set c [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    load $c
    select top cell
    set bb [box values]
    load ota
    set hw [lindex $bb 2]
    set cx [expr {$x + 700 + $hw}]
    set cy [expr {$y + $hw}]
    box values 0 0 0 0
    getcell $c child 0 0 parent $cx $cy
    identify $name
    # top plate: metal6 strip to a TopVia1 / via4 / via3 stack left of the plate
    set tx [expr {$cx - $hw - 416}]
    paint_box metal6 [expr {$tx - 164}] [expr {$cy - 164}] $cx [expr {$cy + 164}]
    paint_box metal5 [expr {$tx - 82}] [expr {$cy - 82}] [expr {$tx + 82}] [expr {$cy + 82}]
    paint_box metal4 [expr {$tx - 40}] [expr {$cy - 40}] [expr {$tx + 40}] [expr {$cy + 40}]
    global vias
    lappend vias [list via5 [expr {$tx - 62}] [expr {$cy - 62}] [expr {$tx + 62}] [expr {$cy + 62}]]
    via via4 $tx $cy
    via via3 $tx $cy
    pin $tx [expr {$cy - 30}] $top
    # bottom plate: metal5 tab, via4 1 um clear of the MIM
    set bx [expr {$cx + $hw + 100}]
    paint_box metal5 [expr {$cx + $hw - 20}] [expr {$cy - 100}] [expr {$bx + 80}] [expr {$cy + 100}]
    paint_box metal4 [expr {$bx - 40}] [expr {$cy - 40}] [expr {$bx + 40}] [expr {$cy + 40}]
    via via4 $bx $cy
    via via3 $bx $cy
    pin $bx [expr {$cy - 30}] $bot
    global blocks
    lappend blocks [list [expr {$tx - 82}] [expr {$cy - $hw}] [expr {$bx + 80}] [expr {$cy + $hw}]]
    return [list [expr {$hw * 2 + 1100}] [expr {$hw * 2}]]
}

# rows, bottom to top: {name kind w l nf D G S B}, a MIM {name c w l top bottom};
# rows sharing A B C CP GB GP lie side by side
set rows {
    {
        {XBN_MNL   n 1   2    1 bn_vnt bn_vnt VSS VSS}
        {XBN_MNC   n 1   2    1 bn_vpc bn_vnt VSS VSS}
        {XBN_MNT_1 n 1   2    1 bn_t bn_vnt VSS VSS}
        {XBN_MNT_2 n 1   2    1 bn_t bn_vnt VSS VSS}
        {XBN_MNT_3 n 1   2    1 bn_t bn_vnt VSS VSS}
        {XBN_MNT_4 n 1   2    1 bn_t bn_vnt VSS VSS}
        {XBN_MN1   n 4   1    1 bn_f1 C bn_t VSS}
        {XBN_MN2   n 4   1    1 bn_f2 CP bn_t VSS}
        {XBN_MN3   n 2   2    1 bn_n1 bn_n1 VSS VSS}
        {XBN_MN4   n 2   2    1 GP bn_n1 VSS VSS}
        {XBN_MQT   n 0.5 0.45 1 bn_vnt PD VSS VSS}
        {XBN_MQM   n 0.5 0.45 1 bn_n1 PD VSS VSS}
        {XCCN      c 10 10 GP VDDA}
    }
    {
        {XBN_MPD   p 4   2    1 IB_BN IB_BN VDDA VDDA}
        {XBN_MPL   p 1   2    1 bn_vnt IB_BN VDDA VDDA}
        {XBN_MPC   p 0.5 5    1 bn_vpc bn_vpc VDDA VDDA}
        {XBN_MP1   p 4   2    1 bn_f1 IB_BN VDDA VDDA}
        {XBN_MP2   p 4   2    1 bn_f2 IB_BN VDDA VDDA}
        {XBN_MP3   p 2   1    1 bn_n1 bn_vpc bn_f1 VDDA}
        {XBN_MP4   p 2   1    1 GP bn_vpc bn_f2 VDDA}
        {XBN_MQI   p 0.5 0.45 1 IB_BN PDB VDDA VDDA}
        {XBN_MQC   p 0.5 0.45 1 bn_vpc PDB VDDA VDDA}
        {XBN_MQO   p 0.5 0.45 1 GP PDB VDDA VDDA}
    }
    {
        {XMP3_1 p 3   1   1 C D VDDA VDDA}
        {XMP4_1 p 3   1   1 CP D VDDA VDDA}
        {XMP4_2 p 3   1   1 CP D VDDA VDDA}
        {XMP3_2 p 3   1   1 C D VDDA VDDA}
        {XMP5_1 p 4.5 0.8 1 D VBP2 C VDDA}
        {XMP6_1 p 4.5 0.8 1 OUT GP CP VDDA}
        {XMP6_2 p 4.5 0.8 1 OUT GP CP VDDA}
        {XMP5_2 p 4.5 0.8 1 D VBP2 C VDDA}
    }
    {
        {XMPB_1 p 2   2    1 IB IB VDDA VDDA}
        {XMPT_1 p 2   2    8 TL IB VDDA VDDA}
        {XMPT_2 p 2   2    8 TL IB VDDA VDDA}
        {XMPB_2 p 2   2    1 IB IB VDDA VDDA}
        {XMPL1  p 1   2    1 VBNC IB VDDA VDDA}
        {XMPL2  p 2   2    1 VBN IB VDDA VDDA}
        {XMPL3  p 0.5 9    1 VBP2 VBP2 VDDA VDDA}
        {XMQI   p 0.5 0.45 1 IB PDB VDDA VDDA}
        {XMQD   p 0.5 0.45 1 D PDB VDDA VDDA}
        {XMQP   p 0.5 0.45 1 VBP2 PDB VDDA VDDA}
    }
    {
        {XMNL1 n 0.5 18   1 VBNC VBNC VSS VSS}
        {XMNL3 n 0.5 4    1 VBP2 VBN VSS VSS}
        {XMQN  n 0.5 0.45 1 VBN PD VSS VSS}
        {XMQC  n 0.5 0.45 1 VBNC PD VSS VSS}
    }
    {
        {XMN1_1 n 1 4 12 A VBN VSS VSS}
        {XMN2_1 n 1 4 12 B VBN VSS VSS}
        {XMN2_2 n 1 4 11 B VBN VSS VSS}
        {XMN1_2 n 1 4 11 A VBN VSS VSS}
        {XMNSR  n 1 4 2  VAR VBN VSS VSS}
        {XMNCR  n 2 1 1  VBN VBNC VAR VSS}
        {XMC1   n 7 1 1  D VBNC A VSS}
        {XMC2   n 7 1 1  OUT GB B VSS}
    }
    {
        {XDUM_1 p 4.5 0.5 1 TL TL TL TL}
        {XMI1_1 p 4.5 0.5 5 A INP TL TL}
        {XMI2_1 p 4.5 0.5 5 B INN TL TL}
        {XMI2_2 p 4.5 0.5 5 B INN TL TL}
        {XMI1_2 p 4.5 0.5 5 A INP TL TL}
        {XMI1_3 p 4.5 0.5 5 A INP TL TL}
        {XMI2_3 p 4.5 0.5 5 B INN TL TL}
        {XMI2_4 p 4.5 0.5 5 B INN TL TL}
        {XMI1_4 p 4.5 0.5 5 A INP TL TL}
        {XDUM_2 p 4.5 0.5 1 TL TL TL TL}
    }
    {
        {XBP_MPD   p 4   2    1 IB_BP IB_BP VDDA VDDA}
        {XBP_MPT   p 4   2    1 bp_t IB_BP VDDA VDDA}
        {XBP_MPL   p 2   2    1 bp_vnc IB_BP VDDA VDDA}
        {XBP_MP1   p 4   1    1 bp_f1 A bp_t bp_t}
        {XBP_MP2   p 4   1    1 bp_f2 B bp_t bp_t}
        {XBP_MP3   p 2   2    1 bp_n1 bp_n1 VDDA VDDA}
        {XBP_MP4   p 2   2    1 GB bp_n1 VDDA VDDA}
        {XBP_MQI   p 0.5 0.45 1 IB_BP PDB VDDA VDDA}
        {XBP_MQM   p 0.5 0.45 1 bp_n1 PDB VDDA VDDA}
    }
    {
        {XBP_MNLC  n 4   1    1 bp_vnc bp_vnc bp_vns VSS}
        {XBP_MNLS  n 2   2    1 bp_vns bp_vns VSS VSS}
        {XBP_MN1_1 n 2   2    1 bp_f1 bp_vns VSS VSS}
        {XBP_MN2_1 n 2   2    1 bp_f2 bp_vns VSS VSS}
        {XBP_MN2_2 n 2   2    1 bp_f2 bp_vns VSS VSS}
        {XBP_MN1_2 n 2   2    1 bp_f1 bp_vns VSS VSS}
        {XBP_MN3   n 2   1    1 bp_n1 bp_vnc bp_f1 VSS}
        {XBP_MN4   n 2   1    1 GB bp_vnc bp_f2 VSS}
        {XBP_MQC   n 0.5 0.45 1 bp_vnc PD VSS VSS}
        {XBP_MQS   n 0.5 0.45 1 bp_vns PD VSS VSS}
        {XBP_MQO   n 0.5 0.45 1 GB PD VSS VSS}
        {XCCP      c 10 10 GB VSS}
    }
}
set ports {VDDA VSS INP INN OUT IB IB_BN IB_BP PD PDB}

# place the rows; pins to tracks in the channel above, sensitive nets lowest
# and a track apart
set near {A B C CP D OUT GB GP}
set y 0
set channels {}
foreach row $rows {
    set pins {}
    set x 0
    set top $y
    foreach d $row {
        if {[lindex $d 1] eq "c"} {
            set sz [mim {*}[lrange $d 0 0] {*}[lrange $d 2 end] $x $y]
        } else {
            set sz [mos {*}$d $x $y]
        }
        set x [expr {$x + [lindex $sz 0] + 400}]
        set top [expr {max($top, $y + [lindex $sz 1])}]
    }
    set first {}
    set rest {}
    foreach p $pins {
        set n [lindex $p 2]
        if {$n in $first || $n in $rest} continue
        if {$n in $near} {lappend first $n} else {lappend rest $n}
    }
    set ty [expr {$top + 150}]
    set tracks {}
    foreach n [concat $first $rest] {
        dict set tracks $n $ty
        set ty [expr {$ty + ($n in $near ? 2 * $pitch : $pitch)}]
    }
    lappend channels [list $pins $tracks]
    set y [expr {$ty + 200}]
}

# metal5 spines: ports and nets on several channels, 0.8 um clear
set count {}
foreach ch $channels {
    foreach n [dict keys [lindex $ch 1]] {dict incr count $n}
}
set spines {}
set taken $blocks
foreach n [dict keys $count] {
    if {[dict get $count $n] < 2 && $n ni $ports} continue
    set ys {}
    set xs {}
    foreach ch $channels {
        lassign $ch cpins tracks
        if {[dict exists $tracks $n]} {lappend ys [dict get $tracks $n]}
        foreach p $cpins {
            if {[lindex $p 2] eq $n} {lappend xs [lindex $p 0]}
        }
    }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 30}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 120}]
    set xs [lsort -integer $xs]
    set sx [lindex $xs [expr {[llength $xs] / 2}]]
    for {set k 0} {$k < 5000} {incr k} {
        set ok 1
        foreach b $taken {
            lassign $b bx0 by0 bx1 by1
            if {$sx + 180 > $bx0 && $sx - 180 < $bx1 && $y1 > $by0 && $y0 < $by1} {
                set ok 0
                break
            }
        }
        if {$ok} break
        incr sx 20
    }
    if {!$ok} {error "no room for the spine of $n"}
    dict set spines $n [list $sx $y0 $y1]
    lappend taken [list [expr {$sx - 20}] $y0 [expr {$sx + 20}] $y1]
}
foreach n $ports {
    if {![dict exists $spines $n]} {error "port $n has no pin"}
}

# metal3 rises, metal4 tracks, metal5 spines
foreach ch $channels {
    lassign $ch cpins tracks
    set xs {}
    foreach p $cpins {
        lassign $p px py n
        set ty [dict get $tracks $n]
        paint_box metal3 [expr {$px - 20}] $py [expr {$px + 20}] [expr {$ty + 30}]
        via via3 $px $ty
        dict lappend xs $n $px
    }
    dict for {n ty} $tracks {
        set l [dict get $xs $n]
        if {[dict exists $spines $n]} {
            set spx [lindex [dict get $spines $n] 0]
            lappend l $spx
            via via4 $spx $ty
        }
        set l [lsort -integer $l]
        set x1 [expr {max([lindex $l end] + 30, [lindex $l 0] + 120)}]
        paint_box metal4 [expr {[lindex $l 0] - 30}] [expr {$ty - 20}] $x1 [expr {$ty + 20}]
    }
}
dict for {n sp} $spines {
    lassign $sp spx y0 y1
    paint_box metal5 [expr {$spx - 20}] $y0 [expr {$spx + 20}] $y1
}

# vias last, over their metal
foreach v $vias {
    lassign $v layer x0 y0 x1 y1
    paint_box $layer $x0 $y0 $x1 $y1
}

# ports on the spines' upper ends
set i 1
foreach n $ports {
    lassign [dict get $spines $n] spx y0 y1
    box values [expr {$spx - 20}] [expr {$y1 - 60}] [expr {$spx + 20}] [expr {$y1 - 20}]
    label $n c metal5
    port make $i
    incr i
}

select top cell
puts "ota bbox [box values]"
file mkdir build/gds
gds write build/gds/ota.gds
quit -noprompt
