# caparray layout
# unit pitch
set P 12.0
# placement of cells/caparray.spice, row 1 at the top
set plan {
    {C7  CIN CIN C7}
    {CIN C7  CF  CIN}
    {CIN C7  C7  CIN}
    {C7  CIN CIN C7}
}
# metal2 track of each net, offset from the unit centre
array set ytrk {CIN -3.0 CF -1.5 C7 3.0}
array set pre {CIN CI CF CF C7 C7}
# metal3 buses: C7 and CIN in the west dummy column, 9 um apart (Magic
# couples sidewalls up to 8 um), CIN and CF in the east
set xbus(C7,w) -4.5
set xbus(CIN,w) 4.5
set xbus(CIN,e) [expr {5 * $P - 4.5}]
set xbus(CF,e) [expr {5 * $P + 4.5}]
proc side {net c} {
    if {$net eq "CF" || ($net eq "CIN" && $c == 3)} { return e }
    return w
}

proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
# square via of size s on pads of size p
proc via {cut lo hi x y s p} {
    set h [expr {$p / 2.0}]
    rect $lo [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $hi [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {$s / 2.0}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

set unit [magic::gencell_makecell sg13g2::cap_cmim w 8.11 l 8.11]
load caparray
snap internal

proc place {i j name} {
    global P unit
    box values 0 0 0 0
    getcell $unit child 0 0 parent [expr {$i * $P}]um [expr {$j * $P}]um
    identify $name
}

# metal4 VSS plane under the 4 x 4, tied to the fence: at gain 8 C7 floats,
# and its capacitance to CF or CIN would count as Cf or Cin
rect metal4 [expr {0.5 * $P}] [expr {0.5 * $P}] [expr {4.5 * $P}] [expr {4.5 * $P}]
for {set k 0} {$k < 5} {incr k} {
    for {set l 0} {$l < 5} {incr l} {
        via via4 metal4 metal5 [expr {($k + 0.5) * $P}] [expr {($l + 0.5) * $P}] 0.2 0.4
    }
}

# metal2 VSS shields between the tracks, tied up to the plane
for {set j 1} {$j < 5} {incr j} {
    foreach ys [list [expr {$j * $P}] [expr {($j + 0.5) * $P}]] {
        rect metal2 -6 [expr {$ys - 0.1}] [expr {5 * $P + 6}] [expr {$ys + 0.1}]
        for {set k 0} {$k < 5} {incr k} {
            set xs [expr {($k + 0.5) * $P}]
            via via2 metal2 metal3 $xs $ys 0.2 0.4
            via via3 metal3 metal4 $xs $ys 0.2 0.4
        }
    }
}

# inner 4 x 4, every unit wired alike
array set count {CIN 0 CF 0 C7 0}
set tracks {}
set h [expr {$P / 2.0}]
for {set r 0} {$r < 4} {incr r} {
    set j [expr {4 - $r}]
    set y [expr {$j * $P}]
    for {set c 0} {$c < 4} {incr c} {
        set i [expr {$c + 1}]
        set x [expr {$i * $P}]
        set net [lindex $plan $r $c]
        incr count($net)
        place $i $j X$pre($net)$count($net)
        # SUM: metal6 cross strap to mid-gap on every side
        rect metal6 [expr {$x - $h}] [expr {$y - 1}] [expr {$x + $h}] [expr {$y + 1}]
        rect metal6 [expr {$x - 1}] [expr {$y - $h}] [expr {$x + 1}] [expr {$y + $h}]
        # no plane under C7, whose ground capacitance loads SUM at gain 8
        if {$net eq "C7"} {
            box values [expr {$x - 4.7}]um [expr {$y - 4.7}]um [expr {$x + 4.7}]um [expr {$y + 4.7}]um
            erase metal4
        }
        # bottom plate: metal5 tab, via4 0.85 um clear of the MIM, via3
        # under it on a metal4 island in the plane
        set xv [expr {$x + 2.5}]
        set yv [expr {$y - 5.0}]
        rect metal5 [expr {$x + 2.0}] [expr {$y - 5.2}] [expr {$x + 3.0}] [expr {$y - 4.5}]
        box values [expr {$xv - 0.65}]um [expr {$yv - 0.65}]um [expr {$xv + 0.65}]um [expr {$yv + 0.65}]um
        erase metal4
        via via4 metal4 metal5 $xv $yv 0.2 0.5
        via via3 metal3 metal4 $xv $yv 0.2 0.4
        # metal3 stub under the plane to its track, via2
        set yt [expr {$y + $ytrk($net)}]
        rect metal3 [expr {$xv - 0.2}] $yv [expr {$xv + 0.2}] $yt
        via via2 metal2 metal3 $xv $yt 0.2 0.4
        # metal2 track to its bus
        set s [side $net $c]
        set xb $xbus($net,$s)
        rect metal2 $xv [expr {$yt - 0.1}] $xb [expr {$yt + 0.1}]
        via via2 metal2 metal3 $xb $yt 0.2 0.4
        if {![info exists top($net,$s)] || $yt > $top($net,$s)} { set top($net,$s) $yt }
        lappend tracks [list $net $yt [expr {min($xv, $xb)}] [expr {max($xv, $xb)}]]
    }
    # keep the plane over any other net's track under a C7 plate
    for {set c 0} {$c < 4} {incr c} {
        if {[lindex $plan $r $c] ne "C7"} continue
        set x [expr {($c + 1) * $P}]
        foreach t $tracks {
            lassign $t net yt x1 x2
            if {$net ne "C7" && $x1 < $x && $x2 > $x} {
                rect metal4 [expr {$x - 4.7}] [expr {$yt - 1.2}] [expr {$x + 4.7}] [expr {$yt + 1.2}]
            }
        }
    }
    set tracks {}
}

# buses down the dummy columns to the ports below the array
foreach key [array names top] {
    lassign [split $key ,] net s
    set x $xbus($net,$s)
    rect metal3 [expr {$x - 0.3}] -6.6 [expr {$x + 0.3}] [expr {$top($key) + 0.2}]
}
# join the two CIN buses under the south dummy row
via via2 metal2 metal3 $xbus(CIN,w) -6.3 0.2 0.4
via via2 metal2 metal3 $xbus(CIN,e) -6.3 0.2 0.4
rect metal2 $xbus(CIN,w) -6.4 $xbus(CIN,e) -6.2

# VSS fence: metal5 at every mid-gap, out to the dummy ring
for {set k 0} {$k < 5} {incr k} {
    set m [expr {($k + 0.5) * $P}]
    rect metal5 [expr {$m - 0.4}] 0 [expr {$m + 0.4}] [expr {5 * $P}]
    rect metal5 0 [expr {$m - 0.4}] [expr {5 * $P}] [expr {$m + 0.4}]
}

# dummy ring, both plates on VSS
set nd 0
for {set j 0} {$j < 6} {incr j} {
    for {set i 0} {$i < 6} {incr i} {
        if {$i > 0 && $i < 5 && $j > 0 && $j < 5} continue
        incr nd
        place $i $j XD$nd
        set x [expr {$i * $P}]
        set y [expr {$j * $P}]
        # outward direction (dx, dy), away from the array
        if {$j == 0} {
            lassign {0 -1} dx dy
        } elseif {$j == 5} {
            lassign {0 1} dx dy
        } elseif {$i == 0} {
            lassign {-1 0} dx dy
        } else {
            lassign {1 0} dx dy
        }
        set ax [expr {abs($dx)}]
        set ay [expr {abs($dy)}]
        # join the plates outward: metal5 tab, via5 at 5.4 um, metal6 over it
        rect metal5 [expr {$x + 4.5*$dx - 0.6*$ay}] [expr {$y + 4.5*$dy - 0.6*$ax}] \
                    [expr {$x + 6.0*$dx + 0.6*$ay}] [expr {$y + 6.0*$dy + 0.6*$ax}]
        rect metal6 [expr {$x + 3.0*$dx - 0.82*$ay}] [expr {$y + 3.0*$dy - 0.82*$ax}] \
                    [expr {$x + 6.03*$dx + 0.82*$ay}] [expr {$y + 6.03*$dy + 0.82*$ax}]
        set vx [expr {$x + 5.4*$dx}]
        set vy [expr {$y + 5.4*$dy}]
        rect via5 [expr {$vx - 0.31}] [expr {$vy - 0.31}] [expr {$vx + 0.31}] [expr {$vy + 0.31}]
        # metal5 strap to the next dummy along the ring
        if {($j == 0 || $j == 5) && $i < 5} {
            rect metal5 [expr {$x + 4.0}] [expr {$y - 1}] [expr {$x + $P - 4.0}] [expr {$y + 1}]
        }
        if {($i == 0 || $i == 5) && $j < 5} {
            rect metal5 [expr {$x - 1}] [expr {$y + 4.0}] [expr {$x + 1}] [expr {$y + $P - 4.0}]
        }
    }
}

# ports, labelled on metal drawn in this cell
proc port_label {name layer x y n} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $n
}
port_label SUM metal6 [expr {2.5 * $P}] [expr {2 * $P}] 1
port_label CIN metal3 $xbus(CIN,w) -6.5 2
port_label CF metal3 $xbus(CF,e) -6.5 3
port_label C7 metal3 $xbus(C7,w) -6.5 4
port_label VSS metal5 [expr {$P / 2}] 0 5

select top cell
drc check
drc catchup
puts "magic drc: [drc listall why]"
gds write build/gds/caparray.gds
quit -noprompt
