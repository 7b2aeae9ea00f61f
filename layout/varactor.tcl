# The bias resistor's length comes from the schematic netlist, so that a new value
# in xschem/gen/core.py reaches the layout.
set netlist [open ../xschem/varactor.spice]
regexp -line {^XRVP .* sky130_fd_pr__res_high_po W=1.41 L=([0-9.]+)} [read $netlist] -> bias_length
close $netlist

proc rect {layer x0 y0 x1 y1} {
    global side
    if {$side < 0} { lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1 }
    lassign [list [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]] y0 y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc place {cell x y} {
    global side
    box values [expr {$side * $x}]um ${y}um [expr {$side * $x}]um ${y}um
    if {$side < 0} { getcell $cell h child 0 0 } else { getcell $cell child 0 0 }
}

# p+ tap beside a varactor row, tied to the row's m2 line
proc tap {x0 x1 y} {
    set xc [expr {($x0 + $x1) / 2.0}]
    rect psd $x0 [expr {$y - 2.4}] $x1 [expr {$y + 2.4}]
    rect psc [expr {$xc - 0.085}] [expr {$y - 2.2}] [expr {$xc + 0.085}] [expr {$y + 2.2}]
    rect locali [expr {$xc - 0.17}] [expr {$y - 2.3}] [expr {$xc + 0.17}] [expr {$y + 2.3}]
    rect mcon [expr {$xc - 0.085}] [expr {$y - 1.4}] [expr {$xc + 0.085}] [expr {$y + 1.4}]
    rect m1 [expr {$xc - 0.17}] [expr {$y - 1.45}] [expr {$xc + 0.17}] [expr {$y + 1.45}]
    rect via1 [expr {$xc - 0.13}] [expr {$y - 1.4}] [expr {$xc + 0.13}] [expr {$y + 1.4}]
}

# DEVICES
load var_mos -silent    ;# a quarter of 600/0.5 um, L 0.5 keeps Q near 60 in depletion
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 5 l 0.5 nf 30 guard 0 viagate 100}]
load var_couple -silent ;# 4 x 25 um, twice the varactor at 1.4 V
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    {w 25 l 25 nx 1 ny 4}]
load var_trim -silent   ;# sets the top of BAND 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    {w 29.8 l 29.8}]
load var_bias -silent   ;# about 2 kohm, the kit's 1.41 um width
sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
    [list l $bias_length guard 0]]

load varactor -silent
set rows {37.5 44.4 51.3 58.2}
set xm 13.2     ;# centre of the varactor rows
set xg 28.05    ;# gate column and bias resistor
set xt 17.0     ;# trim MIM
set yt 17.6
set xc 47.93    ;# coupling MIM column
set yc 56.0
set yr [expr {[lindex $rows end] + 3.3 + 3.1 + $bias_length / 2.0}]

# The N half is drawn on the right and the P half is its mirror image.
foreach side {1 -1} {
    # Four rows of 30 fingers of 5/0.5 um, each gate contacted at both ends. The
    # generator's pads hold one licon of 152 ohm, so each pad gets a second one.
    foreach y $rows {
        place var_mos $xm $y
        for {set k 0} {$k < 30} {incr k} {
            set x [expr {$xm + ($k - 14.5) * 0.79}]
            foreach s {1 -1} {
                rect poly [expr {$x - 0.25}] [expr {$y + $s * 2.9}] [expr {$x + 0.25}] [expr {$y + $s * 3.25}]
                rect pc [expr {$x - 0.17}] [expr {$y + $s * 3.03}] [expr {$x + 0.17}] [expr {$y + $s * 3.2}]
                rect locali [expr {$x - 0.25}] [expr {$y + $s * 2.69}] [expr {$x + 0.25}] [expr {$y + $s * 3.25}]
                rect mcon [expr {$x - 0.085}] [expr {$y + $s * 3.05}] [expr {$x + 0.085}] [expr {$y + $s * 3.22}]
            }
        }
    }
    place var_couple $xc $yc
    place var_trim $xt $yt
    place var_bias $xg $yr

    # Sources and drains on VSS, one m2 line a row into the spine on the axis,
    # with a tap at each end of the row for latch-up
    foreach y $rows {
        rect m2 0 [expr {$y - 1.5}] [expr {$xm + 13.1}] [expr {$y + 1.5}]
        tap -0.4 0.4 $y
        tap [expr {$xm + 12.4}] [expr {$xm + 12.9}] $y
        for {set k 0} {$k <= 30} {incr k} {
            set x [expr {$xm + ($k - 15) * 0.79}]
            rect m1 [expr {$x - 0.13}] [expr {$y - 1.45}] [expr {$x + 0.13}] [expr {$y + 1.45}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 1.4}] [expr {$x + 0.13}] [expr {$y + 1.4}]
        }
    }

    # Gate bars between the rows, into a column of m1 to m4 over the whole block
    # that lands on two of the coupling MIMs' top plates. A single via stack here
    # put about 4 ohm in series with the varactor.
    set bottom [expr {[lindex $rows 0] - 3.3}]
    set top [expr {[lindex $rows end] + 3.3}]
    set gl [expr {$xg - 1.45}]
    set gr [expr {$xg + 1.45}]
    rect m1 1.5 $bottom $xg [expr {$bottom + 0.64}]
    rect m1 1.5 [expr {$top - 0.64}] $xg $top
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        rect m1 1.5 [expr {$lower + 2.66}] $xg [expr {$upper - 2.66}]
    }
    foreach layer {m1 m2 m3} { rect $layer $gl $bottom $gr $top }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$gl + 0.1}] [expr {$bottom + 0.1}] [expr {$gr - 0.1}] [expr {$top - 0.1}]
    }
    rect m4 $gl $bottom [expr {$xc - 12.4}] $top
    rect m1 [expr {$xg - 0.65}] $top [expr {$xg + 0.65}] [expr {$yr - 3.4}]

    # Bottom plates of the column merged in m3 and tied along the column's foot to
    # the tank strap, which also takes the trim MIM's top plate
    rect m3 [expr {$xc - 13.43}] -1.4 [expr {$xc + 13.43}] [expr {$yc + 52.6}]
    rect via3 [expr {$xc - 13.2}] -1.2 [expr {$xc + 13.2}] 1.8
    rect m4 3.0 -1.4 [expr {$xc + 13.43}] 2.0
    rect m4 3.0 1.9 30.0 [expr {$yt - 14.6}]

    # Trim bottom plate to VSS across the axis
    rect m3 0 [expr {$yt - 8.0}] [expr {$xt - 15.0}] [expr {$yt + 8.0}]
}
set side 1

# AXIS SPINE AND VTUNE
rect m2 -0.8 -1.5 0.8 111.5
rect via2 -0.7 [expr {$yt - 7.8}] 0.7 [expr {$yt + 7.8}]
set yv [expr {$yr + $bias_length / 2.0 + 1.0}]
rect m1 [expr {-$xg - 0.66}] [expr {$yv - 0.6}] [expr {$xg + 0.66}] [expr {$yv + 0.6}]

# GUARD RING
# p+ tap on VSS, li and m1, tied to the spine through via1 at top and bottom
set rx 63.2
set yb -2.5
set yu 112.0
foreach {x0 y0 x1 y1} [list -$rx $yb $rx [expr {$yb + 0.6}] -$rx [expr {$yu - 0.6}] $rx $yu \
                           -$rx $yb [expr {-$rx + 0.6}] $yu [expr {$rx - 0.6}] $yb $rx $yu] {
    rect psd $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
}
foreach {x0 y0 x1 y1} [list [expr {-$rx + 0.3}] [expr {$yb + 0.3}] [expr {$rx - 0.3}] [expr {$yb + 0.3}] \
                           [expr {-$rx + 0.3}] [expr {$yu - 0.3}] [expr {$rx - 0.3}] [expr {$yu - 0.3}] \
                           [expr {-$rx + 0.3}] [expr {$yb + 0.9}] [expr {-$rx + 0.3}] [expr {$yu - 0.9}] \
                           [expr {$rx - 0.3}] [expr {$yb + 0.9}] [expr {$rx - 0.3}] [expr {$yu - 0.9}]] {
    rect psc [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    rect mcon [expr {$x0 - 0.085}] [expr {$y0 - 0.085}] [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
}
rect m2 -0.8 $yb 0.8 [expr {$yb + 0.6}]
rect via1 -0.8 $yb 0.8 [expr {$yb + 0.6}]
rect m2 -0.8 [expr {$yu - 0.6}] 0.8 $yu
rect via1 -0.8 [expr {$yu - 0.6}] 0.8 $yu

# PORTS
foreach {net layer x y} [list TANKP metal4 [expr {-$xc}] -1.3 TANKN metal4 $xc -1.3 VTUNE metal1 10.0 $yv \
                             VSS metal2 0.0 80.0] {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make
}

select top cell
gds write varactor.gds
quit -noprompt
