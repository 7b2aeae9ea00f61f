proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y {flip ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$flip eq "h"} { getcell $cell h child 0 0 } else { getcell $cell child 0 0 }
}

# CURRENT LIMITS
# The kit's DC limits at 90 C derated to 125 C by Black's equation (n = 2, Ea = 0.8 eV, factor
# 0.325), in mA per um of width or mA per cut
set derate 0.325
array set per_um [list met1 [expr {2.8 * $derate}] met2 [expr {2.8 * $derate}] met3 [expr {6.8 * $derate}] \
    met4 [expr {6.8 * $derate}]]
array set per_cut [list via [expr {0.29 * $derate}] via2 [expr {0.48 * $derate}] via3 [expr {0.48 * $derate}]]

# Each DC path goes into detector.paths.csv as it is drawn, with its worst current at ff,
# 1.98 V, 125 C (mA). A track lists its centre line and width, a via array its box and cut count.
set paths [open detector.paths.csv w]
puts $paths "path,layer,x1_um,y1_um,x2_um,y2_um,width_um,cuts,current_ma,limit_ma"

proc fmt {value} { return [format %.3f $value] }

proc path_track {name layer x1 y1 x2 y2 width current} {
    global paths per_um
    set limit [expr {$width * $per_um($layer)}]
    if {$current > $limit} { error "$name: $current mA over the $limit mA of $width um of $layer" }
    puts $paths "$name,$layer,[fmt $x1],[fmt $y1],[fmt $x2],[fmt $y2],[fmt $width],,[fmt $current],[fmt $limit]"
}

proc path_cuts {name layer x1 y1 x2 y2 current} {
    global paths per_cut
    set cuts [cut_count $layer [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]]
    set limit [expr {$cuts * $per_cut($layer)}]
    if {$current > $limit} { error "$name: $current mA over the $limit mA of $cuts $layer cuts" }
    puts $paths "$name,$layer,[fmt $x1],[fmt $y1],[fmt $x2],[fmt $y2],,$cuts,[fmt $current],[fmt $limit]"
}

# Cuts that Magic writes into a via box: cut, spacing and border per layer
array set cut_rule {via {0.15 0.17 0.055} via2 {0.2 0.2 0.04} via3 {0.2 0.2 0.06}}
proc cut_count {layer width height} {
    global cut_rule
    lassign $cut_rule($layer) cut space border
    set columns [expr {int(floor(($width - 2 * $border + $space) / ($cut + $space) + 1e-6))}]
    set rows [expr {int(floor(($height - 2 * $border + $space) / ($cut + $space) + 1e-6))}]
    return [expr {max($columns, 0) * max($rows, 0)}]
}

# Worst currents at ff, 1.98 V, 125 C with margin (mA): a replica leg, a follower, the HOLD sink
set i_replica 0.03
set i_follower 0.01
set i_sink 0.005

# DEVICES
# Every follower and replica finger is 4/0.5 um, and every island has a dummy finger at each
# end. The guard ring of each island is its isolated p-well's tap.
foreach {cell fingers} {det_n6 6 det_n8 8 det_n9 9} {
    load $cell -silent
    sky130::sky130_fd_pr__nfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] \
        [list w 4 l 0.5 nf $fingers guard 1 gtc 0 gbc 0]]
}
load sink_wide -silent
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 4 l 8 nf 4 guard 1}]
load sink_narrow -silent
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 1.8 l 8 nf 1 guard 1}]
load det_couple -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 40 l 40}]
load det_hold -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 11 l 11}]
load det_tap -silent
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 7 l 7}]
# The generator's guard ring around a long resistor comes out broken, so the resistor is drawn
# bare over the substrate, which is its VSS body.
foreach {cell length} {det_bias 60 det_tap_bias 21 det_output 6} {
    load $cell -silent
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list l $length guard 0]]
}

load detector -silent

# Buses below the row, m4, 0.6 um wide
set bus_names {TANKP TANKN GATEP GATEN VB VREF VDD HOLD DREF DTH NBIAS VSS DET}
set index 0
foreach net $bus_names {
    set bus($net) [expr {-7.0 - 1.2 * $index}]
    incr index
}
set bus_left -54.0
set bus_right 54.0
foreach net $bus_names {
    rect m4 $bus_left [expr {$bus($net) - 0.3}] $bus_right [expr {$bus($net) + 0.3}]
}

# m3 drop from a device line to a bus, with via2 on the line and via3 on the bus
proc drop {x y_line net} {
    global bus
    set y_bus $bus($net)
    rect m3 [expr {$x - 0.25}] $y_line [expr {$x + 0.25}] $y_bus
    square via2 $x $y_line 0.2
    square via3 $x $y_bus 0.2
}

# Resistor head: the generator's m1 widened, with via1 and an m2 pad
proc head {x y} {
    rect m1 [expr {$x - 0.175}] [expr {$y - 1.0}] [expr {$x + 0.175}] [expr {$y + 1.0}]
    square via1 $x $y 0.13
    square m2 $x $y 0.3
}

# One device: generator cell, strip straps onto an m2 source line (upper half) and drain line
# (lower half), gate pads joined on m1 into an m2 gate bus, guard ring tied to the source.
# Strips alternate source and drain from the first active strip, and a dummy's outer strip
# takes its neighbour's net. A dummy gate is tied to the ring in li.
proc device {cell xc yc n pitch length h dummies tie ends} {
    place $cell $xc $yc
    set half [expr {$pitch * $n / 2.0}]
    set ring [expr {$half + 0.57}]
    for {set k 0} {$k <= $n} {incr k} {
        set x [expr {$xc - $half + $k * $pitch}]
        set j [expr {$dummies ? min(max($k - 1, 0), $n - 2) : $k}]
        rect m1 [expr {$x - 0.14}] [expr {$yc - $h}] [expr {$x + 0.14}] [expr {$yc + $h}]
        if {$j % 2 == 0} {
            rect via1 [expr {$x - 0.13}] [expr {$yc + 0.2}] [expr {$x + 0.13}] [expr {$yc + $h - 0.2}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$yc - $h + 0.2}] [expr {$x + 0.13}] [expr {$yc - 0.2}]
        }
    }
    set x0 [expr {$xc - $ring - 0.25}]
    set x1 [expr {$xc + $ring + 0.25}]
    rect m2 $x0 [expr {$yc + 0.15}] $x1 [expr {$yc + $h - 0.15}]
    rect m2 $x0 [expr {$yc - $h + 0.15}] $x1 [expr {$yc - 0.15}]

    # Body tie on both sides of the ring
    if {$tie eq "source"} {
        set t0 [expr {$yc + 0.2}]
        set t1 [expr {$yc + $h - 0.2}]
    } else {
        set t0 [expr {$yc - $h + 0.2}]
        set t1 [expr {$yc - 0.2}]
    }
    foreach x [list [expr {$xc - $ring}] [expr {$xc + $ring}]] {
        rect mcon [expr {$x - 0.085}] $t0 [expr {$x + 0.085}] $t1
        rect m1 [expr {$x - 0.15}] [expr {$t0 - 0.05}] [expr {$x + 0.15}] [expr {$t1 + 0.05}]
        rect via1 [expr {$x - 0.13}] $t0 [expr {$x + 0.13}] $t1
    }

    # Gates
    set pad [expr {$length / 2.0 - 0.02}]
    set first [expr {$dummies ? 1 : 0}]
    set last [expr {$dummies ? $n - 2 : $n - 1}]
    set g0 [expr {$xc + ($first - ($n - 1) / 2.0) * $pitch - $pad}]
    set g1 [expr {$xc + ($last - ($n - 1) / 2.0) * $pitch + $pad}]
    foreach s $ends {
        set y [expr {$yc + $s * $h}]
        rect m1 $g0 [expr {$y + $s * 0.16}] $g1 [expr {$y + $s * 1.6}]
        rect via1 [expr {$g0 + 0.05}] [expr {$y + $s * 1.1}] [expr {$g1 - 0.05}] [expr {$y + $s * 1.5}]
        rect m2 $x0 [expr {$y + $s * 1.0}] $x1 [expr {$y + $s * 1.6}]
    }
    if {$dummies} {
        foreach f [list 0 [expr {$n - 1}]] {
            set x [expr {$xc + ($f - ($n - 1) / 2.0) * $pitch}]
            if {$f > 0 && $n % 2 == 1} {
                # An odd island ends on a drain strip, so this dummy's gate goes to its drain.
                set xs [expr {$xc + $half}]
                set y [expr {$yc + $h}]
                rect m1 [expr {$x - $pad}] [expr {$y + 0.16}] [expr {$xs + 0.14}] [expr {$y + 0.39}]
                rect m1 [expr {$xs - 0.14}] $y [expr {$xs + 0.14}] [expr {$y + 0.39}]
                continue
            }
            foreach s {1 -1} {
                set y [expr {$yc + $s * $h}]
                rect locali [expr {$x - $length / 2.0}] [expr {$y + $s * 0.19}] [expr {$x + $length / 2.0}] \
                    [expr {$y + $s * 0.87}]
            }
        }
    }
    return [list [expr {$xc - $ring - 0.17}] [expr {$xc + $ring + 0.17}]]
}

# FOLLOWER AND REPLICA ROW
# One row of isolated p-wells, each half replica placed so that both replicas share the
# followers' centroid: DTH 7 | DREF 6 | M1 | M2 | DREF 7 | DTH 6 active fingers.
set pitch 0.79
set row {
    det_n9 -26.595 M6 VDD VREF DTH
    det_n8 -16.17  M4 VDD VB DREF
    det_n6 -4.225  M1 TANKP GATEP HOLD
    det_n6 4.225   M2 TANKN GATEN HOLD
    det_n9 13.86   M4 VDD VB DREF
    det_n8 31.03   M6 VDD VREF DTH
}
set tie(M1) source
set tie(M2) source
set tie(M4) source
set tie(M6) source
set edges {}
foreach {cell xc name drain gate source} $row {
    set n [string range $cell 5 end]
    lappend edges {*}[device $cell $xc 0 $n $pitch 0.5 2.0 1 $tie($name) {1 -1}]
    drop [expr {$xc - 1.0}] 1.0 $source
    drop [expr {$xc + 1.0}] -1.0 $drain
    drop $xc 3.3 $gate
    square via2 $xc -3.3 0.2
    if {$drain eq "VDD"} {
        # The replica drains also feed the well ring's n-tap
        rect m3 [expr {$xc + 0.75}] -1.0 [expr {$xc + 1.25}] 4.45
        square m2 [expr {$xc + 1.0}] 4.15 0.3
        square via2 [expr {$xc + 1.0}] 4.15 0.2
        square via1 [expr {$xc + 1.0}] 4.15 0.13
    }
}

# Replica and follower paths
foreach {name xc} {dref_left -16.17 dref_right 13.86 dth_left -26.595 dth_right 31.03} {
    path_track ${name}_drain_drop met3 [expr {$xc + 1.0}] -1.0 [expr {$xc + 1.0}] $bus(VDD) 0.5 $i_replica
    path_cuts ${name}_drain_via2 via2 [expr {$xc + 0.8}] -1.2 [expr {$xc + 1.2}] -0.8 $i_replica
    path_cuts ${name}_drain_via3 via3 [expr {$xc + 0.8}] [expr {$bus(VDD) - 0.2}] [expr {$xc + 1.2}] \
        [expr {$bus(VDD) + 0.2}] $i_replica
    path_track ${name}_source_drop met3 [expr {$xc - 1.0}] 1.0 [expr {$xc - 1.0}] -15.0 0.5 $i_replica
    path_track ${name}_drain_line met2 [expr {$xc - 2.0}] -1.0 [expr {$xc + 2.0}] -1.0 1.7 $i_replica
    path_track ${name}_source_line met2 [expr {$xc - 2.0}] 1.0 [expr {$xc + 2.0}] 1.0 1.7 $i_replica
}
foreach {name xc} {follower_p -4.225 follower_n 4.225} {
    path_track ${name}_drain_drop met3 [expr {$xc + 1.0}] -1.0 [expr {$xc + 1.0}] -6.0 0.5 $i_follower
    path_track ${name}_source_drop met3 [expr {$xc - 1.0}] 1.0 [expr {$xc - 1.0}] -14.0 0.5 $i_follower
}

# DEEP N-WELL
# One deep n-well under the row, an n-well ring on its edge with an n-tap on VDD, and an
# n-well fence between neighbouring islands, so that every island is a p-well of its own.
set edges [lsort -real $edges]
set left [expr {[lindex $edges 0] - 0.43}]
set right [expr {[lindex $edges end] + 0.43}]
set top 3.3
rect dnwell [expr {$left - 1.2}] [expr {-$top - 1.2}] [expr {$right + 1.2}] [expr {$top + 1.2}]
foreach {x0 y0 x1 y1} [list [expr {$left - 1.7}] $top [expr {$right + 1.7}] [expr {$top + 1.7}] \
                           [expr {$left - 1.7}] [expr {-$top - 1.7}] [expr {$right + 1.7}] -$top \
                           [expr {$left - 1.7}] -$top $left $top  $right -$top [expr {$right + 1.7}] $top] {
    rect nwell $x0 $y0 $x1 $y1
}
foreach {a b} [lrange $edges 1 end-1] {
    rect nwell [expr {$a + 0.43}] -$top [expr {$b - 0.43}] $top
}
rect nsd [expr {$left - 1.2}] 3.9 [expr {$right + 1.2}] 4.4
rect nsc [expr {$left - 1.0}] 4.065 [expr {$right + 1.0}] 4.235
rect locali [expr {$left - 1.2}] 3.9 [expr {$right + 1.2}] 4.4
rect mcon [expr {$left - 1.0}] 4.065 [expr {$right + 1.0}] 4.235
rect m1 [expr {$left - 1.2}] 3.95 [expr {$right + 1.2}] 4.35

# SINKS
# DREF and DTH sinks either side of the HOLD sink, on the substrate, gates on NBIAS
set ys -25.5
device sink_wide -23.3 $ys 4 8.29 8 2.0 0 source {1}
device sink_narrow 0 $ys 1 8.29 8 0.9 0 source {1}
device sink_wide 23.3 $ys 4 8.29 8 2.0 0 source {1}
foreach {xc drain} {-23.3 DREF 23.3 DTH} {
    drop [expr {$xc - 1.0}] [expr {$ys + 1.0}] VSS
    drop [expr {$xc + 1.0}] [expr {$ys - 1.0}] $drain
    drop $xc [expr {$ys + 3.3}] NBIAS
    path_track [string tolower $drain]_sink_drop met3 [expr {$xc + 1.0}] [expr {$ys - 1.0}] [expr {$xc + 1.0}] \
        $bus($drain) 0.5 $i_replica
    path_track [string tolower $drain]_sink_vss_drop met3 [expr {$xc - 1.0}] [expr {$ys + 1.0}] [expr {$xc - 1.0}] \
        $bus(VSS) 0.5 $i_replica
}
drop 2.8 [expr {$ys + 2.2}] NBIAS
path_track hold_sink_drop met3 1.2 [expr {$ys - 0.45}] 1.2 $bus(HOLD) 0.5 $i_sink
path_track vss_bus met4 $bus_left $bus(VSS) $bus_right $bus(VSS) 0.6 [expr {2 * $i_replica + $i_sink}]
path_track vdd_bus met4 $bus_left $bus(VDD) $bus_right $bus(VDD) 0.6 [expr {2 * $i_replica}]

# HOLD CAPACITOR
# Under the HOLD sink, reached between the coupling MIMs. The bottom plate is widened over its
# whole width at both edges, because a narrow m3 line near the MIM's edge breaks capm.11.
# HOLD comes down on m4 from the top plate.
set yh -84.0
place det_hold 0 $yh
rect m3 -6.43 [expr {$yh + 5.6}] 6.43 [expr {$yh + 7.1}]
rect m3 -6.43 [expr {$yh - 7.6}] 6.43 [expr {$yh - 5.6}]
square via2 -1.2 [expr {$ys + 0.45}] 0.2
square via3 -1.2 $bus(VSS) 0.2
rect m3 0.95 $bus(HOLD) 1.45 -75.0
square via2 1.2 [expr {$ys - 0.45}] 0.2
square via3 1.2 $bus(HOLD) 0.2
square via3 1.2 -75.0 0.2
rect m4 0.9 [expr {$yh + 5.0}] 1.5 -74.7

# OUTPUT AND TAP RESISTORS
# Tap bias, R3
set yt -60.0
place det_tap_bias -1.2 $yt
foreach y [list [expr {$yt + 11.5}] [expr {$yt - 11.5}]] {
    head -1.2 $y
    square via2 -1.2 $y 0.2
}
rect m3 -1.45 $bus(VSS) -0.95 [expr {$yt + 11.2}]
rect m3 -1.45 [expr {$yt - 11.2}] -0.95 [expr {$yh + 6.0}]

# Output, R4
set xo 3.8
set yo -40.0
place det_output $xo $yo
head $xo [expr {$yo - 4.0}]
rect m2 1.2 [expr {$yo - 4.3}] $xo [expr {$yo - 3.7}]
square via2 1.2 [expr {$yo - 4.0}] 0.2
head $xo [expr {$yo + 4.0}]
square via2 $xo [expr {$yo + 4.0}] 0.2
rect m3 [expr {$xo - 0.25}] [expr {$yo + 3.7}] [expr {$xo + 0.25}] $bus(DET)
square via3 $xo $bus(DET) 0.2

# COUPLING CAPACITORS AND GATE BIAS
# Mirrored about the axis. Each bias resistor's VB end sits on the VB bus and its gate end
# joins the coupling MIM's top plate.
set yc -54.0
set yr -43.0
foreach side {-1 1} {
    place det_couple [expr {$side * 26.0}] $yc [expr {$side < 0 ? "" : "h"}]
    place det_bias [expr {$side * 50.0}] $yr
    set gate [expr {$side < 0 ? "GATEP" : "GATEN"}]
    set tank [expr {$side < 0 ? "TANKP" : "TANKN"}]
    foreach y [list [expr {$yr + 31.0}] [expr {$yr - 31.0}]] {
        set x [expr {$side * 50.0}]
        rect m1 [expr {$x - 0.175}] [expr {$y - 1.0}] [expr {$x + 0.175}] [expr {$y + 1.0}]
    }
    set x [expr {$side * 50.0}]
    square via1 $x $bus(VB) 0.13
    square m2 $x $bus(VB) 0.3
    square via2 $x $bus(VB) 0.2
    square m3 $x $bus(VB) 0.3
    square via3 $x $bus(VB) 0.2
    set y [expr {$yr - 31.0}]
    square via1 $x $y 0.13
    square m2 $x $y 0.3
    square via2 $x $y 0.2
    square via3 $x $y 0.2
    rect m4 $x [expr {$y - 0.3}] [expr {$side * 45.0}] [expr {$y + 1.0}]
    rect m3 $x [expr {$y - 0.3}] [expr {$side * 52.5}] [expr {$y + 0.3}]
    rect m3 [expr {$side * 52.5 - 0.3}] [expr {$y - 0.3}] [expr {$side * 52.5 + 0.3}] $bus($gate)
    square via3 [expr {$side * 52.5}] $bus($gate) 0.2
    rect m3 [expr {$side * 45.5 - 0.3}] [expr {$yc + 20.0}] [expr {$side * 45.5 + 0.3}] $bus($tank)
    square via3 [expr {$side * 45.5}] $bus($tank) 0.2
}

# COMMON-MODE TAPS
# Mirrored about the axis beside the hold MIM, and each bottom plate joins its coupling MIM's
# bottom plate on m3. The hold's top plate covers its bottom plate on m4, so the taps' top plates
# reach the bottom plate on an m4 line under the hold MIM.
set yp -80.0
foreach side {-1 1} {
    set x [expr {$side * 12.5}]
    place det_tap $x $yp [expr {$side < 0 ? "" : "h"}]
    rect m3 [expr {$x - 4.43}] [expr {$yp + 3.6}] [expr {$x + 4.43}] [expr {$yc - 20.1}]
    set xt [expr {$x + $side * 0.73}]
    rect m4 [expr {$xt - 0.5}] [expr {$yp - 3.0}] [expr {$xt + 0.5}] [expr {$yh - 7.4}]
}
rect m4 -13.73 [expr {$yh - 7.4}] 13.73 [expr {$yh - 6.6}]
rect via3 -2.0 [expr {$yh - 7.2}] 2.0 [expr {$yh - 6.8}]

# PORTS
foreach net {TANKP TANKN VB VREF DET DREF DTH NBIAS VDD VSS} {
    box values [expr {$bus_left + 0.5}]um $bus($net)um [expr {$bus_left + 0.5}]um $bus($net)um
    label $net c metal4
    port make
}

close $paths
select top cell
gds write detector.gds
quit -noprompt
