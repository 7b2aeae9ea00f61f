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

# CURRENT LIMITS
# The kit's DC limits at 90 C (sky130_fd_sc_hd__max.tlef) derated to 125 C by Black's equation
# with n = 2 and Ea = 0.8 eV, a factor of 0.325 (design/current/limits.csv): mA per um of width,
# or mA per cut.
set derate 0.325
array set per_um [list met1 [expr {2.8 * $derate}] met2 [expr {2.8 * $derate}] met3 [expr {6.8 * $derate}] \
    met4 [expr {6.8 * $derate}] met5 [expr {10.17 * $derate}]]
array set per_cut [list mcon [expr {0.36 * $derate}] via [expr {0.29 * $derate}] via2 [expr {0.48 * $derate}] \
    via3 [expr {0.48 * $derate}] via4 [expr {2.49 * $derate}]]

# Every DC path goes into tail.paths.csv as it is drawn, with its worst current at ff, 1.98 V,
# 125 C (mA). A track lists its centre line and width, a via array its box and cut count.
set paths [open tail.paths.csv w]
puts $paths "path,layer,x1_um,y1_um,x2_um,y2_um,width_um,cuts,current_ma,limit_ma"

proc fmt {value} { return [format %.3f $value] }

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

# Cuts that Magic writes into a via box of the given size: cut, spacing and border per layer.
array set cut_rule {via {0.15 0.17 0.055} via2 {0.2 0.2 0.04} via3 {0.2 0.2 0.06} via4 {0.8 0.8 0.19}}
proc cut_count {layer width height} {
    global cut_rule
    lassign $cut_rule($layer) cut space border
    set columns [expr {int(floor(($width - 2 * $border + $space) / ($cut + $space) + 1e-6))}]
    set rows [expr {int(floor(($height - 2 * $border + $space) / ($cut + $space) + 1e-6))}]
    return [expr {max($columns, 0) * max($rows, 0)}]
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
# Each entry: name model finger_width length fingers gate_nets strip_nets finger_current. Strip
# nets run from left to right, and the generator puts the first finger's drain on the left.
# finger_current is the worst DC current of one finger (mA, ff, 1.98 V, 125 C, CODE 7, or CODE 0
# for the dump switches). A resistor entry: name model width length top_net bottom_net.
set finger_current 0.0886

# The mirror is one row: the local diode at the centre, the legs' drain strips interleaved about
# it in mirror image, and two dummies at each end. Each drain strip serves two fingers.
set half_legs {XB X2 XB XB X1 XB X2 XB X0 XB X2 XB X1 XB XB X2 XB}
set drains [concat [lreverse $half_legs] {NREF NREF} $half_legs]
set strips {VSS VSS VSS}
set gates {VSS VSS}
foreach drain $drains {
    lappend strips $drain VSS
    set gate [expr {$drain eq "NREF" ? "NREF" : "NBF"}]
    lappend gates $gate $gate
}
lappend strips VSS VSS
lappend gates VSS VSS
set mirror [list [list MROW nfet_01v8 24 0.8 [llength $gates] $gates $strips $finger_current]]

set logic_n {}
set logic_p {}
lappend logic_n {MNE1 nfet_01v8 1 0.15 1 {EN} {ENB VSS} 0} {MNE2 nfet_01v8 2 0.15 1 {ENB} {SWB VSS} 0}
lappend logic_p {MPE1 pfet_01v8_lvt 2 0.35 1 {EN} {ENB VDD} 0} {MPE2 pfet_01v8_lvt 4 0.35 1 {ENB} {SWB VDD} 0}
foreach bit {0 1 2} {
    lappend logic_n \
        [list MNAC$bit nfet_01v8 2 0.15 1 EN [list NC$bit NSC$bit] 0] \
        [list MNBC$bit nfet_01v8 2 0.15 1 CODE$bit [list NSC$bit VSS] 0] \
        [list MNC$bit nfet_01v8 2 0.15 1 NC$bit [list SW$bit VSS] 0] \
        [list MNAD$bit nfet_01v8 2 0.15 1 EN [list ND$bit NSD$bit] 0] \
        [list MNBD$bit nfet_01v8 2 0.15 1 NC$bit [list NSD$bit VSS] 0] \
        [list MND$bit nfet_01v8 2 0.15 1 ND$bit [list DP$bit VSS] 0]
    lappend logic_p \
        [list MPAC$bit pfet_01v8_lvt 2 0.35 1 EN [list NC$bit VDD] 0] \
        [list MPBC$bit pfet_01v8_lvt 2 0.35 1 CODE$bit [list NC$bit VDD] 0] \
        [list MPC$bit pfet_01v8_lvt 4 0.35 1 NC$bit [list SW$bit VDD] 0] \
        [list MPAD$bit pfet_01v8_lvt 2 0.35 1 EN [list ND$bit VDD] 0] \
        [list MPBD$bit pfet_01v8_lvt 2 0.35 1 NC$bit [list ND$bit VDD] 0] \
        [list MPD$bit pfet_01v8_lvt 4 0.35 1 ND$bit [list DP$bit VDD] 0]
}

# Switches in 6 um fingers at the mirror's current a finger, so that no strip carries more than
# a mirror strip does. Below L 0.3 the generator contacts every other gate from below, where the
# strips leave, so the switches are L 0.3 at the W/L of the first cut.
proc switch_entry {name gate net other fingers} {
    global finger_current
    set strips [list $other]
    for {set index 0} {$index < $fingers} {incr index} {
        lappend strips [expr {$index % 2 ? $other : $net}]
    }
    return [list $name nfet_01v8 6 0.3 $fingers [lrepeat $fingers $gate] $strips $finger_current]
}
set switches [list [switch_entry MSWB SWB TD XB 40]]
foreach bit {2 1 0} fingers {16 8 4} {
    lappend switches [switch_entry MSW$bit SW$bit TD X$bit $fingers] [switch_entry MDP$bit DP$bit VDD X$bit $fingers]
}

set reference {
    {MREF nfet_01v8 1 0.5 5 {NBIAS NBIAS NBIAS NBIAS NBIAS} {NBIAS VSS NBIAS VSS NBIAS VSS} 0.005}
    {MCOPY nfet_01v8 1 0.5 5 {NBIAS NBIAS NBIAS NBIAS NBIAS} {NC VSS NC VSS NC VSS} 0.005}
    {MOT nfet_01v8 1 0.5 2 {NBIAS NBIAS} {NT VSS NT} 0.005}
    {MIA nfet_01v8_lvt 4 1 1 {NC} {NA NT} 0.005}
    {MIB nfet_01v8_lvt 4 1 1 {NBIAS} {NPG NT} 0.005}
    {MLA pfet_01v8_lvt 4 1 1 {NA} {NA VDD} 0.005}
    {MLB pfet_01v8_lvt 4 1 1 {NA} {NPG VDD} 0.005}
    {MPD pfet_01v8_lvt 10 1 1 {NPG} {NC VDD} 0.026}
}
set mpm_strips {}
for {set index 0} {$index < 7} {incr index} { lappend mpm_strips NREF VDD }
lappend mpm_strips NREF
lappend reference [list MPM pfet_01v8_lvt 10 1 14 [lrepeat 14 NPG] $mpm_strips 0.0253]

# RFILT is ten 31 um segments in series, joined alternately above and below the row.
set filter {}
set nodes [list NBF]
for {set index 1} {$index < 10} {incr index} { lappend nodes NF$index }
lappend nodes NREF
for {set index 0} {$index < 10} {incr index} {
    set first [lindex $nodes $index]
    set second [lindex $nodes [expr {$index + 1}]]
    if {$index % 2} { lassign [list $second $first] first second }
    lappend filter [list RFILT$index res_high_po_0p35 0.35 31 $first $second]
}

set rows [list \
    $logic_n $logic_p \
    [concat {{RIN res_high_po_0p69 1 1.9 IREF NBIAS}} $mirror $filter] \
    $switches $reference]

set ports {TD NBIAS IREF EN CODE0 CODE1 CODE2 VDD VSS}

# GEOMETRY OF A GENERATED DEVICE
proc finger_pitch {length fingers} {
    if {$fingers > 1 && $length < 0.19} { set length 0.19 }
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
# spines between the MIM column and the rows. A terminal is net, x and DC current.
set spine_left 104.0
set row_left 160.0
set gap 1.6
array set lower {}
array set upper {}
set placed {}

proc strip_current {entry index} {
    lassign $entry name model width length fingers gates strips current
    set active 0
    foreach finger [list [expr {$index - 1}] $index] {
        if {$finger >= 0 && $finger < $fingers && [lindex $gates $finger] ne "VSS"} { incr active }
    }
    return [expr {$active * $current}]
}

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
            lappend lower([expr {$row + 1}]) [list $fingers $x 0]
            lappend upper($row) [list $gates $x 0]
        } else {
            set pitch [finger_pitch $length $fingers]
            set start [expr {$x - $fingers * $pitch / 2.0}]
            for {set index 0} {$index <= $fingers} {incr index} {
                lappend upper($row) [list [lindex $strips $index] [expr {$start + $index * $pitch}] \
                    [strip_current $entry $index]]
            }
            set first 0
            for {set index 1} {$index <= $fingers} {incr index} {
                if {$index == $fingers || [lindex $gates $index] ne [lindex $gates $first]} {
                    set middle [expr {$start + ($first + $index) * $pitch / 2.0}]
                    lappend lower([expr {$row + 1}]) [list [lindex $gates $first] $middle 0]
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

# TRACK CURRENTS
array set track_current {}
array set net_tracks {}
for {set channel 0} {$channel < $channels} {incr channel} {
    foreach part {lower upper} {
        foreach terminal [set ${part}($channel)] {
            lassign $terminal net x current
            set key $part,$channel,$net
            if {![info exists track_current($key)]} {
                set track_current($key) 0.0
                lappend net_tracks($net) $key
            }
            set track_current($key) [expr {$track_current($key) + $current}]
        }
    }
}

# Both switches of a code leg reach its node, but only one conducts, so no track of the node
# carries more than the leg's own strips in the mirror's channel.
foreach net {XB X0 X1 X2} {
    set leg $track_current(upper,2,$net)
    foreach key $net_tracks($net) {
        set track_current($key) [expr {min($track_current($key), $leg)}]
    }
}

# Strips that carry current get via1 arrays of three cuts, so their tracks are at least 0.96 um
# tall. A track is sized for the whole current of its net in its channel.
proc track_height {current} {
    global per_um
    if {$current <= 0} { return 0.32 }
    return [expr {max(0.96, ceil(100.0 * 1.05 * $current / $per_um(met2)) / 100.0)}]
}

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
set spine_nets {VSS TD}
foreach net [lsort [array names uses]] {
    if {$net in $spine_nets} { continue }
    if {$uses($net) > 1 || $net in $ports || $net in {NBF ENB NC NPG}} { lappend spine_nets $net }
}

# A port's spine carries every track of its net, an inner net's the largest of its tracks.
set x $spine_left
foreach net $spine_nets {
    set total 0.0
    set largest 0.0
    if {[info exists net_tracks($net)]} {
        foreach key $net_tracks($net) {
            set total [expr {$total + $track_current($key)}]
            set largest [expr {max($largest, $track_current($key))}]
        }
    }
    set spine_current($net) [expr {$net in $ports ? $total : $largest}]
    set spine_width($net) [expr {$spine_current($net) > 0 ? max(0.8, ceil(10.0 * 1.05 * $spine_current($net) / $per_um(met3)) / 10.0) : 0.4}]
    set spine_x($net) [expr {$x + $spine_width($net) / 2.0}]
    set x [expr {$x + $spine_width($net) + 0.8}]
    set spine_low($net) 1e9
    set spine_high($net) -1e9
}
if {$x > $row_left - 3.0} { error "too many spines" }

proc reach {net y} {
    global spine_low spine_high
    set spine_low($net) [expr {min($spine_low($net), $y)}]
    set spine_high($net) [expr {max($spine_high($net), $y)}]
}

# TRACK HEIGHTS
set track_gap 0.38
set y 0.0
for {set channel 0} {$channel < $channels} {incr channel} {
    set y [expr {$y + 1.0}]
    foreach part {lower upper} {
        set nets {}
        foreach terminal [set ${part}($channel)] { lappend nets [lindex $terminal 0] }
        foreach net [lsort -unique $nets] {
            set current $track_current($part,$channel,$net)
            set height [track_height $current]
            if {$current > 0 && [info exists spine_x($net)]} {
                # Tall enough for the via2 array that the spine's width allows.
                set columns [cut_count via2 [expr {$spine_width($net) - 0.08}] 0.28]
                set cut_rows [expr {int(ceil(1.05 * $current / $per_cut(via2) / $columns))}]
                set height [expr {max($height, $cut_rows * 0.4 - 0.2 + 0.08 + 0.01)}]
            }
            set track_tall($part,$channel,$net) $height
            set track($part,$channel,$net) [expr {$y + $height / 2.0}]
            set y [expr {$y + $height + $track_gap}]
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

# A strip's own generator metal1 is 0.23 um wide. Below the row it widens to a 0.3 um stub down
# to a via1 array of as many cuts as its current needs (at least three when it carries any).
proc strip_stub {name x ty top current} {
    global per_cut
    if {$current <= 0} {
        draw_rect metal1 [expr {$x - 0.115}] [expr {$ty - 0.16}] [expr {$x + 0.115}] $top
        via1_at $x $ty
        return
    }
    set cuts [expr {max(3, int(ceil(1.05 * $current / $per_cut(via))))}]
    set tall [expr {0.26 + ($cuts - 1) * 0.32}]
    set bottom [expr {$ty - $tall / 2.0}]
    draw_rect metal1 [expr {$x - 0.15}] [expr {$bottom - 0.03}] [expr {$x + 0.15}] $top
    draw_rect via1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + $tall}]
    draw_rect metal2 [expr {$x - 0.16}] [expr {$bottom - 0.03}] [expr {$x + 0.16}] [expr {$bottom + $tall + 0.03}]
    path_track "$name stub" met1 $x [expr {$bottom + $tall}] $x $top 0.3 $current
    path_cuts "$name via1" via [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + $tall}] \
        [cut_count via 0.26 $tall] $current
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
    set strip_top [expr {$y + $width / 2.0 - 0.2}]
    # The generator's contacts cover its strip at 0.36 um pitch.
    set mcons [expr {int(floor(($width - 0.17 - 0.2) / 0.36)) + 1}]
    for {set index 0} {$index <= $fingers} {incr index} {
        set sx [expr {$start + $index * $pitch}]
        set net [lindex $strips $index]
        set ty $track(upper,$row,$net)
        set current [strip_current $entry $index]
        strip_stub "$net strip $name/$index" $sx $ty $y $current
        if {$current > 0} {
            # The stub meets the strip at the row's centre, so each half of the strip carries
            # at most half of its current.
            path_track "$net strip $name/$index" met1 $sx $y $sx $strip_top 0.23 [expr {$current / 2.0}]
            path_cuts "$net strip $name/$index mcon" mcon [expr {$sx - 0.085}] [expr {$y - $width / 2.0}] \
                [expr {$sx + 0.085}] [expr {$y + $width / 2.0}] $mcons $current
        }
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
    set tall $track_tall($key)
    set bottom [expr {$ty - $tall / 2.0}]
    set xs {}
    foreach terminal [set ${part}($channel)] {
        if {[lindex $terminal 0] eq $net} { lappend xs [lindex $terminal 1] }
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    set current $track_current($key)
    if {[info exists spine_x($net)]} {
        set half [expr {$spine_width($net) / 2.0}]
        set left [expr {$spine_x($net) - $half - 0.1}]
        if {$current > 0} {
            set vx1 [expr {$spine_x($net) - $half + 0.04}]
            set vx2 [expr {$spine_x($net) + $half - 0.04}]
            draw_rect via2 $vx1 $bottom $vx2 [expr {$bottom + $tall}]
            path_cuts "$net track channel $channel via2" via2 $vx1 $bottom $vx2 [expr {$bottom + $tall}] \
                [cut_count via2 [expr {$vx2 - $vx1}] $tall] $current
        } else {
            draw_square via2 $spine_x($net) $ty 0.16
        }
        reach $net $bottom
        reach $net [expr {$bottom + $tall}]
    }
    draw_rect metal2 $left $bottom $right [expr {$bottom + $tall}]
    if {$current > 0} {
        set middle [expr {$bottom + $tall / 2.0}]
        path_track "$net track channel $channel" met2 [expr {$left + 0.01}] $middle [expr {$right - 0.01}] $middle $tall $current
    }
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

set m4_lines {}
proc spine_line {net x y} {
    global spine_x m4_lines
    draw_rect metal4 [expr {$spine_x($net) - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    draw_square via3 $spine_x($net) $y 0.2
    reach $net $y
    lappend m4_lines $y
}

set column_left 0
foreach item $placed {
    lassign $item row x entry
    if {$row >= 2} { set column_left [expr {max($column_left, $x + [half_width $entry] + 4.0)}] }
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
# Rows from the bottom, each unit as name width top_net bottom_net. In the first row a unit's
# top plate rises to a metal4 line in the gap above, its bottom plate falls to one in the gap
# below. Above it every bottom plate is on VSS: the row's metal3 is one sheet that runs on to
# the VSS spine. CFILT's top plate rises to a line, and Ctail's top plates join a metal5 sheet
# that lands on the TD spine, so that Ctail hangs on no thin line.
set mim_rows {
    {{CC 20 NPG NC} {CKICK 15.5 NBF ENB}}
    {{CFILT0 30 NBF VSS} {CTAIL0 30 TD VSS} {CTAIL1 30 TD VSS}}
    {{CFILT1 30 NBF VSS} {CTAIL2 30 TD VSS} {CTAIL3 30 TD VSS}}
    {{CFILT2 30 NBF VSS} {CTAIL4 30 TD VSS} {CTAIL5 30 TD VSS}}
}
set mim_gap 5.0
set y $channel_top(0)
set ctail_left 1e9
set ctail_low 1e9
set ctail_high -1e9
set ctail_rows {}
proc clear_of_lines {lines} {
    global m4_lines
    foreach line $lines {
        foreach other $m4_lines {
            if {abs($line - $other) < 0.9} { return 0 }
        }
    }
    return 1
}

foreach units $mim_rows {
    # Move the row up until its lines clear the MOS capacitors' lines.
    set sheet [expr {[lindex $units 0 3] eq "VSS"}]
    for {set step 0} {$step < 40} {incr step} {
        set lines {}
        for {set order 0} {$order < [llength $units]} {incr order} {
            if {[lindex $units $order 2] ne "TD"} {
                lappend lines [expr {$y + $mim_gap + 33.0 + 1.2 * ([llength $units] - 1 - $order)}]
            }
            if {!$sheet} { lappend lines [expr {$y + 1.2 + 1.2 * $order}] }
        }
        if {[clear_of_lines $lines]} { break }
        set y [expr {$y + 0.5}]
    }
    if {![clear_of_lines $lines]} { error "no room for the MIM row's lines" }
    set bottom_line [expr {$y + 1.2}]
    set top_base [expr {$y + $mim_gap + 32.0 + 1.0}]
    set cy [expr {$y + $mim_gap + 16.0}]
    set x 1.0
    set order 0
    foreach unit $units {
        lassign $unit name size top_net bottom_net
        set cx [expr {$x + $size / 2.0 + 0.6}]
        place sky130_fd_pr__cap_mim_m3_1 [list w $size l $size] $cx $cy
        set half [expr {$size / 2.0}]
        if {$top_net eq "TD"} {
            # Via4 over the top plate's metal4 (cx - half + 0.47 to cx + half - 0.93).
            draw_rect via4 [expr {$cx - $half + 0.9}] [expr {$cy - $half + 0.6}] [expr {$cx + $half - 1.4}] [expr {$cy + $half - 0.6}]
            set ctail_left [expr {min($ctail_left, $cx - $half + 0.5)}]
            set ctail_low [expr {min($ctail_low, $cy - $half + 0.2)}]
            set ctail_high [expr {max($ctail_high, $cy + $half - 0.2)}]
        } else {
            # Later units sit further right, so their top lines run lower and their bottom
            # lines higher, and no strap crosses another net's line.
            set top_line [expr {$top_base + 1.2 * ([llength $units] - 1 - $order)}]
            draw_rect metal4 [expr {$cx - 1.0}] [expr {$cy + $half - 1.0}] $cx [expr {$top_line + 0.3}]
            draw_rect metal4 [expr {$cx - 1.0}] [expr {$top_line - 0.3}] [expr {$spine_x($top_net) + 0.3}] [expr {$top_line + 0.3}]
            draw_square via3 $spine_x($top_net) $top_line 0.2
            reach $top_net $top_line
            lappend m4_lines $top_line
        }
        if {!$sheet} {
            set low_line [expr {$bottom_line + 1.2 * $order}]
            draw_rect metal4 [expr {$cx + $half + 0.43}] [expr {$low_line - 0.3}] [expr {$cx + $half + 0.91}] [expr {$cy - $half + 1.0}]
            draw_rect metal4 [expr {$cx + $half + 0.43}] [expr {$low_line - 0.3}] [expr {$spine_x($bottom_net) + 0.3}] [expr {$low_line + 0.3}]
            draw_square via3 $spine_x($bottom_net) $low_line 0.2
            reach $bottom_net $low_line
            lappend m4_lines $low_line
        }
        set x [expr {$x + $size + 3.0}]
        incr order
    }
    if {$sheet} {
        set half [expr {$spine_width(VSS) / 2.0}]
        draw_rect metal3 1.0 [expr {$cy - 15.2}] [expr {$spine_x(VSS) + $half}] [expr {$cy + 15.2}]
        reach VSS $cy
        lappend ctail_rows $cy
    }
    set y [expr {$y + 2 * $mim_gap + 31.0}]
}

# Ctail's metal5 sheet and its landings on the TD spine, one a row, each placed clear of the
# metal4 lines that cross the spines.
# Each landing's metal4 runs on over the next spines, which are metal3, for more via4 cuts.
set half [expr {$spine_width(TD) / 2.0}]
set landing_right [expr {$spine_x(TD) + $half + 6.0}]
set sheet_right [expr {$landing_right + 0.5}]
draw_rect metal5 $ctail_left $ctail_low $sheet_right $ctail_high
set landings {}
foreach cy $ctail_rows {
    set land $cy
    for {set step 0} {$step < 20} {incr step} {
        set clear 1
        foreach line $m4_lines {
            if {abs($line - $land) < 5.0} { set clear 0 }
        }
        if {$clear} { break }
        set land [expr {$cy + ($step % 2 ? -1 : 1) * (1 + $step / 2) * 1.0}]
    }
    if {!$clear} { error "no room for Ctail's landing near y = $cy" }
    set x1 [expr {$spine_x(TD) - $half}]
    set x2 [expr {$spine_x(TD) + $half}]
    draw_rect metal4 $x1 [expr {$land - 4.0}] $landing_right [expr {$land + 4.0}]
    draw_rect via3 [expr {$x1 + 0.05}] [expr {$land - 3.9}] [expr {$x2 - 0.05}] [expr {$land + 3.9}]
    draw_rect via4 [expr {$x1 + 0.2}] [expr {$land - 3.8}] [expr {$landing_right - 0.2}] [expr {$land + 3.8}]
    reach TD $land
    lappend landings $land
}
set td_label [lindex $landings 1]

# SPINES AND PORT LABELS
foreach net $spine_nets {
    set sx $spine_x($net)
    set half [expr {$spine_width($net) / 2.0}]
    draw_rect metal3 [expr {$sx - $half}] [expr {$spine_low($net) - 0.3}] [expr {$sx + $half}] [expr {$spine_high($net) + 0.3}]
    if {$spine_current($net) > 0} {
        path_track "$net spine" met3 $sx [expr {$spine_low($net) - 0.29}] $sx [expr {$spine_high($net) + 0.29}] \
            $spine_width($net) $spine_current($net)
    }
    if {$net in $ports} {
        set ly [expr {$net eq "TD" ? $td_label : ($spine_low($net) + $spine_high($net)) / 2.0}]
        draw_rect metal3 [expr {$sx - 0.2}] [expr {$ly - 0.2}] [expr {$sx + 0.2}] [expr {$ly + 0.2}]
        label $net c metal3
    }
}
close $paths

select top cell
puts "tail bounding box: [box values]"
gds write tail.gds
quit -noprompt
