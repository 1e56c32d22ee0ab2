drc off
units microns
snap internal
cellname rename (UNNAMED) driver_bank

# FLOORPLAN (um)
set units 63
set slices 65
set pitch 3.0
set x0 4.8
set width 201.6
set reach 1.40                ;# strips and gate landings stay this close to the column centre
set strap {0.9 2.0}           ;# metal2 vss and vddd straps, from each end of the bank

# HELPERS
source layout/helpers.tcl

proc column {c} {expr {$::x0 + $c * $::pitch}}

# via1 with both pads long in y, so landings 0.41 um apart clear each other
proc land1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc land2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc land3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# TRACKS
# Offsets from the column centre. Every net that leaves its pair of rows has one vertical track in
# each column, on metal2, or higher where it passes many rows with few landings. sa and sb run on
# metal4, so that no metal3 runs beside the ck drops. The four gate lines leave where array_core's
# ports are. gn and off_s run on metal3, because on metal2 beside gp and on_s each pair coupled by
# 1.7 to 2.2 fF while switching in opposite directions.
array set track {
    on {m2 -0.82}   m {m2 -0.41}      mb {m2 0.0}     ckb {m2 0.82}   m2 {m2 0.41}
    off_s {m3 -0.41} on_s {m2 -0.82}  nsel {m2 0.0}
    gp {m2 0.82}    gn {m3 1.27}      ga {m2 -0.82}   gb {m2 -1.27}
    ck {m3 -1.27}   sa {m4 -0.41}     sb {m4 0.41}
}

# DEVICE ROWS
# From the top. Each device lies on its side: its source and drain are metal1 strips across the
# column above and below its gate, and its gate contact sits right (R) or left (L) of the diffusion
# at pos, the diffusion's right or left end. Strips reach tracks on the far side from the gate
# contact, the gate reaches tracks on its own side. A strip at vddd or vss joins the rail that runs
# the width of the bank; facing strips of one net are joined in metal1; "lands" names the strips
# that carry the via to their track. A tap row sits between two rows that face it with its supply.
set rows {
    {xm1p  pfet 0.84 0.15 L -0.140  mb    m     vddd  up}
    {tap ns}
    {xfmp1 pfet 0.42 0.15 R -0.270  vddd  mb    fm    {}}
    {xfmp2 pfet 0.42 0.15 L -0.965  fm    ck    m     low}
    {xtmp  pfet 0.42 0.15 R 0.550   m     ckb   on    low}
    {xtmn  nfet 0.42 0.15 L -1.000  on    ck    m     low}
    {xfmn2 nfet 0.42 0.15 R 0.550   m     ckb   gm    {}}
    {xfmn1 nfet 0.42 0.15 R -0.270  gm    mb    vss   {}}
    {xm1n  nfet 0.42 0.15 L -0.140  vss   m     mb    low}
    {xtsn2 nfet 0.84 0.15 R 0.550   mb    ckb   off_s low}
    {xk1n  nfet 0.42 0.5  L -0.550  off_s on_s  vss   {}}
    {tap ps}
    {xk2n  nfet 0.42 0.5  R -0.680  vss   off_s on_s  low}
    {xtsn1 nfet 0.84 0.15 R 0.550   on_s  ckb   m2    low}
    {xm2n  nfet 0.42 0.15 R -0.270  m2    mb    vss   {}}
    {xckn  nfet 0.42 0.15 L -1.000  vss   ck    ckb   low}
    {xckp  pfet 0.84 0.15 L -0.965  ckb   ck    vddd  {}}
    {xm2p  pfet 0.84 0.15 L 0.270   vddd  mb    m2    low}
    {xtsp1 pfet 0.84 0.15 L -0.965  m2    ck    on_s  low}
    {xk2p  pfet 0.42 0.5  R -0.680  on_s  off_s vddd  {}}
    {tap ns}
    {xk1p  pfet 0.42 0.5  L -0.550  vddd  on_s  off_s low}
    {xtsp2 pfet 0.84 0.15 L -0.965  off_s ck    mb    low}
    {xgn1  pfet 0.42 0.3  L -0.140  vddd  off_s gn    low}
    {xgn2  pfet 0.42 0.35 L 0.270   gn    nsel  vddd  {}}
    {xgp2  pfet 0.42 0.35 L 0.270   vddd  nsel  gp    low}
    {xgp1  pfet 0.42 0.3  L -0.550  gp    on_s  vddd  {}}
    {xgn3  nfet 1.0  0.15 L -0.140  gn    off_s xn    up}
    {xgn4  nfet 1.0  0.15 L 0.270   xn    nsel  vss   {}}
    {tap ps}
    {xgp4  nfet 1.0  0.15 R -0.270  vss   nsel  xp    {}}
    {xgp3  nfet 1.0  0.15 L -0.550  xp    on_s  gp    low}
    {xs2n  nfet 0.42 0.15 R 0.140   nsel  sb    vss   up}
    {xbn   nfet 0.42 0.15 R 0.140   vss   sb    gb    low}
    {xbp   pfet 0.42 0.15 R 0.140   gb    sb    vddd  {}}
    {tap ns}
    {xs1p  pfet 0.84 0.15 L -0.140  vddd  sa    ns1   {}}
    {xs2p  pfet 0.84 0.15 R 0.140   ns1   sb    nsel  low}
    {xap   pfet 0.42 0.15 R -0.680  vddd  sa    ga    low}
    {xan   nfet 0.42 0.15 R -0.680  ga    sa    vss   {}}
    {tap ps}
    {xs1n  nfet 0.42 0.15 L -0.140  vss   sa    nsel  low}
    {tap ps}
}

proc supply {net} {expr {$net eq "vddd" || $net eq "vss"}}

# Row geometry across the row: strip offset, diffusion half height, gate landing half height, and
# the rail's inner and outer edge, all from the gate line.
proc geometry {l} {
    set strip [expr {$l / 2.0 + 0.145}]
    set gate [expr {$l > 0.2 ? 0.23 : 0.16}]
    list $strip [expr {$l / 2.0 + 0.29}] $gate [expr {$gate + 0.14}] [expr {$gate + 0.40}]
}

# how far the row's metal1 reaches above (side up) or below its gate line
proc extent {row side} {
    lassign $row name type w l gside pos up gate low lands
    lassign [geometry $l] strip diff gate_half inner outer
    set net [expr {$side eq "up" ? $up : $low}]
    if {[supply $net]} {return $outer}
    if {[lsearch $lands $side] >= 0} {return [expr {$strip + 0.16}]}
    return [expr {$strip + 0.115}]
}

proc half {row} {
    if {[lindex $row 0] eq "tap"} {return 0.22}
    lindex [geometry [lindex $row 3]] 1
}

proc well {row} {
    if {[lindex $row 0] eq "tap"} {return [expr {[lindex $row 1] eq "ns" ? "p" : "n"}]}
    string index [lindex $row 1] 0
}

# centre spacing of two neighbouring entries, the upper one first
proc spacing {a b} {
    set gap [expr {[well $a] eq [well $b] ? 0.27 : 0.6}]
    set space [expr {[half $a] + [half $b] + $gap}]
    if {[lindex $a 0] eq "tap" || [lindex $b 0] eq "tap"} {return $space}
    if {[lindex $a 8] ne [lindex $b 6]} {
        set space [expr {max($space, [extent $a low] + [extent $b up] + 0.14)}]
    }
    return $space
}

# gate lines from the top, rounded to the 5 nm grid
set ylist {0.0}
foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
    set step [expr {ceil([spacing $a $b] / 0.005 - 1e-6) * 0.005}]
    lappend ylist [expr {[lindex $ylist end] - $step}]
}
set ybottom [expr {[lindex $ylist end] - 0.22 - 0.48}]
set shifted {}
foreach y $ylist {lappend shifted [expr {$y - $ybottom}]}
set ylist $shifted

# TOP EDGE
# The on, sa and sb lines enter on metal2 under the ck line; sa and sb rise to metal4 below it.
set yfirst [lindex $ylist 0]
set ylanding [expr {$yfirst + 0.8}]
set yck [expr {$yfirst + 1.4}]
set height [expr {$yck + 1.0}]

# DEVICES
array set def {}
foreach row $rows {
    lassign $row name type w l
    if {$name ne "tap" && ![info exists def($type,$w,$l)]} {set def($type,$w,$l) [mos $type $w $l]}
}

# diffusion ends of a row about its column centre
proc ends {row} {
    lassign $row name type w l side pos
    if {$side eq "R"} {return [list [expr {$pos - $w}] $pos]}
    return [list $pos [expr {$pos + $w}]]
}

# span of a strip that may take a via: the diffusion and everything on the far side from the gate
proc reach {row} {
    lassign [ends $row] start end
    if {[lindex $row 4] eq "R"} {return [list [expr {-$::reach}] $end]}
    return [list $start $::reach]
}

# x range joining the facing strips of two neighbouring rows
proc joint {a b} {
    lassign [reach $a] a0 a1
    lassign [reach $b] b0 b1
    lassign [ends $a] s0 e0
    lassign [ends $b] s1 e1
    set lo [expr {max($a0, $b0, min($s0, $s1))}]
    set hi [expr {min($a1, $b1, max($e0, $e1))}]
    if {$hi - $lo < 0.26} {error "rows [lindex $a 0] and [lindex $b 0] cannot join their strips"}
    return [list $lo $hi]
}

proc draw_row {c index} {
    global rows ylist track def
    set row [lindex $rows $index]
    lassign $row name type w l side pos up gate low lands
    set x [column $c]
    set y [lindex $ylist $index]
    lassign [geometry $l] strip diff gate_half inner outer
    lassign [ends $row] start end
    set offset [expr {$type eq "nfet" ? 0.155 : 0.18}]

    # the device, gate contact on its side
    if {$side eq "R"} {
        getcell $def($type,$w,$l) 90 child 0 0 parent [um [expr {$x + $end - $w / 2.0 + $offset}]] [um $y]
    } else {
        getcell $def($type,$w,$l) 270 child 0 0 parent [um [expr {$x + $start + $w / 2.0 - $offset}]] [um $y]
    }
    identify xdrv${c}_[string range $name 1 end]

    # strips
    foreach which {up low} net [list $up $low] sign {1 -1} {
        set ys [expr {$y + $sign * $strip}]
        if {[supply $net]} {
            rect m1 [expr {$x + $start}] $ys [expr {$x + $end}] [expr {$y + $sign * $outer}]
            continue
        }
        set lo $start
        set hi $end
        if {[lsearch $lands $which] >= 0} {
            set xv [lindex $track($net) 1]
            set lo [expr {min($lo, $xv - 0.13)}]
            set hi [expr {max($hi, $xv + 0.13)}]
            if {!($net in {ga gb} && $c >= $::units)} {landing $c $net [expr {$x + $xv}] $ys}
        }
        set neighbour [expr {$which eq "up" ? $index - 1 : $index + 1}]
        set other [lindex $rows $neighbour]
        if {[lindex $other 0] ne "tap" && [lindex $other [expr {$which eq "up" ? 8 : 6}]] eq $net} {
            lassign [expr {$which eq "up" ? [joint $other $row] : [joint $row $other]}] j0 j1
            set lo [expr {min($lo, $j0)}]
            set hi [expr {max($hi, $j1)}]
            if {$which eq "low"} {
                set ynext [lindex $ylist $neighbour]
                set strip_next [lindex [geometry [lindex $other 3]] 0]
                rect m1 [expr {$x + $j0}] [expr {$ynext + $strip_next - 0.115}] [expr {$x + $j1}] [expr {$ys + 0.115}]
            }
        }
        rect m1 [expr {$x + $lo}] [expr {$ys - 0.115}] [expr {$x + $hi}] [expr {$ys + 0.115}]
    }

    # gate, out to its track
    set xg [lindex $track($gate) 1]
    set near [expr {$type eq "nfet" ? 0.16 : 0.205}]
    if {$side eq "R"} {
        rect m1 [expr {$x + min($end + $near, $xg - 0.13)}] [expr {$y - 0.115}] [expr {$x + max($end + $near + 0.23, $xg + 0.13)}] [expr {$y + 0.115}]
    } else {
        rect m1 [expr {$x + min($start - $near - 0.23, $xg - 0.13)}] [expr {$y - 0.115}] [expr {$x + max($start - $near, $xg + 0.13)}] [expr {$y + 0.115}]
    }
    landing $c $gate [expr {$x + $xg}] $y
}

# a via1 to the net's track, with vias stacked on it up to the track's layer
array set landings {}
proc landing {c net x y} {
    land1 $x $y
    set layer [lindex $::track($net) 0]
    if {$layer in {m3 m4}} {land2 $x $y}
    if {$layer eq "m4"} {land3 $x $y}
    lappend ::landings($c,$net) $y
}

proc draw_column {c} {
    global rows ylist track landings height ylanding yck units
    for {set i 0} {$i < [llength $rows]} {incr i} {
        if {[lindex $rows $i 0] ne "tap"} {draw_row $c $i}
    }
    set x [column $c]
    set ytap [lindex $ylist end]

    foreach net [array names track] {
        lassign $track($net) layer offset
        set xt [expr {$x + $offset}]
        if {![info exists landings($c,$net)]} continue
        set ys $landings($c,$net)
        set top [tcl::mathfunc::max {*}$ys]
        set bottom [tcl::mathfunc::min {*}$ys]
        if {$net eq "ck"} {
            vline m3 $xt [expr {$bottom - 0.165}] $yck 0.3
            continue
        }
        # sa and sb come in on metal2 under the ck line; the binary columns tie them to the bottom tap row
        if {$layer eq "m4"} {
            vline m4 $xt [expr {$bottom - 0.165}] [expr {$ylanding + 0.165}] 0.3
            if {$c < $units} {
                land2 $xt $ylanding
                land3 $xt $ylanding
                vline m2 $xt [expr {$ylanding - 0.185}] $height 0.2
                port_label $net$c m2 [expr {$xt - 0.1}] [expr {$height - 0.3}] [expr {$xt + 0.1}] $height
            } else {
                land1 $xt $ytap
                vline m2 $xt $ytap $bottom 0.2
            }
            continue
        }
        if {$net eq "on"} {
            vline m2 $xt [expr {$bottom - 0.16}] $height 0.2
            port_label on$c m2 [expr {$xt - 0.1}] [expr {$height - 0.3}] [expr {$xt + 0.1}] $height
        } elseif {$net eq "gn"} {
            vline m3 $xt 0.185 [expr {$top + 0.165}] 0.3
            land2 $xt 0.35
            vline m2 $xt 0 0.35 0.2
            port_label $net$c m2 [expr {$xt - 0.1}] 0 [expr {$xt + 0.1}] 0.3
        } elseif {$net in {gp ga gb}} {
            vline m2 $xt 0 [expr {$top + 0.16}] 0.2
            port_label $net$c m2 [expr {$xt - 0.1}] 0 [expr {$xt + 0.1}] 0.3
        } elseif {$layer eq "m3"} {
            vline m3 $xt [expr {$bottom - 0.165}] [expr {$top + 0.165}] 0.3
        } else {
            vline m2 $xt [expr {$bottom - 0.16}] [expr {$top + 0.16}] 0.2
        }
    }
}

# COLUMNS
for {set c 0} {$c < $slices} {incr c} {draw_column $c}

# RAILS, TAPS AND WELLS
# Every supply strip joins a rail across the bank. Rows facing each other with one supply share a
# single wide rail, and a tap row between them takes the substrate or the n-well to it.
set vias {vddd {} vss {}}
for {set i 0} {$i < [llength $rows]} {incr i} {
    set row [lindex $rows $i]
    set y [lindex $ylist $i]
    if {[lindex $row 0] eq "tap"} {
        set kind [lindex $row 1]
        tap $kind 0.3 [expr {$y - 0.22}] [expr {$width - 0.3}] [expr {$y + 0.22}]
        dict lappend vias [expr {$kind eq "ns" ? "vddd" : "vss"}] $y
        continue
    }
    lassign $row name type w l side pos up gate low
    lassign [geometry $l] strip diff gate_half inner outer
    foreach net [list $up $low] sign {1 -1} {
        if {![supply $net]} continue
        hline m1 [expr {$y + $sign * ($inner + $outer) / 2.0}] 0 $width [expr {$outer - $inner}]
        dict lappend vias $net [expr {$y + $sign * ($inner + $outer) / 2.0}]
    }
}

# one metal1 sheet between each pair of neighbours that face with one supply, tap or not
for {set i 0} {$i < [llength $rows] - 1} {incr i} {
    set a [lindex $rows $i]
    if {[lindex $a 0] eq "tap"} continue
    set j [expr {$i + 1}]
    if {[lindex $rows $j 0] eq "tap"} {incr j}
    if {$j >= [llength $rows]} continue
    set b [lindex $rows $j]
    set net [lindex $a 8]
    if {![supply $net] || [lindex $b 6] ne $net} continue
    set top [expr {[lindex $ylist $i] - [lindex [geometry [lindex $a 3]] 3]}]
    set bottom [expr {[lindex $ylist $j] + [lindex [geometry [lindex $b 3]] 3]}]
    rect m1 0 $bottom $width $top
}

# n-wells over each run of pfet rows and n-taps, 0.2 um beyond their diffusion
set run {}
for {set i 0} {$i <= [llength $rows]} {incr i} {
    set row [lindex $rows $i]
    if {$i < [llength $rows] && [well $row] eq "p"} {
        lappend run [expr {[lindex $ylist $i] + [half $row] + 0.2}] [expr {[lindex $ylist $i] - [half $row] - 0.2}]
        continue
    }
    if {$run ne ""} {
        rect nwell 0 [tcl::mathfunc::min {*}$run] $width [tcl::mathfunc::max {*}$run]
        set run {}
    }
}

# SUPPLY STRAPS
# metal2 at both ends of the bank, landing on every rail and tap row of its net
foreach net {vss vddd} offset $strap {
    set ys [dict get $vias $net]
    foreach x [list $offset [expr {$width - $offset}]] {
        vline m2 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}] 0.4
        foreach y $ys {via1 $x $y}
    }
    set y [tcl::mathfunc::max {*}$ys]
    port_label $net m2 [expr {$offset - 0.2}] [expr {$y - 0.16}] [expr {$offset + 0.2}] [expr {$y + 0.16}]
}

# CLOCK LINE
# ck runs on metal3 along the top edge and drops to each column on its own metal3 track; it is
# labelled at the middle of the top edge, where clock_buffer feeds it.
hline m3 [expr {$yck + 0.5}] 0 $width 1.0
port_label ck m3 [expr {$width / 2 - 0.5}] $yck [expr {$width / 2 + 0.5}] $height

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/driver_bank.gds
quit -noprompt
