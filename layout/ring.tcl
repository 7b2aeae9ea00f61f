# p+ tap ring on VSS in li and m1, drawn with the calling script's rect
proc substrate_ring {rx yb yu} {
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
}
