# DRAWING HELPERS
proc um {v} {format %.3fum $v}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect m4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc vline {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc hline {layer y x1 x2 w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# one generator call a size; every instance is then placed by its origin
proc variant {type args} {
    box values 0 0 0 0
    eval [list magic::gencell sky130::sky130_fd_pr__$type proto] $args
    set def [instance list celldef proto]
    select cell proto
    delete
    return $def
}

proc place {def name x y {orient 0}} {
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# one finger, gate contact on top, no guard ring
proc mos {type w l} {variant ${type}_01v8 w $w l $l nf 1 guard 0 topc 1 botc 0}

# tap of psd or nsd with contacts and metal1 over it
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}d $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {set end {0.25 0.135}} else {set end {0.135 0.25}}
    lassign $end ex ey
    rect li [expr {$x1 + $ex - 0.08}] [expr {$y1 + $ey - 0.08}] [expr {$x2 - $ex + 0.08}] [expr {$y2 - $ey + 0.08}]
    rect ${kind}c [expr {$x1 + $ex}] [expr {$y1 + $ey}] [expr {$x2 - $ex}] [expr {$y2 - $ey}]
    rect mcon [expr {$x1 + $ex}] [expr {$y1 + $ey}] [expr {$x2 - $ex}] [expr {$y2 - $ey}]
    rect m1 [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# CHANNELS
# A channel is a list of rows of metal2, each a list of nets whose spans must not overlap. The
# script that uses them sets pitch, channel_y and channel_rows.
proc channel {name base rows} {
    set ::channel_y($name) $base
    set ::channel_rows($name) $rows
    return [expr {$base + ([llength $rows] - 1) * $::pitch}]
}

proc row_y {chan net} {
    set i 0
    foreach r $::channel_rows($chan) {
        if {[lsearch -exact $r $net] >= 0} {return [expr {$::channel_y($chan) + $i * $::pitch}]}
        incr i
    }
    error "net $net has no row in channel $chan"
}
