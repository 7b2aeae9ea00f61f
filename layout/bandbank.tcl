source [file join [file dirname [info script]] ring.tcl]

proc rect {layer x0 y0 x1 y1} {
    global yo
    box values ${x0}um [expr {$y0 + $yo}]um ${x1}um [expr {$y1 + $yo}]um
    paint $layer
}

proc place {cell x y {orient 0}} {
    global yo
    box values ${x}um [expr {$y + $yo}]um ${x}um [expr {$y + $yo}]um
    getcell $cell $orient child 0 0
}

# Via stack from a switch finger strip up to an m3 bar
proc strap {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.1}] [expr {$x + 0.13}] [expr {$y1 + 0.1}]
    rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    rect m2 [expr {$x - 0.14}] [expr {$y0 - 0.05}] [expr {$x + 0.14}] [expr {$y1 + 0.05}]
    rect via2 [expr {$x - 0.14}] $y0 [expr {$x + 0.14}] $y1
}

# Inverter at x: pfet over nfet, input from the right at y -0.8, output on the left
proc inverter {x} {
    place bank_pmos $x 2.0
    place bank_nmos $x -3.0
    rect m1 [expr {$x - 0.155}] -2.34 [expr {$x + 0.155}] 0.795
    rect m1 [expr {$x - 1.1}] 1.1 [expr {$x - 0.205}] 1.5
    rect m1 [expr {$x - 1.1}] -3.4 [expr {$x - 0.8}] 1.5
    rect m1 [expr {$x - 1.1}] -3.4 [expr {$x - 0.105}] -3.0
    rect m1 [expr {$x + 0.205}] 2.5 [expr {$x + 1.1}] 2.9
    rect m1 [expr {$x + 0.8}] 2.5 [expr {$x + 1.1}] 4.3
    rect m1 [expr {$x + 0.105}] -2.9 [expr {$x + 1.1}] -2.6
    rect m1 [expr {$x + 0.8}] -4.9 [expr {$x + 1.1}] -2.6

    # The free gate pads alone are under the m1 area rule.
    rect m1 [expr {$x - 0.155}] 3.205 [expr {$x + 0.155}] 3.6
    rect m1 [expr {$x - 0.155}] -4.2 [expr {$x + 0.155}] -3.655
}

# DEVICES
load bank_pmos -silent  ;# logic size, lvt for ss
sky130::sky130_fd_pr__pfet_01v8_lvt_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] \
    {w 2 l 0.35 nf 1 guard 0 viagate 100}]
load bank_nmos -silent  ;# logic size
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 1 l 0.15 nf 1 guard 0 viagate 100}]
load bank_bias -silent  ;# 20 kohm holds the off switch at VDD under the swing
sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    {l 21 guard 0}]
foreach {bit fingers cap} {0 10 15.55  1 20 22.1} {
    load bank_switch$bit -silent    ;# 240 and 480 um, on resistance against the BAND 3 amplitude at ss
    sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        [list w 24 l 0.15 nf $fingers guard 0 viagate 0]]
    load bank_cap$bit -silent       ;# 0.23 and 0.46 pF differential steps
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $cap l $cap]]
}

load bandbank -silent
set xr 6.6      ;# bias resistors
set xs 32.56    ;# outer edge of the MIMs' bottom-plate strips

# Bit 0 is drawn below bit 1, each mirrored about x = 0 but for its logic.
foreach {bit fingers cap ycap} {0 10 15.55 19.0  1 20 22.1 19.0} {
    set yo [expr {48.5 * $bit}]
    set half [expr {$fingers * 0.24}]

    # MIMs with their bottom plates outward, top plates toward the switch
    set xcap [expr {$xs - $cap / 2.0 - 0.93}]
    place bank_cap$bit -$xcap $ycap h
    place bank_cap$bit $xcap $ycap

    # SWITCH
    # Odd strips go to SP and even strips to SN through a comb of m3 bars, three for
    # each net, whose spines stand beside the bias resistors' heads. The strips are
    # lifted only under their own net's bars. Full-length m2 straps doubled the
    # coupling between SP and SN, which lowered the top of BAND 0.
    place bank_switch$bit 0 19.0
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {($k - $fingers / 2) * 0.48}]
        for {set j [expr {1 - $k % 2}]} {$j < 6} {incr j 2} {
            set yb [expr {7.3 + 4.0 * $j}]
            strap $x [expr {$yb + 0.1}] [expr {$yb + 3.1}]
        }
    }
    for {set j 0} {$j < 6} {incr j} {
        set yb [expr {7.3 + 4.0 * $j}]
        if {$j % 2} {
            rect m3 [expr {-$xr - 0.7}] $yb [expr {$half + 0.3}] [expr {$yb + 3.2}]
        } else {
            rect m3 [expr {-$half - 0.3}] $yb [expr {$xr + 0.7}] [expr {$yb + 3.2}]
        }
    }
    set edge [expr {$half + 0.65}]
    rect locali -$edge 31.19 $edge 31.36
    rect locali -$edge 6.64 $edge 6.81
    rect locali -$edge 6.64 [expr {-$edge + 0.25}] 31.36
    rect locali [expr {$edge - 0.25}] 6.64 $edge 31.36

    # Taps beside the switch for latch-up, tied over its top to the ring
    set xtap [expr {$half + 0.99}]
    foreach x [list -$xtap $xtap] {
        rect psd [expr {$x - 0.205}] 11.0 [expr {$x + 0.205}] 31.0
        rect psc [expr {$x - 0.085}] 11.2 [expr {$x + 0.085}] 30.8
        rect locali [expr {$x - 0.17}] 11.1 [expr {$x + 0.17}] 30.9
        rect mcon [expr {$x - 0.085}] 11.3 [expr {$x + 0.085}] 30.7
        rect m1 [expr {$x - 0.17}] 11.1 [expr {$x + 0.17}] 32.2
    }
    rect m1 -34.6 31.6 [expr {$xtap + 0.17}] 32.2

    # BIAS RESISTORS
    # Top heads on SP and SN, bottom heads on NB. SP and SN are lifted to the MIM
    # top plates by via stacks along the comb's spines.
    foreach sign {-1 1} {
        set x [expr {$sign * $xr}]
        place bank_bias $x -2.0
        rect m1 [expr {$x - 0.16}] 8.5 [expr {$x + 0.16}] 10.55
        rect via1 [expr {$x - 0.13}] 9.35 [expr {$x + 0.13}] 10.45
        rect m2 [expr {$x - 0.7}] 9.3 [expr {$x + 0.7}] 10.9
        rect via2 [expr {$x - 0.6}] 9.4 [expr {$x + 0.6}] 10.8
        rect m3 [expr {$x - 0.7}] 7.3 [expr {$x + 0.7}] 30.5
        rect via3 [expr {$x - 0.6}] 7.4 [expr {$x + 0.6}] 30.4
        set reach [expr {$xcap - $cap / 2.0 + 1.5}]
        if {$sign < 0} {
            rect m4 -$reach 7.3 [expr {$x + 0.7}] 30.5
        } else {
            rect m4 [expr {$x - 0.7}] 7.3 $reach 30.5
        }
    }
    rect m1 [expr {-$xr - 0.2}] -14.5 [expr {$xr + 0.2}] -12.5

    # LOGIC
    # BAND drives inverter A, whose output NB feeds the resistors and inverter B,
    # whose output is the switch gate.
    rect nwell -4.8 0.3 4.8 5.0
    rect nsd -4.0 4.05 4.0 4.55
    rect nsc -3.8 4.215 3.8 4.385
    rect locali -3.9 4.13 3.9 4.47
    rect mcon -3.8 4.215 3.8 4.385
    rect psd -4.0 -5.15 4.0 -4.65
    rect psc -3.8 -4.985 3.8 -4.815
    rect locali -3.9 -5.07 3.9 -4.73
    rect mcon -3.8 -4.985 3.8 -4.815
    rect m1 -4.8 4.0 34.2 4.6
    rect m1 -34.9 -5.2 4.8 -4.6
    inverter 2.0
    inverter -2.0
    rect m1 -1.845 -1.0 1.2 -0.6
    rect m1 2.155 -1.0 4.8 -0.6
    rect via1 0.92 -2.5 1.18 -2.2
    rect m2 0.9 -13.6 1.2 -2.15
    rect via1 0.92 -13.5 1.18 -13.2
    rect via1 -3.08 1.1 -2.82 1.4
    rect m2 -3.1 1.05 -2.8 6.25
    rect m1 -3.16 5.7 -2.74 6.2
    rect via1 -3.08 5.85 -2.82 6.15
    rect mcon -3.035 5.75 -2.865 5.92
    rect locali -3.035 5.67 -2.865 6.81

    box values 4.5um [expr {$yo - 0.8}]um 4.5um [expr {$yo - 0.8}]um
    label BAND$bit c metal1
    port make
}
set yo 0

# TANK BUSES, VDD SPINE
# The buses are doubled in m3, because the taller units put them 24 um from their middle.
foreach sign {-1 1} {
    set x0 [expr {$sign * ($xs - 0.5)}]
    set x1 [expr {$sign * ($xs + 2.5)}]
    foreach layer {m3 m4} { rect $layer [expr {min($x0, $x1)}] 6.0 [expr {max($x0, $x1)}] 80.5 }
    set v0 [expr {$sign * ($xs + 0.3)}]
    set v1 [expr {$sign * ($xs + 2.4)}]
    rect via3 [expr {min($v0, $v1)}] 6.1 [expr {max($v0, $v1)}] 80.4
}
rect m1 33.6 4.0 34.2 53.1

# SUBSTRATE RING
set rx 35.2
set yb -16.2
set yu 83.0
substrate_ring $rx $yb $yu

# PORTS
foreach {net layer x y} [list TANKP metal4 [expr {-$xs - 0.5}] 15.0 TANKN metal4 [expr {$xs + 0.5}] 15.0 \
                             VDD metal1 33.9 20.0 VSS metal1 -20.0 -4.9] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}

select top cell
gds write bandbank.gds
quit -noprompt
