source [file join [file dirname [info script]] ring.tcl]

snap internal

proc snap5 {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap5 [expr {min($x0, $x1)}]]um [snap5 [expr {min($y0, $y1)}]]um \
        [snap5 [expr {max($x0, $x1)}]]um [snap5 [expr {max($y0, $y1)}]]um
    paint $layer
}

# Turned by 180 degrees about the pair's centre for s = -1
proc srect {s layer x0 y0 x1 y1} {
    rect $layer [expr {$s * $x0}] [expr {$s * $y0}] [expr {$s * $x1}] [expr {$s * $y1}]
}

# Mirrored about the vertical axis for m = -1
proc mrect {m layer x0 y0 x1 y1} {
    rect $layer [expr {$m * $x0}] $y0 [expr {$m * $x1}] $y1
}

proc place {cell x y {orient 0}} {
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    getcell $cell $orient child 0 0
}

# CURRENT LIMITS
# The kit's DC and RMS limits at 90 C (design/current/limits.csv) derated to 125 C by
# Black's equation, a factor of 0.325: mA per um of width, or mA per cut.
set derate 0.325
array set per_um [list met1 [expr {2.8 * $derate}] met2 [expr {2.8 * $derate}] met3 [expr {6.8 * $derate}] \
    met4 [expr {6.8 * $derate}]]
array set rms_per_um [list met1 [expr {6.1 * $derate}] met2 [expr {6.1 * $derate}] met3 [expr {14.9 * $derate}] \
    met4 [expr {14.9 * $derate}]]
array set per_cut [list mcon [expr {0.36 * $derate}] via [expr {0.29 * $derate}] via2 [expr {0.48 * $derate}] \
    via3 [expr {0.48 * $derate}]]

# Worst currents at 125 C, with 5% added (mA): the tail current, the DC and RMS current of each
# open drain, and the RMS input current, which bounds the gate lines' current. They come from
# the extracted buffer in the buffer_power bench at ss, 1.98 V, 125 C, the highest of the process
# corners at 1.98 V and 125 C (5.56, 2.78, 2.97 and 0.20 mA).
set tail_ma 5.85
set out_dc_ma 2.92
set out_rms_ma 3.12
set gate_rms_ma 0.21

# Every current path goes into buffer.paths.csv as it is drawn. A track lists its centre line
# and width, a via array its box and cut count.
set paths [open buffer.paths.csv w]
puts $paths "path,layer,x1_um,y1_um,x2_um,y2_um,width_um,cuts,current_ma,limit_ma"

proc fmt {value} { return [format %.3f $value] }

proc path_track {name layer x1 y1 x2 y2 width current {rms 0}} {
    global paths per_um rms_per_um
    set density [expr {$rms ? $rms_per_um($layer) : $per_um($layer)}]
    set limit [expr {$width * $density}]
    if {$current > $limit} { error "$name: $current mA over the $limit mA of $width um of $layer" }
    puts $paths "$name,$layer,[fmt $x1],[fmt $y1],[fmt $x2],[fmt $y2],[fmt $width],,[fmt $current],[fmt $limit]"
}

proc path_cuts {name layer x1 y1 x2 y2 cuts current} {
    global paths per_cut
    set limit [expr {$cuts * $per_cut($layer)}]
    if {$current > $limit} { error "$name: $current mA over the $limit mA of $cuts $layer cuts" }
    puts $paths "$name,$layer,[fmt $x1],[fmt $y1],[fmt $x2],[fmt $y2],,$cuts,[fmt $current],[fmt $limit]"
}

# Cuts that Magic writes into a contact box: cut, spacing and border per layer
array set cut_rule {mcon {0.17 0.19 0.0} via {0.15 0.17 0.055} via2 {0.2 0.2 0.04} via3 {0.2 0.2 0.06}}
proc cut_count {layer width height} {
    global cut_rule
    lassign $cut_rule($layer) cut space border
    set columns [expr {int(floor(($width - 2 * $border + $space) / ($cut + $space) + 1e-6))}]
    set rows [expr {int(floor(($height - 2 * $border + $space) / ($cut + $space) + 1e-6))}]
    return [expr {max($columns, 0) * max($rows, 0)}]
}

# A contact box logged as a path
proc cuts {name layer x0 y0 x1 y1 current} {
    rect $layer $x0 $y0 $x1 $y1
    if {$current > 0} {
        set count [cut_count $layer [expr {abs($x1 - $x0)}] [expr {abs($y1 - $y0)}]]
        path_cuts $name $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] \
            [expr {max($y0, $y1)}] $count $current
    }
}

# DEVICES
# Every MOS is a row of two-finger units that share their end strips: the middle strip of a
# unit is its drain, the end strips its source. Below L 0.19 the generator contacts the two
# gates at opposite ends.
proc mos_cell {name w l} {
    load $name -silent
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w $w l $l nf 2 guard 0 viagate 0]]
}
proc mim_cell {name size} {
    load $name -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $size l $size]]
}
proc res_cell {name length} {
    load $name -silent
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list l $length guard 0]]
}

mos_cell buffer_n1 1 0.15      ;# pair and M3
mos_cell buffer_n2 2 0.15      ;# M4
mos_cell buffer_n20 20 0.5     ;# M5
load buffer_diode -silent      ;# M6
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 0.5 l 0.15 nf 1 guard 0 viagate 0}]
mim_cell buffer_series 10.6    ;# C1, C3
mim_cell buffer_shunt 2.5      ;# C2, C4
mim_cell buffer_load 12.1      ;# C5, C6
mim_cell buffer_hold 20        ;# C7
res_cell buffer_r20 20         ;# R1, R2 in two segments each
res_cell buffer_r10 10         ;# R4 in two, R5 in ten
res_cell buffer_r975 9.75      ;# R3 in four

load buffer_draw -silent

# Strip of a unit row lifted to metal2: the strip's metal1 is widened for the via1 array, and
# a 1 um strip gets a third mcon. A tooth of metal2 runs on to a metal3 bus (from y0 to y1)
# and lands in it through a via2 array.
proc strip {name x yc w current {bus {}}} {
    set half [expr {$w / 2.0}]
    if {$w < 1.5} {
        rect m1 [expr {$x - 0.14}] [expr {$yc - 0.505}] [expr {$x + 0.14}] [expr {$yc + 0.505}]
        cuts "$name mcon" mcon [expr {$x - 0.085}] [expr {$yc - 0.445}] [expr {$x + 0.085}] [expr {$yc + 0.445}] $current
    } else {
        rect m1 [expr {$x - 0.14}] [expr {$yc - $half}] [expr {$x + 0.14}] [expr {$yc + $half}]
        if {$current > 0} {
            set count [expr {int(floor(($w - 0.37) / 0.36)) + 1}]
            set reach [expr {($count - 1) * 0.36 / 2.0 + 0.085}]
            path_cuts "$name mcon" mcon [expr {$x - 0.085}] [expr {$yc - $reach}] [expr {$x + 0.085}] \
                [expr {$yc + $reach}] $count $current
        }
    }
    cuts "$name via1" via [expr {$x - 0.13}] [expr {$yc - $half + 0.05}] [expr {$x + 0.13}] [expr {$yc + $half - 0.05}] $current
    if {$bus eq {}} {
        rect m2 [expr {$x - 0.17}] [expr {$yc - $half}] [expr {$x + 0.17}] [expr {$yc + $half}]
        return
    }
    # Teeth from above and below land in the two halves of a tall bus, clear of each other.
    lassign $bus y0 y1
    set land [expr {$y1 - $y0 > 2.5 ? 1.25 : $y1 - $y0}]
    if {$y0 > $yc} {
        set bottom [expr {$yc - $half}]
        set top [expr {$y0 + $land - 0.05}]
        set start [expr {$yc + $half}]
        set end $y0
        set via [list [expr {$y0 + 0.1}] [expr {$y0 + $land - 0.15}]]
    } else {
        set bottom [expr {$y1 - $land + 0.05}]
        set top [expr {$yc + $half}]
        set start [expr {$yc - $half}]
        set end $y1
        set via [list [expr {$y1 - $land + 0.15}] [expr {$y1 - 0.1}]]
    }
    rect m2 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] $top
    if {$current > 0} {
        path_track "$name tooth" met2 $x $start $x $end 0.34 $current
    }
    cuts "$name via2" via2 [expr {$x - 0.14}] [lindex $via 0] [expr {$x + 0.14}] [lindex $via 1] $current
}

# p+ tap strip on li along a row, for latch-up: the substrate under it is VSS through the ring
proc tap_strip {x0 x1 y} {
    rect psd $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect psc [expr {$x0 + 0.13}] [expr {$y - 0.085}] [expr {$x1 - 0.13}] [expr {$y + 0.085}]
    rect locali [expr {$x0 + 0.02}] [expr {$y - 0.085}] [expr {$x1 - 0.02}] [expr {$y + 0.085}]
}

# Gate pads of the units in a row of L 0.15, joined by a li line above the row and one below,
# and both lines to a li post at the row's left end. Returns the post's centre.
proc gate_lines {units pitch yc w} {
    set first [lindex $units 0]
    set last [lindex $units end]
    set left [expr {$first - $pitch - 0.75}]
    set top0 [expr {$yc + $w / 2.0 + 0.19}]
    set top1 [expr {$yc + $w / 2.0 + 0.36}]
    rect locali $left $top0 [expr {$last + 0.405}] $top1
    rect locali $left [expr {2 * $yc - $top1}] [expr {$last - 0.075}] [expr {2 * $yc - $top0}]
    rect locali $left [expr {2 * $yc - $top1}] [expr {$left + 0.17}] $top1
    return [list [expr {$left + 0.085}] $yc]
}

# li post to an m2 pad through mcon and via1
proc post_to_m2 {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.3}] [expr {$x + 0.145}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.25}] [expr {$x + 0.13}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
}

proc label_port {net layer x y} {
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    label $net c $layer
    port make
}

# Second gate contact on the end of a finger pair that the generator leaves bare, merged into
# the neighbouring finger's pad. s is 1 for the top end, -1 for the bottom.
proc gate_end {x yc w s} {
    set edge [expr {$w / 2.0}]
    set xp [expr {$x - $s * 0.24}]
    set xb [expr {$x + $s * 0.24}]
    set xc [expr {$xp + $s * 0.035}]
    rect poly [expr {$xp - $s * 0.1}] [expr {$yc + $s * ($edge + 0.13)}] [expr {$xb + $s * 0.165}] [expr {$yc + $s * ($edge + 0.46)}]
    rect polycont [expr {$xc - 0.085}] [expr {$yc + $s * ($edge + 0.21)}] [expr {$xc + 0.085}] [expr {$yc + $s * ($edge + 0.38)}]
    rect locali [expr {$xc - $s * 0.165}] [expr {$yc + $s * ($edge + 0.19)}] [expr {$xb + $s * 0.165}] [expr {$yc + $s * ($edge + 0.38)}]
}

# INPUT PAIR
# 24 units of each device in the order ABBABAAB, which is turned into itself by 180 degrees
# with A and B swapped, so both devices share one centroid and the cell is symmetric under
# that turn. OUTN drains (A, M1) rise to a bus above the row, OUTP drains (B, M2) fall to one
# below, and CS is lifted over the row to metal3 and metal4. Dummies at both ends have every
# terminal on CS.
set pitch 0.96
set order [split "D[string repeat ABBABAAB 6]D" ""]
set count [llength $order]
set finger_ma [expr {$tail_ma / 96.0}]
set units {}
for {set i 0} {$i < $count} {incr i} {
    set x [expr {$pitch * ($i - ($count - 1) / 2.0)}]
    lappend units $x
    place buffer_n1 $x 0
}
set row_end [expr {[lindex $units end] + 0.48}]

set outn_bus {2.55 4.15}
set outp_bus {-4.15 -2.55}
set lines {GP_top {1.30 1.62} GN_top {1.92 2.24} GN_bottom {-1.62 -1.30} GP_bottom {-2.24 -1.92}}

# CS strips between the units, each with the fingers of its two neighbours
for {set k 0} {$k < $count + 1} {incr k} {
    set x [expr {$pitch * ($k - $count / 2.0)}]
    set active 0
    foreach neighbour [list [expr {$k - 1}] $k] {
        if {$neighbour >= 0 && $neighbour < $count && [lindex $order $neighbour] ne "D"} { incr active }
    }
    set current [expr {$active * $finger_ma}]
    strip "CS pair strip $k" $x 0 1 $current
    cuts "CS pair strip $k via2" via2 [expr {$x - 0.14}] -0.4 [expr {$x + 0.14}] 0.4 $current
}

set drain_ma [expr {$out_dc_ma / 24.0}]
set drain_rms_ma [expr {$out_rms_ma / 24.0}]
for {set i 0} {$i < $count} {incr i} {
    set x [lindex $units $i]
    set kind [lindex $order $i]
    if {$kind eq "D"} {
        strip "CS dummy $i" $x 0 1 0
        rect via2 [expr {$x - 0.14}] -0.4 [expr {$x + 0.14}] 0.4
        # Gates on the dummy's own CS strip
        rect locali [expr {$x - 0.085}] 0.52 [expr {$x + 0.175}] 0.86
        rect locali [expr {$x - 0.175}] -0.86 [expr {$x + 0.085}] -0.52
        continue
    }
    if {$kind eq "A"} {
        strip "OUTN drain $i" $x 0 1 $drain_ma $outn_bus
        path_track "OUTN drain $i tooth rms" met2 $x 0.5 $x [lindex $outn_bus 0] 0.34 $drain_rms_ma 1
        set top GP_top
        set bottom GP_bottom
    } else {
        strip "OUTP drain $i" $x 0 1 $drain_ma $outp_bus
        path_track "OUTP drain $i tooth rms" met2 $x -0.5 $x [lindex $outp_bus 1] 0.34 $drain_rms_ma 1
        set top GN_top
        set bottom GN_bottom
    }
    gate_end $x 0 1 1
    gate_end $x 0 1 -1

    # Pickups from the pads to the gate lines: li under the nearer line, mcon on its own
    foreach {s line} [list 1 $top -1 $bottom] {
        set xg [expr {$x + $s * 0.24}]
        lassign [dict get $lines $line] y0 y1
        set far [expr {$s > 0 ? $y1 : $y0}]
        set yc [expr {($y0 + $y1) / 2.0}]
        rect locali [expr {$xg - 0.165}] [expr {$s * 0.69}] [expr {$xg + 0.165}] $far
        rect mcon [expr {$xg - 0.085}] [expr {$yc - 0.085}] [expr {$xg + 0.085}] [expr {$yc + 0.085}]
    }
}

# Taps above and below the row, between the gate lines and the output buses
tap_strip [expr {-$row_end}] $row_end 2.6
tap_strip [expr {-$row_end}] $row_end -2.6

# GATE LINES AND RISERS
# Each gate net has a line above the row and one below, joined by metal2 risers at both ends:
# GP inside on the left, GN inside on the right.
set inner [expr {$row_end + 1.0}]
set outer [expr {$row_end + 2.0}]
foreach {name left right} [list GP_top $inner $outer GN_top $outer $inner GN_bottom $outer $inner GP_bottom $inner $outer] {
    lassign [dict get $lines $name] y0 y1
    rect m1 [expr {-$left - 0.2}] $y0 [expr {$right + 0.2}] $y1
    foreach x [list [expr {-$left}] $right] {
        rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
    }
    path_track "$name line rms" met1 [expr {-$left}] [expr {($y0 + $y1) / 2.0}] $right [expr {($y0 + $y1) / 2.0}] \
        [expr {$y1 - $y0}] $gate_rms_ma 1
}
foreach {x y0 y1} [list [expr {-$inner}] -2.24 1.62  $outer -2.24 1.62  [expr {-$outer}] -1.62 2.24  $inner -1.62 2.24] {
    rect m2 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# CS LINE AND TRUNK
# Metal3 and metal4 over the row, joined along their length, into a metal4 trunk at the
# centre that runs down to the M3 drains. The trunk runs on over the OUTN bus as far as it
# crosses the OUTP bus, so that both outputs see the same capacitance to CS.
set cs_end [expr {$row_end + 0.3}]
rect m3 -$cs_end -0.7 $cs_end 0.7
rect m4 -$cs_end -0.7 $cs_end 0.7
cuts "CS line via3" via3 [expr {-$cs_end + 0.1}] -0.6 [expr {$cs_end - 0.1}] 0.6 $tail_ma
path_track "CS line m3" met3 [expr {-$cs_end + 0.01}] 0 -1.5 0 1.4 [expr {$tail_ma / 2.0}]
path_track "CS line m4" met4 [expr {-$cs_end + 0.01}] 0 -1.5 0 1.4 [expr {$tail_ma / 2.0}]

set cs_bus {-7.5 -4.75}
rect m4 -1.5 [lindex $cs_bus 0] 1.5 [expr {[lindex $outn_bus 1] + 0.3}]
path_track "CS trunk" met4 0 -0.7 0 [lindex $cs_bus 1] 3.0 $tail_ma

# OUTPUT BUSES AND STRAPS
# Each bus runs on past its row end to a metal4 strap that carries it to its load MIM, OUTN up
# on the right and OUTP down on the left.
set strap0 [expr {$row_end - 0.4}]
set strap1 [expr {$row_end + 3.2}]
set load_x 32.0
set load_y 24.0
foreach {s net} {1 OUTN -1 OUTP} {
    lassign $outn_bus y0 y1
    set ym [expr {$s * ($y0 + $y1) / 2.0}]
    set xb0 [expr {$s * (-$cs_end + 0.01)}]
    srect $s m3 -$cs_end $y0 $strap1 $y1
    path_track "$net bus" met3 $xb0 $ym [expr {$s * $strap0}] $ym [expr {$y1 - $y0}] $out_dc_ma
    path_track "$net bus rms" met3 $xb0 $ym [expr {$s * $strap0}] $ym [expr {$y1 - $y0}] $out_rms_ma 1
    srect $s m4 $strap0 [expr {$y0 + 0.05}] $strap1 [expr {$load_y - 5.0}]
    set vx0 [expr {$s > 0 ? $strap0 + 0.1 : -$strap1 + 0.1}]
    set vy0 [expr {$s > 0 ? $y0 + 0.1 : -$y1 + 0.1}]
    cuts "$net strap via3" via3 $vx0 $vy0 [expr {$vx0 + $strap1 - $strap0 - 0.2}] [expr {$vy0 + 1.4}] $out_dc_ma
    set xm [expr {$s * ($strap0 + $strap1) / 2.0}]
    path_track "$net strap" met4 $xm [expr {$s * $y1}] $xm [expr {$s * ($load_y - 5.855)}] [expr {$strap1 - $strap0}] $out_dc_ma
    path_track "$net strap rms" met4 $xm [expr {$s * $y1}] $xm [expr {$s * ($load_y - 5.855)}] [expr {$strap1 - $strap0}] $out_rms_ma 1
}
place buffer_load $load_x $load_y
place buffer_load -$load_x -$load_y 180

# TAIL
# M3, M4 and M5 in rows below the pair, centred on its axis. Each row's drains rise to the
# bus above it and its sources fall to the bus below. Every bus carries the whole tail current.
set tc_bus {-13.0 -10.25}
set tm_bus {-20.25 -17.5}

# The VSS bus is the bottom of the VSS frame, which runs along the substrate ring.
set rx 50.5
set yb -48.3
set yu 33.6
set vss_bus [list $yb -42.25]

# Each entry: name, unit cell, finger width, finger pitch, units, row centre, drain net and bus,
# source net and bus
set tail_rows [list \
    [list M3 buffer_n1 1 0.48 24 -8.8 CS $cs_bus TC $tc_bus] \
    [list M4 buffer_n2 2 0.48 40 -15.3 TC $tc_bus TM $tm_bus] \
    [list M5 buffer_n20 20 0.79 23 -31.25 TM $tm_bus VSS $vss_bus]]

set posts {}
foreach row $tail_rows {
    lassign $row name cell w pitch count yc drain dbus source sbus
    set finger_ma [expr {$tail_ma / (2.0 * $count)}]
    set units {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {2 * $pitch * ($i - ($count - 1) / 2.0)}]
        lappend units $x
        place $cell $x $yc
    }
    for {set k 0} {$k <= 2 * $count} {incr k} {
        set x [expr {$pitch * ($k - $count)}]
        if {$k % 2} {
            strip "$drain $name drain $k" $x $yc $w [expr {2 * $finger_ma}] $dbus
        } else {
            set fingers [expr {$k == 0 || $k == 2 * $count ? 1 : 2}]
            strip "$source $name source $k" $x $yc $w [expr {$fingers * $finger_ma}] $sbus
        }
    }
    if {$w < 5} {
        lappend posts $name [gate_lines $units $pitch $yc $w]
    } else {
        # M5's long gates are contacted at both ends by the generator, and its pads are joined
        # above the row only.
        set y0 [expr {$yc + $w / 2.0 + 0.19}]
        set left [expr {[lindex $units 0] - $pitch - 1.1}]
        rect locali $left $y0 [expr {[lindex $units end] + 0.645}] [expr {$y0 + 0.17}]
        rect locali $left [expr {$y0 - 0.16}] [expr {$left + 0.33}] [expr {$y0 + 0.33}]
        lappend posts $name [list [expr {$left + 0.165}] [expr {$y0 + 0.085}]]
        tap_strip [expr {[lindex $units 0] - $pitch}] [expr {[lindex $units end] + $pitch}] [expr {$y0 + 0.61}]
    }
}

# Buses, each lifted to metal4 where it carries the whole tail current in both layers
foreach {net bus half} [list CS $cs_bus 11.8 TC $tc_bus 19.5 TM $tm_bus 19.5 VSS $vss_bus 19.5] {
    lassign $bus y0 y1
    rect m3 -$half $y0 $half $y1
    set middle [expr {($y0 + $y1) / 2.0}]
    path_track "$net bus" met3 [expr {-$half + 0.01}] $middle [expr {$half - 0.01}] $middle [expr {$y1 - $y0}] $tail_ma
}
lassign $cs_bus y0 y1
rect m4 -11.8 $y0 11.8 $y1
cuts "CS bus via3" via3 -11.7 [expr {$y0 + 0.1}] 11.7 [expr {$y1 - 0.1}] $tail_ma

# Gate posts to metal2
foreach {name post} $posts {
    lassign $post x y
    rect locali [expr {$x - 0.165}] [expr {$y - 0.25}] [expr {$x + 0.165}] [expr {$y + 0.25}]
    post_to_m2 $x $y
    set gate_post($name) $post
}

# GATE DIVIDERS
# Drawn for GN on the right and mirrored for GP on the left. The series MIM's top plate feeds
# the inner riser through metal4 and metal3, the shunt MIM sits above it with its bottom plate
# run out to the VSS frame, and the bias resistor is two 20 um segments in series whose far
# head takes VB.
set divider_x 37.5
set shunt_y 9.0
set res_a 29.6
set res_b 28.1
set res_y -1.0

# Via stack from a metal1 head at (x, y) up to metal4
proc stack {m x y} {
    mrect $m m1 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    mrect $m via1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.4}]
    mrect $m m2 [expr {$x - 0.2}] [expr {$y - 0.55}] [expr {$x + 0.2}] [expr {$y + 0.55}]
    mrect $m via2 [expr {$x - 0.14}] [expr {$y - 0.4}] [expr {$x + 0.14}] [expr {$y + 0.4}]
    mrect $m m3 [expr {$x - 0.25}] [expr {$y - 0.5}] [expr {$x + 0.25}] [expr {$y + 0.5}]
    mrect $m via3 [expr {$x - 0.16}] [expr {$y - 0.4}] [expr {$x + 0.16}] [expr {$y + 0.4}]
}

foreach {m net} {1 GN -1 GP} {
    set orient [expr {$m > 0 ? 0 : "h"}]
    place buffer_series [expr {$m * $divider_x}] 0 $orient
    place buffer_shunt [expr {$m * $divider_x}] $shunt_y $orient
    place buffer_r20 [expr {$m * $res_a}] $res_y
    place buffer_r20 [expr {$m * $res_b}] $res_y

    # Feed: series top plate (left edge at 31.665) to metal3, which keeps 1.34 um from the
    # MIM, over the resistors to the riser
    mrect $m m4 29.2 -0.4 32.5 0.4
    mrect $m via3 29.3 -0.3 29.9 0.3
    mrect $m m3 29.2 -0.4 30.0 0.4
    mrect $m m3 [expr {$inner - 0.25}] -0.3 30.0 0.3
    mrect $m via2 [expr {$inner - 0.14}] -0.25 [expr {$inner + 0.14}] 0.25
    path_track "$net feed rms" met3 [expr {$m * ($inner + 0.3)}] 0 [expr {$m * 29.2}] 0 0.6 $gate_rms_ma 1

    # Series top plate to the shunt top plate, and the shunt's to resistor A's head
    mrect $m m4 36.0 4.5 37.5 8.5
    mrect $m m4 [expr {$res_a - 0.4}] 9.5 37.0 10.7
    stack $m $res_a 10.1

    # Resistor A and B joined at their far heads
    mrect $m m1 [expr {$res_b - 0.125}] -12.5 [expr {$res_a + 0.125}] -11.5

    # Shunt bottom plate out to the frame
    mrect $m m3 39.6 [expr {$shunt_y - 1.45}] 47.7 [expr {$shunt_y + 1.45}]
}

# BIAS CHAIN
# R3 and R4 above the GP divider, C7, M6 and R5 above the pair. Resistors are segments in
# series, joined head to head.
proc resistor_chain {cell xs yc length joins} {
    foreach x $xs { place $cell $x $yc }
    set top0 [expr {$yc + $length / 2.0 + 0.6}]
    set bottom1 [expr {$yc - $length / 2.0 - 0.6}]
    foreach {k side} $joins {
        set x0 [lindex $xs $k]
        set x1 [lindex $xs [expr {$k + 1}]]
        if {$side eq "top"} {
            rect m1 [expr {$x0 - 0.125}] $top0 [expr {$x1 + 0.125}] [expr {$top0 + 0.8}]
        } else {
            rect m1 [expr {$x0 - 0.125}] [expr {$bottom1 - 0.8}] [expr {$x1 + 0.125}] $bottom1
        }
    }
}

set chain_y 22.0
set r3_x {-44.5 -42.7 -40.9 -39.1}
set r4_x {-37.3 -35.5}
resistor_chain buffer_r975 $r3_x $chain_y 9.75 {0 bottom 1 top 2 bottom}
resistor_chain buffer_r10 $r4_x $chain_y 10 {0 bottom}
set r5_x {}
for {set k 0} {$k < 10} {incr k} { lappend r5_x [expr {3.5 + 1.8 * $k}] }
resistor_chain buffer_r10 $r5_x $chain_y 10 {0 bottom 1 top 2 bottom 3 top 4 bottom 5 top 6 bottom 7 top 8 bottom}

# VB: R3's last head to R4's first, then to the far heads of R1 and R2
set head_y [expr {$chain_y + 5.6}]
rect m1 -39.225 [expr {$head_y - 0.4}] -37.175 [expr {$head_y + 0.4}]
rect via1 -38.33 [expr {$head_y - 0.3}] -38.07 [expr {$head_y + 0.3}]
rect m2 -38.4 [expr {$head_y - 0.4}] -30.6 [expr {$head_y + 0.4}]
rect m2 -31.0 4.9 -30.6 [expr {$head_y + 0.4}]
rect m2 -31.0 4.9 [expr {$res_b + 0.2}] 5.3
foreach x [list -$res_b $res_b] {
    rect m2 [expr {$x - 0.2}] 4.9 [expr {$x + 0.2}] 10.65
    rect m1 [expr {$x - 0.15}] 9.6 [expr {$x + 0.15}] 10.6
    rect via1 [expr {$x - 0.13}] 9.65 [expr {$x + 0.13}] 10.55
}

# VC: R4's far head along the top to C7's top plate and M6, and down the left side to M3
set vc_y 30.0
set diode_x 0.8
set diode_y 24.0
rect m1 -35.65 [expr {$head_y - 0.5}] -35.35 [expr {$vc_y + 0.2}]
rect via1 -35.63 [expr {$vc_y - 0.15}] -35.37 [expr {$vc_y + 0.15}]
rect m2 -46.7 [expr {$vc_y - 0.2}] [expr {$diode_x - 0.02}] [expr {$vc_y + 0.2}]
rect via2 -4.64 [expr {$vc_y - 0.14}] -4.36 [expr {$vc_y + 0.14}]
rect m3 -4.8 [expr {$vc_y - 0.3}] -4.2 [expr {$vc_y + 0.3}]
rect via3 -4.66 [expr {$vc_y - 0.16}] -4.34 [expr {$vc_y + 0.16}]
rect m4 -4.9 27.4 -4.1 [expr {$vc_y + 0.4}]
lassign $gate_post(M3) px py
rect m2 -46.7 [expr {$py - 0.2}] -46.3 [expr {$vc_y + 0.2}]
rect m2 -46.7 [expr {$py - 0.2}] $px [expr {$py + 0.2}]

place buffer_hold -12.5 18.0
rect m3 -23.43 28.0 -10.0 31.4

# M6: drain strip tied to the top gate pad, source strip to R5's first head
place buffer_diode $diode_x $diode_y
set xd [expr {$diode_x - 0.22}]
set xs [expr {$diode_x + 0.22}]
rect locali [expr {$xd - 0.085}] [expr {$diode_y + 0.2}] [expr {$diode_x - 0.1}] [expr {$diode_y + 0.61}]
rect m1 [expr {$xd - 0.15}] [expr {$diode_y - 0.3}] [expr {$xd + 0.15}] [expr {$diode_y + 0.3}]
rect via1 [expr {$xd - 0.13}] [expr {$diode_y - 0.25}] [expr {$xd + 0.13}] [expr {$diode_y + 0.25}]
rect m2 [expr {$xd - 0.2}] [expr {$diode_y - 0.3}] [expr {$xd + 0.2}] [expr {$vc_y + 0.2}]
rect m1 [expr {$xs - 0.115}] [expr {$diode_y - 0.25}] [expr {$xs + 0.115}] [expr {$head_y + 0.3}]
rect m1 [expr {$xs - 0.115}] [expr {$head_y - 0.3}] [expr {[lindex $r5_x 0] + 0.125}] [expr {$head_y + 0.3}]

# R5's last head to the ring
set x [lindex $r5_x end]
rect m1 [expr {$x - 0.125}] $head_y [expr {$x + 0.125}] 33.6

# VSS FRAME AND RING
# A metal3 frame inside the substrate ring takes the MIM bottom plates on VSS and the tail's
# VSS bus, and is tied to the ring's metal1 along every side.
substrate_ring $rx $yb $yu
rect m3 -$rx $yb -47.6 $yu
rect m3 47.6 $yb $rx $yu
rect m3 -$rx 31.2 $rx $yu
rect m3 -$rx $yb $rx -45.2
foreach {x0 y0 x1 y1} [list -$rx $yb [expr {-$rx + 0.6}] $yu  [expr {$rx - 0.6}] $yb $rx $yu \
                           -$rx [expr {$yu - 0.6}] $rx $yu  -$rx $yb $rx [expr {$yb + 0.6}]] {
    set horizontal [expr {$x1 - $x0 > $y1 - $y0}]
    for {set k 0} {$k < 6} {incr k} {
        if {$horizontal} {
            set c [expr {$x0 + 5.0 + $k * ($x1 - $x0 - 10.0) / 5.0}]
            set box [list [expr {$c - 1.0}] [expr {$y0 + 0.16}] [expr {$c + 1.0}] [expr {$y1 - 0.16}]]
        } else {
            set c [expr {$y0 + 5.0 + $k * ($y1 - $y0 - 10.0) / 5.0}]
            set box [list [expr {$x0 + 0.16}] [expr {$c - 1.0}] [expr {$x1 - 0.16}] [expr {$c + 1.0}]]
        }
        lassign $box bx0 by0 bx1 by1
        rect via2 $bx0 $by0 $bx1 $by1
        rect m2 [expr {$bx0 - 0.08}] [expr {$by0 - 0.08}] [expr {$bx1 + 0.08}] [expr {$by1 + 0.08}]
        if {$horizontal} {
            rect via1 $bx0 [expr {$by0 + 0.01}] $bx1 [expr {$by1 - 0.01}]
        } else {
            rect via1 [expr {$bx0 + 0.01}] $by0 [expr {$bx1 - 0.01}] $by1
        }
    }
}

# MIM bottom plates on VSS into the frame
rect m3 25.02 30.0 38.98 31.4
rect m3 -47.7 -30.25 -38.9 -17.75

close $paths

# FLATTENED CELL
# The strips' third mcon overlaps the generator's own contacts, so the cell is flattened before
# it is written and every contact area is cut once.
select top cell
flatten buffer
load buffer
foreach {net layer x y} [list TANKP metal4 -43.47 0 TANKN metal4 43.47 0 \
                             OUTP metal4 [expr {-($strap0 + $strap1) / 2.0}] -10.0 \
                             OUTN metal4 [expr {($strap0 + $strap1) / 2.0}] 10.0 \
                             VSS metal3 0 -43.5 \
                             VDD metal1 [lindex $r3_x 0] [expr {$chain_y + 6.0}] \
                             EN metal2 {*}$gate_post(M4) NBIAS metal2 {*}$gate_post(M5)] {
    label_port $net $layer $x $y
}

select top cell
gds write buffer.gds
quit -noprompt
