source [file join [file dirname [info script]] ring.tcl]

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
    rect psd $x0 [expr {$y - 1.2}] $x1 [expr {$y + 1.2}]
    rect psc [expr {$xc - 0.085}] [expr {$y - 1.0}] [expr {$xc + 0.085}] [expr {$y + 1.0}]
    rect locali [expr {$xc - 0.17}] [expr {$y - 1.1}] [expr {$xc + 0.17}] [expr {$y + 1.1}]
    rect mcon [expr {$xc - 0.085}] [expr {$y - 0.9}] [expr {$xc + 0.085}] [expr {$y + 0.9}]
    rect m1 [expr {$xc - 0.17}] [expr {$y - 0.95}] [expr {$xc + 0.17}] [expr {$y + 0.95}]
    rect via1 [expr {$xc - 0.13}] [expr {$y - 0.9}] [expr {$xc + 0.13}] [expr {$y + 0.9}]
}

# DEVICES
load var_mos -silent    ;# a sixteenth of 1600/0.26 um, short fingers contacted at both ends
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
    {w 2 l 0.26 nf 50 guard 0 viagate 100}]
load var_couple -silent ;# 4 x 30.7 um, twice the varactor at 1.4 V
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    {w 30.7 l 30.7 nx 1 ny 4}]
load var_trim -silent   ;# sets the top of BAND 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    {w 14.6 l 14.6}]
load var_bias -silent   ;# the kit's 1.41 um width, length from the schematic
sky130::sky130_fd_pr__res_high_po_1p41_draw [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] \
    [list l $bias_length guard 0]]

load varactor -silent
set rows {}
for {set k 0} {$k < 16} {incr k} { lappend rows [expr {28.1 + 4.0 * $k}] }
set xm 15.1     ;# centre of the varactor rows
set xg 31.85    ;# gate column and bias resistor
set xt 9.4      ;# trim MIM, lower left corner on its straps
set yt 10.0
set xc 54.6     ;# coupling MIM column
set yc 68.0
set yr [expr {[lindex $rows end] + 1.8 + 3.1 + $bias_length / 2.0}]

# The N half is drawn on the right and the P half is its mirror image.
foreach side {1 -1} {
    # Sixteen rows of 50 fingers of 2/0.26 um, each gate contacted at both ends.
    # The generator's pads hold one licon of 152 ohm, so each pad gets a second one.
    foreach y $rows {
        place var_mos $xm $y
        for {set k 0} {$k < 50} {incr k} {
            set x [expr {$xm + ($k - 24.5) * 0.55}]
            foreach s {1 -1} {
                rect poly [expr {$x - 0.165}] [expr {$y + $s * 1.4}] [expr {$x + 0.165}] [expr {$y + $s * 1.77}]
                rect pc [expr {$x - 0.085}] [expr {$y + $s * 1.55}] [expr {$x + 0.085}] [expr {$y + $s * 1.72}]
                rect locali [expr {$x - 0.165}] [expr {$y + $s * 1.19}] [expr {$x + 0.165}] [expr {$y + $s * 1.72}]
                rect mcon [expr {$x - 0.085}] [expr {$y + $s * 1.55}] [expr {$x + 0.085}] [expr {$y + $s * 1.72}]
            }
        }
    }
    place var_couple $xc $yc
    place var_trim $xt $yt
    place var_bias $xg $yr

    # Sources and drains on VSS, one m2 line a row into the spine on the axis,
    # with a tap at each end of the row for latch-up
    foreach y $rows {
        rect m2 0 [expr {$y - 0.95}] [expr {$xm + 14.8}] [expr {$y + 0.95}]
        tap -0.4 0.4 $y
        tap [expr {$xm + 14.3}] [expr {$xm + 14.8}] $y
        for {set k 0} {$k <= 50} {incr k} {
            set x [expr {$xm + ($k - 25) * 0.55}]
            rect m1 [expr {$x - 0.13}] [expr {$y - 1.0}] [expr {$x + 0.13}] [expr {$y + 1.0}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.95}] [expr {$x + 0.13}] [expr {$y + 0.95}]
        }
    }

    # Gate bars between the rows, into a column of m1 to m4 over the whole block.
    # The column's m4 runs along the left edge of every coupling MIM's top plate.
    # A single via stack here put about 4 ohm in series with the varactor.
    set bottom [expr {[lindex $rows 0] - 1.8}]
    set top [expr {[lindex $rows end] + 1.8}]
    set gl [expr {$xg - 1.45}]
    set gr [expr {$xg + 1.45}]
    rect m1 1.4 $bottom $xg [expr {$bottom + 0.64}]
    rect m1 1.4 [expr {$top - 0.64}] $xg $top
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        rect m1 1.4 [expr {$lower + 1.16}] $xg [expr {$upper - 1.16}]
    }
    foreach layer {m1 m2 m3} { rect $layer $gl $bottom $gr $top }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$gl + 0.1}] [expr {$bottom + 0.1}] [expr {$gr - 0.1}] [expr {$top - 0.1}]
    }
    rect m4 $gl [expr {$yc - 63.6}] [expr {$xc - 15.25}] [expr {$yc + 63.6}]
    rect m1 [expr {$xg - 0.65}] $top [expr {$xg + 0.65}] [expr {$yr - $bias_length / 2.0 - 1.65}]

    # Bottom plates of the column merged in m3 and tied along the column's foot to
    # the tank strap, which also takes the trim MIM's top plate
    rect m3 [expr {$xc - 16.28}] -1.4 [expr {$xc + 16.28}] [expr {$yc + 64.0}]
    rect via3 [expr {$xc - 16.05}] -1.2 [expr {$xc + 16.05}] 1.8
    rect m4 3.0 -1.4 [expr {$xc + 16.28}] 2.0
    # The strap must end short of the trim MIM's bottom plate contacts on its right,
    # which are on VSS.
    rect m4 3.0 1.9 [expr {$xt + 6.8}] [expr {$yt - 7.0}]

    # Trim bottom plate to VSS across the axis
    rect m3 0 [expr {$yt - 7.1}] 2.0 [expr {$yt + 7.1}]
}
set side 1

# AXIS SPINE AND VTUNE
rect m2 -0.8 -1.5 0.8 135.5
rect via2 -0.7 [expr {$yt - 6.9}] 0.7 [expr {$yt + 6.9}]
set yv [expr {$yr + $bias_length / 2.0 + 1.0}]
rect m1 [expr {-$xg - 0.66}] [expr {$yv - 0.6}] [expr {$xg + 0.66}] [expr {$yv + 0.6}]

# GUARD RING
# p+ tap on VSS, li and m1, tied to the spine through via1 at top and bottom
set rx 72.75
set yb -2.5
set yu 136.0
substrate_ring $rx $yb $yu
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

# INNER NETS
# The gate columns are labelled, so that the benches can probe the varactor gates.
foreach {net x} [list VGN $xg VGP [expr {-$xg}]] {
    box values ${x}um 40.0um ${x}um 40.0um
    label $net c metal2
}

select top cell
gds write varactor.gds
quit -noprompt
