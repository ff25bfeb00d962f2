# Magic procedures shared by the cells' layout scripts

proc rect {x0 y0 x1 y1 layer} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc via {x y wx wy layer} {
    rect [expr {$x - $wx / 2.0}] [expr {$y - $wy / 2.0}] [expr {$x + $wx / 2.0}] [expr {$y + $wy / 2.0}] $layer
}
