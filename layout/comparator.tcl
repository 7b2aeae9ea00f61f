snap internal
cellname rename (UNNAMED) comparator
load comparator

proc snap5 {value} { return [expr {round($value * 200.0) / 200.0}] }

proc draw_rect {layer x1 y1 x2 y2} {
    box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

proc draw_square {layer x y half} {
    draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1_at {x y} {
    draw_square metal1 $x $y 0.16
    draw_square via1 $x $y 0.13
}

# CURRENT LIMITS
# The kit's DC limits at 90 C derated to 125 C (design/current/limits.csv), in mA per um or per cut.
set derate 0.325
array set per_um [list met1 [expr {2.8 * $derate}] met2 [expr {2.8 * $derate}] met3 [expr {6.8 * $derate}]]
array set per_cut [list via [expr {0.29 * $derate}] via2 [expr {0.48 * $derate}]]

set paths [open comparator.paths.csv w]
puts $paths "path,layer,x1_um,y1_um,x2_um,y2_um,width_um,cuts,current_ma,limit_ma"

proc fmt {value} { return [format %.3f $value] }

# Cuts that Magic writes into a via2 box: cut, spacing and border
proc via2_cuts {width height} {
    lassign {0.2 0.2 0.04} cut space border
    set columns [expr {int(floor(($width - 2 * $border + $space) / ($cut + $space) + 1e-6))}]
    set rows [expr {int(floor(($height - 2 * $border + $space) / ($cut + $space) + 1e-6))}]
    return [expr {max($columns, 0) * max($rows, 0)}]
}

proc path_track {name layer x1 y1 x2 y2 width current} {
    global paths per_um
    set limit [expr {$width * $per_um($layer)}]
    if {$current > $limit} { error "$name: $current mA over the $limit mA of $width um of $layer" }
    puts $paths "$name,$layer,[fmt $x1],[fmt $y1],[fmt $x2],[fmt $y2],[fmt $width],,[fmt $current],[fmt $limit]"
}

proc path_cuts {name layer x1 y1 x2 y2 cuts current} {
    global paths per_cut
    set limit [expr {$cuts * $per_cut($layer)}]
    if {$current > $limit} { error "$name: $current mA over the $limit mA of $cuts $layer cuts" }
    puts $paths "$name,$layer,[fmt $x1],[fmt $y1],[fmt $x2],[fmt $y2],,$cuts,[fmt $current],[fmt $limit]"
}

# WORST DC CURRENTS
# ff, 1.98 V, 125 C, in mA, with the inputs held at balance (18, 13 and 44 uA simulated on the
# extraction), rounded up. Each half of the pair and of the mirror is sized for the whole tail.
# The output inverter's figure is its crossover current, because a balanced DC input holds
# OUT2 near mid-rail.
set tail_current 0.030
set second_current 0.020
set output_current 0.060

# DEVICES
# Each row is a list of groups, and the units of a group abut on their shared strips. A unit
# is model finger_width length fingers gate strips finger_current, with strips from left to right.
proc pair_unit {kind} {
    global tail_current
    switch $kind {
        A { return [list nfet_01v8_lvt 4 2 2 INP {TAIL MIRROR TAIL} [expr {$tail_current / 8.0}]] }
        B { return [list nfet_01v8_lvt 4 2 2 INN {TAIL OUT1 TAIL} [expr {$tail_current / 8.0}]] }
        D { return [list nfet_01v8_lvt 4 2 2 TAIL {TAIL TAIL TAIL} 0] }
    }
}

proc mirror_unit {kind} {
    global tail_current
    switch $kind {
        A { return [list pfet_01v8_lvt 4 4 2 MIRROR {VDD MIRROR VDD} [expr {$tail_current / 4.0}]] }
        B { return [list pfet_01v8_lvt 4 4 2 MIRROR {VDD OUT1 VDD} [expr {$tail_current / 4.0}]] }
        D { return [list pfet_01v8_lvt 4 4 2 VDD {VDD VDD VDD} 0] }
    }
}

# Input pair common-centroid, mirror interdigitated, a dummy at each end
set pair_group {}
foreach kind [split "DABBAABBAD" ""] { lappend pair_group [pair_unit $kind] }
set mirror_group {}
foreach kind [split "DABBAD" ""] { lappend mirror_group [mirror_unit $kind] }

set pfet_row [list $mirror_group \
    [list [list pfet_01v8_lvt 4 1 1 OUT1 {VDD OUT2} $second_current]] \
    [list [list pfet_01v8_lvt 1 0.35 1 OUT2 {VDD FLAG} $output_current]]]
set nfet_row [list \
    [list [list nfet_01v8 1 0.5 4 NBIAS {VSS TAIL VSS TAIL VSS} [expr {$tail_current / 4.0}]]] \
    [list [list nfet_01v8 1 0.5 2 NBIAS {VSS OUT2 VSS} [expr {$second_current / 2.0}]]] \
    [list [list nfet_01v8 0.5 0.15 1 OUT2 {FLAG VSS} $output_current]]]
set pair_row [list $pair_group]

# Bottom to top: the pair in its deep n-well, the p-channel row, the n-channel row. The pair
# and the mirror sit next to each other, so that OUT1 stays short.
set rows [list $pair_row $pfet_row $nfet_row]
set rails {TAIL VDD VSS}

# GEOMETRY OF A GENERATED DEVICE
proc finger_pitch {length fingers} {
    if {$fingers > 1 && $length < 0.19} { set length 0.19 }
    return [expr {$length + 0.29}]
}

# The generators draw at the origin of the cell being edited, so each distinct unit is drawn
# once in a cell of its own and placed as an instance. Gates are contacted on top only, so
# that the strips leave downward.
proc place {model width length fingers x y} {
    set cell [string map {. p} "comparator_${model}_${width}_${length}_${fingers}"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        sky130::sky130_fd_pr__${model}_draw [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
            [list w $width l $length nf $fingers guard 0 topc 1 botc 0]]
        load comparator
    }
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    getcell $cell child 0 0
}

# PLACEMENT AND TERMINALS
# Strips run down in metal1 to metal2 tracks below the row and gates run up to tracks above.
# A terminal is net, x and DC current. Strips that abut are one terminal.
set gap 2.0
set row_pitch_gap 3.0
array set below {}
array set above {}
array set row_extent {}
set placed {}

for {set row 0} {$row < [llength $rows]} {incr row} {
    set x 0.0
    set width_max 0.0
    array unset strip_net
    array unset strip_current
    set above($row) {}
    foreach group [lindex $rows $row] {
        set first 1
        foreach unit $group {
            lassign $unit model width length fingers gate strips current
            set pitch [finger_pitch $length $fingers]
            set half [expr {$fingers * $pitch / 2.0}]
            if {$first} {
                set x [expr {$x + 0.145 + $half}]
                set first 0
            } else {
                set x [expr {$x + $half}]
            }
            lappend placed [list $row $x $unit]
            set width_max [expr {max($width_max, $width)}]
            set start [expr {$x - $half}]
            for {set index 0} {$index <= $fingers} {incr index} {
                set key [format %.3f [expr {$start + $index * $pitch}]]
                set net [lindex $strips $index]
                set share [expr {(($index > 0) + ($index < $fingers)) * $current}]
                if {[info exists strip_net($key)]} {
                    if {$strip_net($key) ne $net} { error "abutted strips $strip_net($key) and $net at x = $key" }
                    set strip_current($key) [expr {$strip_current($key) + $share}]
                } else {
                    set strip_net($key) $net
                    set strip_current($key) $share
                }
            }
            lappend above($row) [list $gate $x 0]
            set x [expr {$x + $half}]
        }
        set x [expr {$x + 0.145 + $gap}]
    }
    set below($row) {}
    foreach key [lsort -real [array names strip_net]] {
        lappend below($row) [list $strip_net($key) $key $strip_current($key)]
    }
    set row_extent($row) [list 0.0 [expr {$x - $gap}] $width_max]
}

# TRACKS
# One metal2 track for each net on each side of each row, 0.4 um tall at 0.8 um pitch.
proc track_nets {terminals} {
    set nets {}
    foreach terminal $terminals { lappend nets [lindex $terminal 0] }
    return [lsort -unique $nets]
}

array set track_count {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    foreach side {below above} {
        foreach net [track_nets [set ${side}($row)]] { incr track_count($net) }
    }
}

# Row origins, with the tracks and the ring of each row, from the bottom up
set track_pitch 0.8
set ring_margin 0.8
set y 0.0
for {set row 0} {$row < [llength $rows]} {incr row} {
    lassign $row_extent($row) left right width_max
    set nets_below [track_nets $below($row)]
    set nets_above [track_nets $above($row)]

    # OUT1 goes outermost, one pitch further out, so that no other strip crosses it.
    if {[set index [lsearch $nets_below OUT1]] >= 0} {
        set nets_below [concat [lreplace $nets_below $index $index] OUT1]
    }
    set offsets {}
    set offset 0.0
    foreach net $nets_below {
        if {$net eq "OUT1"} { set offset [expr {$offset + $track_pitch}] }
        lappend offsets $offset
        set offset [expr {$offset + $track_pitch}]
    }
    set reach_below [expr {$width_max / 2.0 + 0.18 + 0.9 + [lindex $offsets end]}]
    set reach_above [expr {$width_max / 2.0 + 0.255 + 0.9 + $track_pitch * ([llength $nets_above] - 1)}]
    set row_y($row) [expr {$y + 0.5 + $ring_margin + 0.2 + $reach_below}]
    foreach net $nets_below offset $offsets {
        set track(below,$row,$net) [expr {$row_y($row) - $width_max / 2.0 - 0.18 - 0.9 - $offset}]
    }
    set index 0
    foreach net $nets_above {
        set track(above,$row,$net) [expr {$row_y($row) + $width_max / 2.0 + 0.255 + 0.9 + $track_pitch * $index}]
        incr index
    }
    set ring($row) [list [expr {$left - 1.5}] $y [expr {$right + 1.5}] \
        [expr {$row_y($row) + $reach_above + 0.2 + $ring_margin + 0.5}]]
    set y [expr {[lindex $ring($row) 3] + $row_pitch_gap}]
}

# The pair's ring sits in a deep n-well, whose n-well ring lies outside it, so the rows above
# move up by the well's margin.
set well_margin 2.0
set shift [expr {$well_margin + 1.7 + 0.5}]
for {set row 1} {$row < [llength $rows]} {incr row} {
    set row_y($row) [expr {$row_y($row) + $shift}]
    lassign $ring($row) x1 y1 x2 y2
    set ring($row) [list $x1 [expr {$y1 + $shift}] $x2 [expr {$y2 + $shift}]]
    foreach key [array names track *,$row,*] { set track($key) [expr {$track($key) + $shift}] }
}

# SPINES
# Nets with more than one track meet on metal3 spines. Each inner net's spine runs over the
# rows at the mean of its terminals, so that its tracks stay short, because every femtofarad
# on OUT1 adds to the flag's lag on a slow ramp. The supplies run right of their rings.
set right_edge [expr {[lindex $ring(0) 2] + $well_margin + 1.7}]
set spine_nets {}
foreach net [lsort [array names track_count]] {
    if {$track_count($net) > 1 || $net in {VDD VSS}} { lappend spine_nets $net }
}
set wanted {}
foreach net $spine_nets {
    set total 0.0
    set count 0
    foreach key [array names track *,$net] {
        lassign [split $key ,] side row
        foreach terminal [set ${side}($row)] {
            if {[lindex $terminal 0] eq $net} {
                set total [expr {$total + [lindex $terminal 1]}]
                incr count
            }
        }
    }
    if {$net in {VDD VSS}} {
        # VDD also ties the deep n-well's ring, so it clears that ring too.
        set x [expr {$net eq "VDD" ? $right_edge : 0.0}]
        foreach key [array names track *,$net] {
            set x [expr {max($x, [lindex $ring([lindex [split $key ,] 1]) 2])}]
        }
        set x [expr {$x + 1.5}]
    } else {
        set x [expr {$total / $count}]
    }
    lappend wanted [list $net $x]
}
set spine_pitch 1.5
set last -1e9
foreach entry [lsort -real -index 1 $wanted] {
    lassign $entry net x
    set x [expr {max($x, $last + $spine_pitch)}]
    set spine_x($net) $x
    set spine_low($net) 1e9
    set spine_high($net) -1e9
    set spine_current($net) 0.0
    set spine_half($net) [expr {$net in {VDD VSS} ? 0.6 : 0.3}]
    set last $x
}

# DEVICES, STRIPS AND GATES
foreach item $placed {
    lassign $item row x unit
    lassign $unit model width length fingers gate strips current
    place $model $width $length $fingers $x $row_y($row)
}

for {set row 0} {$row < [llength $rows]} {incr row} {
    set y $row_y($row)
    foreach item $placed {
        lassign $item unit_row x unit
        if {$unit_row != $row} { continue }
        lassign $unit model width length fingers gate strips
        set pfet [string match pfet* $model]
        set pitch [finger_pitch $length $fingers]
        set pad [expr {$y + $width / 2.0 + ($pfet ? 0.025 : 0.005)}]
        set left [expr {$x - ($fingers - 1) * $pitch / 2.0}]
        set right [expr {$x + ($fingers - 1) * $pitch / 2.0}]
        draw_rect metal1 [expr {$left - 0.115}] $pad [expr {$right + 0.115}] [expr {$pad + 0.23}]
        set ty $track(above,$row,$gate)
        draw_rect metal1 [expr {$x - 0.115}] $pad [expr {$x + 0.115}] $ty
        via1_at $x $ty
    }
    set width_max [lindex $row_extent($row) 2]
    foreach terminal $below($row) {
        lassign $terminal net x current
        # The stub runs up into the generator's strip, whatever the unit's width.
        set ty $track(below,$row,$net)
        draw_rect metal1 [expr {$x - 0.115}] $ty [expr {$x + 0.115}] [expr {$y - 0.1}]
        via1_at $x $ty
        if {$current > 0} {
            path_track "$net strip $row/[fmt $x]" met1 $x [expr {$ty + 0.16}] $x [expr {$y - $width_max / 2.0 - 0.2}] \
                0.23 $current
            path_cuts "$net strip $row/[fmt $x] via1" via [expr {$x - 0.13}] [expr {$ty - 0.13}] \
                [expr {$x + 0.13}] [expr {$ty + 0.13}] 1 $current
        }
    }
}

# Metal2 tracks, out to their spines
foreach key [array names track] {
    lassign [split $key ,] side row net
    set ty $track($key)
    set xs {}
    set current 0.0
    foreach terminal [set ${side}($row)] {
        if {[lindex $terminal 0] eq $net} {
            lappend xs [lindex $terminal 1]
            set current [expr {$current + [lindex $terminal 2]}]
        }
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$side eq "below" && $net eq [lindex $rails $row]} {
        set right [expr {max($right, [lindex $ring($row) 2])}]
    }
    if {[info exists spine_x($net)]} {
        set half $spine_half($net)
        set left [expr {min($left, $spine_x($net) - $half)}]
        set right [expr {max($right, $spine_x($net) + $half)}]
        set vx1 [expr {$spine_x($net) - $half + 0.14}]
        set vx2 [expr {$spine_x($net) + $half - 0.14}]
        draw_rect via2 $vx1 [expr {$ty - 0.16}] $vx2 [expr {$ty + 0.16}]
        set spine_low($net) [expr {min($spine_low($net), $ty)}]
        set spine_high($net) [expr {max($spine_high($net), $ty)}]
        set spine_current($net) [expr {max($spine_current($net), $current)}]
        if {$current > 0} {
            path_cuts "$net $side $row via2" via2 $vx1 [expr {$ty - 0.16}] $vx2 [expr {$ty + 0.16}] \
                [via2_cuts [expr {$vx2 - $vx1}] 0.32] $current
        }
    }
    draw_rect metal2 $left [expr {$ty - 0.2}] $right [expr {$ty + 0.2}]
    if {$current > 0} {
        path_track "$net $side $row" met2 [expr {$left + 0.01}] $ty [expr {$right - 0.01}] $ty 0.4 $current
    }
    set track_left($key) $left
}

# TAP RINGS
# p+ around the pair (on TAIL) and the n-channel row (on VSS), n+ in an n-well around the
# p-channel row (on VDD). The rings are local interconnect, tied to their rail where its
# track crosses the right side.
proc ring_draw {diffusion contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}]  $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.5}] $y2  [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        draw_rect $diffusion $a $b $c $d
        draw_rect locali $a $b $c $d
    }
    draw_rect $contact [expr {$x1 + 0.7}] [expr {$y1 + 0.165}] [expr {$x2 - 0.7}] [expr {$y1 + 0.335}]
    draw_rect $contact [expr {$x1 + 0.7}] [expr {$y2 - 0.335}] [expr {$x2 - 0.7}] [expr {$y2 - 0.165}]
    draw_rect $contact [expr {$x1 + 0.165}] [expr {$y1 + 0.7}] [expr {$x1 + 0.335}] [expr {$y2 - 0.7}]
    draw_rect $contact [expr {$x2 - 0.335}] [expr {$y1 + 0.7}] [expr {$x2 - 0.165}] [expr {$y2 - 0.7}]
}

proc ring_tie {x y} {
    draw_square mcon $x $y 0.085
    via1_at $x $y
}

for {set row 0} {$row < [llength $rows]} {incr row} {
    lassign $ring($row) x1 y1 x2 y2
    set rail [lindex $rails $row]
    if {$rail eq "VDD"} {
        draw_rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
        ring_draw nsd nsc $x1 $y1 $x2 $y2
    } else {
        ring_draw psd psc $x1 $y1 $x2 $y2
    }
    ring_tie [expr {$x2 - 0.25}] $track(below,$row,$rail)
}

# DEEP N-WELL
# The pair's body is its tail, so its p-well is isolated: a deep n-well under the ring, closed by
# an n-well ring with an n+ tap on VDD, tied to the VDD spine at the height of the pair.
lassign $ring(0) x1 y1 x2 y2
set dx1 [expr {$x1 - $well_margin}]
set dy1 [expr {$y1 - $well_margin}]
set dx2 [expr {$x2 + $well_margin}]
set dy2 [expr {$y2 + $well_margin}]
draw_rect dnwell $dx1 $dy1 $dx2 $dy2
foreach {a b c d} [list [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy1 + 1.2}] \
                       [expr {$dx1 - 0.5}] [expr {$dy2 - 1.2}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}] \
                       [expr {$dx1 - 0.5}] [expr {$dy1 - 0.5}] [expr {$dx1 + 1.2}] [expr {$dy2 + 0.5}] \
                       [expr {$dx2 - 1.2}] [expr {$dy1 - 0.5}] [expr {$dx2 + 0.5}] [expr {$dy2 + 0.5}]] {
    draw_rect nwell $a $b $c $d
}
ring_draw nsd nsc [expr {$dx1 - 0.1}] [expr {$dy1 - 0.1}] [expr {$dx2 + 0.1}] [expr {$dy2 + 0.1}]
set tie_x [expr {$dx2 - 0.15}]
ring_tie $tie_x $row_y(0)
draw_rect metal2 [expr {$tie_x - 0.2}] [expr {$row_y(0) - 0.2}] [expr {$spine_x(VDD) + $spine_half(VDD)}] [expr {$row_y(0) + 0.2}]
draw_rect via2 [expr {$spine_x(VDD) - $spine_half(VDD) + 0.14}] [expr {$row_y(0) - 0.16}] \
    [expr {$spine_x(VDD) + $spine_half(VDD) - 0.14}] [expr {$row_y(0) + 0.16}]
set spine_low(VDD) [expr {min($spine_low(VDD), $row_y(0))}]

# SPINES AND PORT LABELS
foreach net $spine_nets {
    set sx $spine_x($net)
    set half $spine_half($net)
    draw_rect metal3 [expr {$sx - $half}] [expr {$spine_low($net) - 0.3}] [expr {$sx + $half}] [expr {$spine_high($net) + 0.3}]
    if {$spine_current($net) > 0} {
        path_track "$net spine" met3 $sx [expr {$spine_low($net) - 0.29}] $sx [expr {$spine_high($net) + 0.29}] \
            [expr {2 * $half}] $spine_current($net)
    }
}

proc port_label {net layer x y} {
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    label $net c $layer
    port make
}

foreach net {INP INN NBIAS} {
    set key [lindex [array names track *,$net] 0]
    port_label $net metal2 [expr {$track_left($key) + 0.3}] $track($key)
}
foreach net {FLAG VDD VSS} {
    port_label $net metal3 $spine_x($net) [expr {($spine_low($net) + $spine_high($net)) / 2.0}]
}

# Inner nets keep the schematic's names in the extraction
foreach net {TAIL MIRROR OUT1 OUT2} {
    box values [snap5 $spine_x($net)]um [snap5 $spine_high($net)]um [snap5 $spine_x($net)]um [snap5 $spine_high($net)]um
    label $net c metal3
}
close $paths

select top cell
puts "comparator bounding box: [box values]"
gds write comparator.gds
quit -noprompt
