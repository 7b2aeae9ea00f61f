snap internal
cellname rename (UNNAMED) tail
load tail

proc snap5 {value} { return [expr {round($value * 200.0) / 200.0}] }

proc draw_rect {layer x1 y1 x2 y2} {
    box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

proc draw_square {layer x y half} {
    draw_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The generators draw at the origin of the cell being edited, so each distinct device is drawn
# once in a cell of its own and placed as an instance.
proc place {model parameters x y} {
    set cell [string map {. p} "tail_[string map {sky130_fd_pr__ ""} $model]_[join [dict values $parameters] _]"]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        load $cell -silent
        sky130::${model}_draw [dict merge [sky130::${model}_defaults] $parameters]
        load tail
    }
    box values [snap5 $x]um [snap5 $y]um [snap5 $x]um [snap5 $y]um
    getcell $cell child 0 0
}

# DEVICES
# Each entry: name model finger_width length fingers gate_nets strip_nets. Strip nets run from
# left to right, and the generator puts the first finger's drain on the left.
# A resistor entry: name model width length top_net bottom_net.

# The mirror row is two halves, each with a dummy at both ends, so that no drain lies more than
# 15 um from a substrate tap. Legs pair up about the gap between the halves.
set mirror {}
foreach legs {{XB XB XB XB XB X2 X2 X1 NREF} {X0 X1 X2 X2 XB XB XB XB XB}} {
    set strips {VSS VSS}
    set gates {VSS}
    foreach leg $legs {
        lappend strips $leg VSS
        set gate [expr {$leg eq "NREF" ? "NREF" : "NBF"}]
        lappend gates $gate $gate
    }
    lappend strips VSS
    lappend gates VSS
    lappend mirror [list MROW[llength $mirror] nfet_01v8 30 0.5 20 $gates $strips]
}

set logic_n {}
set logic_p {}
lappend logic_n {MNE1 nfet_01v8 1 0.15 1 {EN} {ENB VSS}} {MNE2 nfet_01v8 2 0.15 1 {ENB} {SWB VSS}}
lappend logic_p {MPE1 pfet_01v8_lvt 2 0.35 1 {EN} {ENB VDD}} {MPE2 pfet_01v8_lvt 4 0.35 1 {ENB} {SWB VDD}}
foreach bit {0 1 2} {
    lappend logic_n \
        [list MNAC$bit nfet_01v8 2 0.15 1 EN [list NC$bit NSC$bit]] \
        [list MNBC$bit nfet_01v8 2 0.15 1 CODE$bit [list NSC$bit VSS]] \
        [list MNC$bit nfet_01v8 2 0.15 1 NC$bit [list SW$bit VSS]] \
        [list MNAD$bit nfet_01v8 2 0.15 1 EN [list ND$bit NSD$bit]] \
        [list MNBD$bit nfet_01v8 2 0.15 1 NC$bit [list NSD$bit VSS]] \
        [list MND$bit nfet_01v8 2 0.15 1 ND$bit [list DP$bit VSS]]
    lappend logic_p \
        [list MPAC$bit pfet_01v8_lvt 2 0.35 1 EN [list NC$bit VDD]] \
        [list MPBC$bit pfet_01v8_lvt 2 0.35 1 CODE$bit [list NC$bit VDD]] \
        [list MPC$bit pfet_01v8_lvt 4 0.35 1 NC$bit [list SW$bit VDD]] \
        [list MPAD$bit pfet_01v8_lvt 2 0.35 1 EN [list ND$bit VDD]] \
        [list MPBD$bit pfet_01v8_lvt 2 0.35 1 NC$bit [list ND$bit VDD]] \
        [list MPD$bit pfet_01v8_lvt 4 0.35 1 ND$bit [list DP$bit VDD]]
}

set switches {}
foreach index {0 1 2 3} { lappend switches [list MSWB$index nfet_01v8 30 0.15 1 SWB {TD XB}] }
foreach bit {2 1 0} width {26 26 12} count {2 1 1} {
    for {set index 0} {$index < $count} {incr index} {
        lappend switches [list MSW$bit$index nfet_01v8 $width 0.15 1 SW$bit [list TD X$bit]]
        lappend switches [list MDP$bit$index nfet_01v8 $width 0.15 1 DP$bit [list VDD X$bit]]
    }
}

set reference {
    {MREF nfet_01v8 1 0.5 5 {NBIAS NBIAS NBIAS NBIAS NBIAS} {NBIAS VSS NBIAS VSS NBIAS VSS}}
    {MCOPY nfet_01v8 1 0.5 5 {NBIAS NBIAS NBIAS NBIAS NBIAS} {NC VSS NC VSS NC VSS}}
    {MOT nfet_01v8 1 0.5 2 {NBIAS NBIAS} {NT VSS NT}}
    {MIA nfet_01v8_lvt 4 1 1 {NC} {NA NT}}
    {MIB nfet_01v8_lvt 4 1 1 {NBIAS} {NPG NT}}
    {MLA pfet_01v8_lvt 4 1 1 {NA} {NA VDD}}
    {MLB pfet_01v8_lvt 4 1 1 {NA} {NPG VDD}}
    {MPD pfet_01v8_lvt 10 1 1 {NPG} {NC VDD}}
}
set mpm_strips {}
for {set index 0} {$index < 7} {incr index} { lappend mpm_strips NREF VDD }
lappend mpm_strips NREF
lappend reference [list MPM pfet_01v8_lvt 10 1 14 [lrepeat 14 NPG] $mpm_strips]

set rows [list \
    $logic_n $logic_p \
    [concat {{RIN res_high_po_0p69 1 1.9 IREF NBIAS}} $mirror {{RFILT0 res_high_po_0p35 0.35 31 NBF NFM} {RFILT1 res_high_po_0p35 0.35 31 NFM NREF}}] \
    $switches $reference]

set ports {TD NBIAS IREF EN CODE0 CODE1 CODE2 VDD VSS}

# GEOMETRY OF A GENERATED DEVICE
proc finger_pitch {length fingers} {
    if {$fingers > 1 && $length < 0.185} { set length 0.185 }
    return [expr {$length + 0.29}]
}

proc half_width {entry} {
    lassign $entry name model width length fingers
    if {[string match res* $model]} { return [expr {$width / 2.0 + 0.83}] }
    return [expr {$fingers * [finger_pitch $length $fingers] / 2.0 + 0.835}]
}

proc half_height {entry} {
    lassign $entry name model width length
    if {[string match res* $model]} { return [expr {$length / 2.0 + 2.9}] }
    if {[string match pfet* $model]} { return [expr {$width / 2.0 + 0.92}] }
    return [expr {$width / 2.0 + 0.895}]
}

# PLACEMENT ALONG EACH ROW
# Gate contacts are on top. Strips run down in metal1 to metal2 tracks in the channel below the
# row and gates run up to the channel above, so channel k holds the strips of row k in its upper
# part and the gates of row k - 1 in its lower part. Nets that leave a channel climb to metal3
# spines between the MIM column and the rows.
set spine_left 104.0
set row_left 160.0
set gap 1.6
array set lower {}
array set upper {}
set placed {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    set x $row_left
    set height 0
    set lower([expr {$row + 1}]) {}
    if {![info exists upper($row)]} { set upper($row) {} }
    foreach entry [lindex $rows $row] {
        set half [half_width $entry]
        set x [expr {$x + $half}]
        lappend placed [list $row $x $entry]
        lassign $entry name model width length fingers gates strips
        if {[string match res* $model]} {
            lappend lower([expr {$row + 1}]) [list $fingers $x]
            lappend upper($row) [list $gates $x]
        } else {
            set pitch [finger_pitch $length $fingers]
            set start [expr {$x - $fingers * $pitch / 2.0}]
            for {set index 0} {$index <= $fingers} {incr index} {
                lappend upper($row) [list [lindex $strips $index] [expr {$start + $index * $pitch}]]
            }
            set first 0
            for {set index 1} {$index <= $fingers} {incr index} {
                if {$index == $fingers || [lindex $gates $index] ne [lindex $gates $first]} {
                    set middle [expr {$start + ($first + $index) * $pitch / 2.0}]
                    lappend lower([expr {$row + 1}]) [list [lindex $gates $first] $middle]
                    set first $index
                }
            }
        }
        set height [expr {max($height, [half_height $entry])}]
        set x [expr {$x + $half + $gap}]
    }
    set row_height($row) $height
}
set channels [expr {[llength $rows] + 1}]
set upper([llength $rows]) {}
set lower(0) {}

# NETS THAT NEED A SPINE
array set present {}
for {set channel 0} {$channel < $channels} {incr channel} {
    foreach terminal [concat $lower($channel) $upper($channel)] {
        set present([lindex $terminal 0],$channel) 1
    }
}
array set uses {}
foreach key [array names present] {
    set net [lindex [split $key ,] 0]
    incr uses($net)
}
set spine_nets {}
foreach net [lsort [array names uses]] {
    if {$uses($net) > 1 || $net in $ports || $net in {TD NBF ENB NC NPG}} { lappend spine_nets $net }
}
if {$spine_left + 1.2 * [llength $spine_nets] > $row_left - 3.0} { error "too many spines" }
set index 0
foreach net $spine_nets {
    set spine_x($net) [expr {$spine_left + 1.2 * $index}]
    set spine_low($net) 1e9
    set spine_high($net) -1e9
    incr index
}

proc reach {net y} {
    global spine_low spine_high
    set spine_low($net) [expr {min($spine_low($net), $y)}]
    set spine_high($net) [expr {max($spine_high($net), $y)}]
}

# TRACK HEIGHTS
set track_pitch 0.7
set y 0.0
for {set channel 0} {$channel < $channels} {incr channel} {
    set y [expr {$y + 1.0}]
    foreach part {lower upper} {
        set nets {}
        foreach terminal [set ${part}($channel)] { lappend nets [lindex $terminal 0] }
        foreach net [lsort -unique $nets] {
            set track($part,$channel,$net) $y
            set y [expr {$y + $track_pitch}]
        }
        set y [expr {$y + 0.5}]
    }
    set channel_top($channel) [expr {$y + 0.5}]
    if {$channel < [llength $rows]} {
        set row_y($channel) [expr {$channel_top($channel) + $row_height($channel)}]
        set y [expr {$row_y($channel) + $row_height($channel)}]
    }
}

# DEVICES, STRIPS AND GATE STUBS
proc via1_at {x y} {
    draw_square metal1 $x $y 0.16
    draw_square via1 $x $y 0.13
}

foreach item $placed {
    lassign $item row x entry
    lassign $entry name model width length fingers gates strips
    set y $row_y($row)
    if {[string match res* $model]} {
        place sky130_fd_pr__$model [list w $width l $length] $x $y
        set top [expr {$y + $length / 2.0 + 1.5}]
        set bottom [expr {$y - $length / 2.0 - 1.5}]
        set ytop $track(lower,[expr {$row + 1}],$fingers)
        set ybottom $track(upper,$row,$gates)
        draw_rect metal1 [expr {$x - 0.125}] $top [expr {$x + 0.125}] $ytop
        via1_at $x $ytop
        draw_rect metal1 [expr {$x - 0.125}] $ybottom [expr {$x + 0.125}] $bottom
        via1_at $x $ybottom
        continue
    }
    place sky130_fd_pr__$model [list w $width l $length nf $fingers topc 1 botc 0] $x $y
    set pitch [finger_pitch $length $fingers]
    set start [expr {$x - $fingers * $pitch / 2.0}]
    set pfet [string match pfet* $model]
    set rail [expr {$pfet ? "VDD" : "VSS"}]
    set ring [expr {$y - [half_height $entry] + 0.265}]
    for {set index 0} {$index <= $fingers} {incr index} {
        set sx [expr {$start + $index * $pitch}]
        set net [lindex $strips $index]
        set ty $track(upper,$row,$net)
        draw_rect metal1 [expr {$sx - 0.115}] [expr {$ty - 0.16}] [expr {$sx + 0.115}] $y
        via1_at $sx $ty
        # Tie the guard ring to its rail where a rail strip crosses it.
        if {$net eq $rail} { draw_square mcon $sx $ring 0.085 }
    }
    set pad [expr {$y + $width / 2.0 + ($pfet ? 0.025 : 0.005)}]
    set first 0
    for {set index 1} {$index <= $fingers} {incr index} {
        if {$index == $fingers || [lindex $gates $index] ne [lindex $gates $first]} {
            set left [expr {$start + ($first + 0.5) * $pitch}]
            set right [expr {$start + ($index - 0.5) * $pitch}]
            set middle [expr {($left + $right) / 2.0}]
            draw_rect metal1 [expr {$left - 0.115}] $pad [expr {$right + 0.115}] [expr {$pad + 0.23}]
            set ty $track(lower,[expr {$row + 1}],[lindex $gates $first])
            draw_rect metal1 [expr {$middle - 0.115}] $pad [expr {$middle + 0.115}] [expr {$ty + 0.16}]
            via1_at $middle $ty
            set first $index
        }
    }
}

# TRACKS
foreach key [array names track] {
    lassign [split $key ,] part channel net
    set ty $track($key)
    set xs {}
    foreach terminal [set ${part}($channel)] {
        if {[lindex $terminal 0] eq $net} { lappend xs [lindex $terminal 1] }
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    if {[info exists spine_x($net)]} {
        set left [expr {$spine_x($net) - 0.3}]
        draw_square via2 $spine_x($net) $ty 0.16
        reach $net $ty
    }
    draw_rect metal2 $left [expr {$ty - 0.16}] $right [expr {$ty + 0.16}]
}

# MOS CAPACITORS
# Two by two beside the mirror and switch rows, past the ends of their tracks. Each joins its
# strips in metal2 and climbs to metal4 lines that run over the rows to the spines.
proc via_stack {x y} {
    via1_at $x $y
    draw_square metal2 $x $y 0.2
    draw_square via2 $x $y 0.16
    draw_square metal3 $x $y 0.25
    draw_square via3 $x $y 0.2
}

proc spine_line {net x y} {
    global spine_x
    draw_rect metal4 [expr {$spine_x($net) - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    draw_square via3 $spine_x($net) $y 0.2
    reach $net $y
}

set column_left 0
foreach item $placed {
    lassign $item row x entry
    if {$row >= 2} { set column_left [expr {max($column_left, $x + [half_width $entry] + 3.0)}] }
}
set pitch [finger_pitch 12 2]
for {set index 0} {$index < 4} {incr index} {
    set cx [expr {$column_left + 13.125 + ($index % 2) * 28.25}]
    set cy [expr {$channel_top(2) + 25.895 + ($index / 2) * 53.8}]
    place sky130_fd_pr__nfet_01v8 [list w 50 l 12 nf 2 topc 1 botc 0] $cx $cy
    set strip_y [expr {$cy - 20.0}]
    for {set strip 0} {$strip <= 2} {incr strip} {
        via1_at [expr {$cx + ($strip - 1) * $pitch}] $strip_y
    }
    draw_rect metal2 [expr {$cx - $pitch - 0.16}] [expr {$strip_y - 0.16}] [expr {$cx + $pitch + 0.16}] [expr {$strip_y + 0.16}]
    via_stack $cx $strip_y
    spine_line VSS $cx $strip_y
    set pad [expr {$cy + 25.005}]
    draw_rect metal1 [expr {$cx - $pitch / 2.0 - 0.115}] $pad [expr {$cx + $pitch / 2.0 + 0.115}] [expr {$pad + 0.23}]
    set gate_x [expr {$cx - $pitch / 2.0}]
    via_stack $gate_x [expr {$pad + 0.115}]
    spine_line NBF $gate_x [expr {$pad + 0.115}]
}

# MIM COLUMN
# Rows from the bottom, each unit as name width top_net bottom_net. A unit's top plate rises to
# a metal4 line in the gap above its row, its bottom plate falls to one in the gap below.
set mim_rows {
    {{CTAIL0 30 TD VSS} {CTAIL1 30 TD VSS} {CTAIL2 30 TD VSS}}
    {{CTAIL3 30 TD VSS} {CTAIL4 30 TD VSS} {CTAIL5 30 TD VSS}}
    {{CFILT0 30 NBF VSS} {CFILT1 30 NBF VSS} {CFILT2 30 NBF VSS}}
    {{CC 20 NPG NC} {CKICK 9.22 NBF ENB}}
}
set mim_gap 5.0
set y $channel_top(0)
foreach units $mim_rows {
    set bottom_line [expr {$y + 1.2}]
    set top_base [expr {$y + $mim_gap + 32.0 + 1.0}]
    set x 1.0
    set order 0
    foreach unit $units {
        lassign $unit name size top_net bottom_net
        set cx [expr {$x + $size / 2.0 + 0.6}]
        set cy [expr {$y + $mim_gap + 16.0}]
        place sky130_fd_pr__cap_mim_m3_1 [list w $size l $size] $cx $cy
        set half [expr {$size / 2.0}]
        # Later units sit further right, so their top lines run lower and their bottom lines
        # higher, and no strap crosses another net's line.
        set top_line [expr {$top_base + 1.2 * ([llength $units] - 1 - $order)}]
        set low_line [expr {$bottom_line + 1.2 * $order}]
        draw_rect metal4 [expr {$cx - 1.0}] [expr {$cy + $half - 1.0}] $cx [expr {$top_line + 0.3}]
        draw_rect metal4 [expr {$cx - 1.0}] [expr {$top_line - 0.3}] [expr {$spine_x($top_net) + 0.3}] [expr {$top_line + 0.3}]
        draw_square via3 $spine_x($top_net) $top_line 0.2
        reach $top_net $top_line
        draw_rect metal4 [expr {$cx + $half + 0.43}] [expr {$low_line - 0.3}] [expr {$cx + $half + 0.91}] [expr {$cy - $half + 1.0}]
        draw_rect metal4 [expr {$cx + $half + 0.43}] [expr {$low_line - 0.3}] [expr {$spine_x($bottom_net) + 0.3}] [expr {$low_line + 0.3}]
        draw_square via3 $spine_x($bottom_net) $low_line 0.2
        reach $bottom_net $low_line
        set x [expr {$x + $size + 3.0}]
        incr order
    }
    set y [expr {$y + 2 * $mim_gap + 31.0}]
}

# SPINES AND PORT LABELS
foreach net $spine_nets {
    set sx $spine_x($net)
    draw_rect metal3 [expr {$sx - 0.2}] [expr {$spine_low($net) - 0.3}] [expr {$sx + 0.2}] [expr {$spine_high($net) + 0.3}]
    if {$net in $ports} {
        set ly [expr {($spine_low($net) + $spine_high($net)) / 2.0}]
        draw_rect metal3 [expr {$sx - 0.2}] [expr {$ly - 0.2}] [expr {$sx + 0.2}] [expr {$ly + 0.2}]
        label $net c metal3
    }
}

select top cell
puts "tail bounding box: [box values]"
gds write tail.gds
quit -noprompt
