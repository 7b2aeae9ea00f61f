proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# Via1 column on a 4 um finger strip, with the m1 widened for the enclosure
proc strap {x y0 y1} {
    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
}

# Gate pickup from a poly pad at (x, yp) to an m2 bus at yb, mirrored below the row
proc gate {x yp yb} {
    set s [expr {$yb > 0 ? 1 : -1}]
    set li_end [expr {$yp + $s * 0.53}]
    set mc [expr {$yp + $s * 0.365}]
    rect locali [expr {$x - 0.165}] [expr {min($yp, $li_end)}] [expr {$x + 0.165}] [expr {max($yp, $li_end)}]
    rect mcon [expr {$x - 0.085}] [expr {$mc - 0.085}] [expr {$x + 0.085}] [expr {$mc + 0.085}]
    set m_end [expr {$yb + $s * 0.16}]
    rect m1 [expr {$x - 0.16}] [expr {min($mc - $s * 0.16, $m_end)}] [expr {$x + 0.16}] [expr {max($mc - $s * 0.16, $m_end)}]
    rect via1 [expr {$x - 0.13}] [expr {$yb - 0.13}] [expr {$x + 0.13}] [expr {$yb + 0.13}]
}

# UNIT DEVICE
# 4 um fingers at L 0.15 keep the drain strips short for the tank current. The
# kit's generator puts the poly contacts of the two fingers at opposite ends.
load pair_unit -silent
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 4 l 0.15 nf 2 guard 0 viagate 0}]

load pair -silent
set pitch 0.96
set order [split "DABBABAABABBABAABABBABAABD" ""]
set count [llength $order]

# ROW
for {set i 0} {$i < $count} {incr i} {
    place pair_unit [expr {$pitch * ($i - ($count - 1) / 2.0)}] 0
}

# MIDDLE M2 LINES
# TANKP drains above the centre line, CS on it, TANKN drains below. The order
# is antisymmetric about the centre, so the cell is symmetric under a 180 degree
# turn that swaps TANKP and TANKN.
set xl [expr {-$pitch * $count / 2.0 - 0.3}]
set xr [expr {-$xl}]
rect m2 $xl 0.95 $xr 1.95
rect m2 $xl -0.5 $xr 0.5
rect m2 $xl -1.95 $xr -0.95

# Gate buses: TANKP inner on top, TANKN outer on top, and turned about below
set bl [expr {$xl + $pitch}]
set br [expr {$xr - $pitch}]
foreach {y0 y1} {2.75 3.15  3.45 3.85  -3.15 -2.75  -3.85 -3.45} {
    rect m2 $bl $y0 $br $y1
}

for {set i 0} {$i < $count} {incr i} {
    set x [expr {$pitch * ($i - ($count - 1) / 2.0)}]
    set kind [lindex $order $i]
    strap [expr {$x - 0.48}] -0.4 0.4
    strap [expr {$x + 0.48}] -0.4 0.4
    switch $kind {
        A { strap $x 1.0 1.9;   gate [expr {$x + 0.24}] 2.275 3.65;  gate [expr {$x - 0.24}] -2.275 -2.95 }
        B { strap $x -1.9 -1.0; gate [expr {$x + 0.24}] 2.275 2.95;  gate [expr {$x - 0.24}] -2.275 -3.65 }
        D {
            strap $x -0.4 0.4
            rect locali [expr {$x + 0.075}] 2.19 [expr {$x + 0.405}] 4.6
            rect locali [expr {$x - 0.405}] -4.6 [expr {$x - 0.075}] -2.19
        }
    }
}

# BUS STRAPS
# m3 ties each tank net's drain line to its two gate buses, in the same places
# turned about the centre for TANKN.
foreach x {-10.5 -4.5 1.5 7.5} {
    rect m3 [expr {$x - 0.6}] -3.9 [expr {$x + 0.6}] 3.2
    foreach {y0 y1} {0.95 1.95  2.75 3.15  -3.85 -3.45} {
        rect via2 [expr {$x - 0.5}] [expr {$y0 + 0.02}] [expr {$x + 0.5}] [expr {$y1 - 0.02}]
    }
    rect m3 [expr {-$x - 0.6}] -3.2 [expr {-$x + 0.6}] 3.9
    foreach {y0 y1} {-1.95 -0.95  -3.15 -2.75  3.45 3.85} {
        rect via2 [expr {-$x - 0.5}] [expr {$y0 + 0.02}] [expr {-$x + 0.5}] [expr {$y1 - 0.02}]
    }
}

# SUBSTRATE RING
# p+ tap on VSS around the row, also the dummies' gate tie
set rx [expr {$xr + 1.2}]
set ry 4.6
foreach {x0 y0 x1 y1} [list -$rx $ry $rx [expr {$ry + 0.5}] -$rx [expr {-$ry - 0.5}] $rx -$ry \
                           -$rx -$ry [expr {-$rx + 0.5}] $ry [expr {$rx - 0.5}] -$ry $rx $ry] {
    rect psd $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
}
set c [expr {$rx - 0.25}]
rect psc [expr {-$c - 0.085}] [expr {$ry + 0.165}] [expr {$c + 0.085}] [expr {$ry + 0.335}]
rect psc [expr {-$c - 0.085}] [expr {-$ry - 0.335}] [expr {$c + 0.085}] [expr {-$ry - 0.165}]
rect psc [expr {-$c - 0.085}] [expr {-$ry + 0.2}] [expr {-$c + 0.085}] [expr {$ry - 0.2}]
rect psc [expr {$c - 0.085}] [expr {-$ry + 0.2}] [expr {$c + 0.085}] [expr {$ry - 0.2}]
rect mcon [expr {-$c - 0.085}] [expr {$ry + 0.165}] [expr {$c + 0.085}] [expr {$ry + 0.335}]
rect mcon [expr {-$c - 0.085}] [expr {-$ry - 0.335}] [expr {$c + 0.085}] [expr {-$ry - 0.165}]
rect m1 -$rx $ry $rx [expr {$ry + 0.9}]
rect m1 -$rx [expr {-$ry - 0.9}] $rx -$ry

# PORTS
foreach {net layer y} [list TANKP metal2 1.45 TANKN metal2 -1.45 CS metal2 0 VSS metal1 [expr {$ry + 0.7}]] {
    box values -0.24um ${y}um -0.24um ${y}um
    label $net c $layer
    port make
}

select top cell
gds write pair.gds
quit -noprompt
