proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# Via1 column on a 4 um finger strip. The strip's m1 is widened over its whole
# length, because the current of the contacts beyond the via runs along it.
proc strap {x y0 y1} {
    rect m1 [expr {$x - 0.14}] [expr {min($y0, -2.0)}] [expr {$x + 0.14}] [expr {max($y1, 2.0)}]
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

# Second gate contact: a licon on the finger end that the generator leaves bare,
# merged into the neighbouring finger's pad. s is 1 for the top end, -1 for the bottom.
proc gate_end {x s} {
    set y0 [expr {$s * 2.13}]
    set y1 [expr {$s * 2.46}]
    set xp [expr {$x - $s * 0.24}]
    set xb [expr {$x + $s * 0.24}]
    set xc [expr {$xp + $s * 0.035}]
    rect poly [expr {min($xp - $s * 0.1, $xb + $s * 0.165)}] [expr {min($y0, $y1)}] \
        [expr {max($xp - $s * 0.1, $xb + $s * 0.165)}] [expr {max($y0, $y1)}]
    rect polycont [expr {$xc - 0.085}] [expr {min($s * 2.21, $s * 2.38)}] \
        [expr {$xc + 0.085}] [expr {max($s * 2.21, $s * 2.38)}]
    rect locali [expr {min($xc - $s * 0.165, $xb + $s * 0.165)}] [expr {min($s * 2.19, $s * 2.38)}] \
        [expr {max($xc - $s * 0.165, $xb + $s * 0.165)}] [expr {max($s * 2.19, $s * 2.38)}]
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
# turn that swaps TANKP and TANKN. Each line is tall enough for four via1 on
# every strip, which a strip's two fingers need at 125 C.
set xl [expr {-$pitch * $count / 2.0 - 0.3}]
set xr [expr {-$xl}]
rect m2 $xl 0.8 $xr 2.35
rect m2 $xl -0.65 $xr 0.65
rect m2 $xl -2.35 $xr -0.8

# Gate buses: GP inner on top, GN outer on top, and turned about below. They run
# out past the row to the gate risers at both ends.
set ga [expr {$xr + 0.82}]
set gb [expr {$xr + 1.92}]
foreach {y0 y1} {2.75 3.15  -3.85 -3.45} {
    rect m2 -$ga $y0 $gb $y1
    rect m2 -$gb [expr {-$y1}] $ga [expr {-$y0}]
}

for {set i 0} {$i < $count} {incr i} {
    set x [expr {$pitch * ($i - ($count - 1) / 2.0)}]
    set kind [lindex $order $i]
    strap [expr {$x - 0.48}] -0.65 0.65
    strap [expr {$x + 0.48}] -0.65 0.65
    switch $kind {
        A { strap $x 0.85 2.3;   gate [expr {$x + 0.24}] 2.275 3.65;  gate [expr {$x - 0.24}] -2.275 -2.95 }
        B { strap $x -2.3 -0.85; gate [expr {$x + 0.24}] 2.275 2.95;  gate [expr {$x - 0.24}] -2.275 -3.65 }
        D {
            strap $x -0.65 0.65
            rect locali [expr {$x + 0.075}] 2.19 [expr {$x + 0.405}] 4.6
            rect locali [expr {$x - 0.405}] -4.6 [expr {$x - 0.075}] -2.19
        }
    }
    if {$kind ne "D"} {
        gate_end $x 1
        gate_end $x -1
    }
}

# M3 LINES
# Each m2 line is lifted along its whole length, so that no m2 carries more than
# one strip's current. The tank lines widen over the gate buses.
set ml [expr {$xl + 0.28}]
set mr [expr {-$ml}]
rect m3 $ml 0.8 $mr 3.7
rect m3 $ml -0.5 $mr 0.5
rect m3 $ml -3.7 $mr -0.8
rect via2 $ml 0.82 $mr 2.33
rect via2 $ml -0.48 $mr 0.48
rect via2 $ml -2.33 $mr -0.82

# CS trunk on m4 for the whole tail current
rect m4 $ml -1.6 $mr 1.6
rect via3 $ml -0.44 $mr 0.44

# GATE RISERS
# m3 at both ends of each gate net's two buses: GP inside on the left, GN
# inside on the right, each turned about the centre onto the other
foreach {x0 y0 y1} [list [expr {$xr + 0.02}] 2.75 -3.85  [expr {$xr + 1.12}] 3.45 -3.15] {
    foreach s {-1 1} {
        set a [expr {$s < 0 ? -$x0 - 0.8 : $x0}]
        rect m3 $a -3.85 [expr {$a + 0.8}] 3.85
        foreach y [list $y0 $y1] {
            set yy [expr {$s < 0 ? $y : -$y - 0.4}]
            rect via2 $a $yy [expr {$a + 0.8}] [expr {$yy + 0.4}]
        }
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
foreach {net layer x y} [list TANKP metal3 0 3.2 TANKN metal3 0 -3.2 CS metal4 0 1.2 \
                             GP metal3 [expr {-$xr - 0.42}] 0 GN metal3 [expr {$xr + 0.42}] 0 \
                             VSS metal1 0 [expr {$ry + 0.7}]] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}

select top cell
gds write pair.gds
quit -noprompt
