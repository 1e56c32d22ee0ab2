drc off
units microns
snap internal
cellname rename (UNNAMED) clock_buffer

# HELPERS
source layout/helpers.tcl

# COLUMNS
# Each column holds an nfet and the pfet above it: name, finger width, fingers, left strip, gate
# and right strip, and "out" where the gate contact faces away from the channel between the rows.
# With more than one finger the strips are source and drain. The large stages are folded so that
# no finger is wider than 1.68 um and the channels stay close to the small devices.
# The latch devices marked out take clkb and clkd from the outer channels, where the two rows
# differ, and pass lat straight into the middle one. e1 sits between the two latch pairs, so lat
# and enl never share a stretch of channel: e1's gain multiplies their coupling, and 0.7 fF of it
# let a runt through at ss_cold. The clk inverter sits beside the gate, away from the latch.
set columns {
    {xc2n 0.42 1 vss clkb clkd}         {xc2p 0.84 1 vddd clkb clkd}
    {xl1n 0.42 1 vss clk_en lb}         {xl1p 0.84 1 vddd clk_en la}
    {xl2n 0.42 1 lb clkb lat out}       {xl2p 0.84 1 la clkd lat out}
    {xe1n 0.42 1 vss lat enl}           {xe1p 0.84 1 vddd lat enl}
    {xk2n 0.42 1 lat clkd kb out}       {xk2p 0.42 1 lat clkb ka out}
    {xk1n 0.42 1 kb enl vss}            {xk1p 0.42 1 ka enl vddd}
    {xg2n 0.84 1 vss enl xg}            {xg2p 0.84 1 vddd enl ckg}
    {xg1n 0.84 1 xg clk ckg}            {xg1p 0.84 1 ckg clk vddd}
    {xc1n 0.42 1 vss clk clkb}          {xc1p 0.84 1 vddd clk clkb}
    {xb1n 0.84 1 vss ckg ck1}           {xb1p 1.68 1 vddd ckg ck1}
    {xb2n 1.25 2 vss ck1 ck2}           {xb2p 1.25 4 vddd ck1 ck2}
    {xb3n 1 8 vss ck2 ck}               {xb3p 1.6 10 vddd ck2 ck}
}

# The series pairs of the latch sit at the least diffusion spacing, and their inner strips are
# joined by a metal1 bar, so la, lb, ka and kb get no stub and no track.
set shared {la lb ka kb}
set abut {xl1n xk2n}
set pitch_finger 0.48

proc diff_half {nf} {expr {$nf == 1 ? 0.365 : $nf / 2.0 * $::pitch_finger + 0.145}}

# FLOORPLAN (um)
# Column centres, then the block centred on x = 0, where ck leaves the bottom edge.
array set xcol {}
array set joined {}
set x 0
set gap 0.375
set previous ""
foreach {n p} $columns {
    set half [expr {max([diff_half [lindex $n 2]], [diff_half [lindex $p 2]])}]
    set x [expr {$x + $half + $gap}]
    set xcol([lindex $n 0]) $x
    if {$previous in $abut} {set joined([lindex $n 0]) $previous}
    set previous [lindex $n 0]
    set gap [expr {[lindex $n 0] in $abut ? 0.135 : 0.375}]
    set x [expr {$x + $half + $gap}]
}
set centre [expr {round($x * 50) / 100.0}]
foreach name [array names xcol] {set xcol($name) [expr {$xcol($name) - $centre}]}
set half_width [expr {max($centre, $x - $centre) + 0.3}]

# Spines on metal3 join a net's tracks in the three channels. clk and clk_en rise to the top edge.
set edge 0.74
array set spine [list \
    clkb [expr {$xcol(xc2n) - $edge}]   clkd [expr {$xcol(xc2n) + $edge}] \
    clk_en [expr {$xcol(xl1n) + 0.22}]  enl [expr {$xcol(xk1n) + $edge}] \
    clk [expr {$xcol(xg1n) + $edge}]    ckg [expr {$xcol(xc1n) + $edge}] \
    ck1 [expr {$xcol(xb1n) + $edge}]    ck2 [expr {$xcol(xb2n) + 1.48}] \
    ck [expr {$half_width - 0.3}]]
set pins {clk clk_en}

# TERMINALS
# channel net x row dy: a metal1 stub runs from row (n or p) + dy to the net's track in the
# channel, or to the rail for vss and vddd. c0 lies under the nfets, c1 between the rows and c2
# above the pfets.
set terminals {}
proc terminal {chan net x row dy} {
    if {$net in $::shared} return
    if {$net eq "vss"} {set chan rail0}
    if {$net eq "vddd"} {set chan rail2}
    lappend ::terminals [list $chan $net $x $row $dy]
}

# A finger's gate contact lies 0.275 um (nfet) or 0.32 um (pfet) off the diffusion. The fingers
# of a folded device have their gate contacts alternately below and above, so its strips are
# strapped on metal2 inside the diffusion, and its outer source strip, clear of the contacts,
# drops to the rail.
proc device {row x d} {
    lassign $d name w nf left gate right side
    set head [expr {$row eq "n" ? 0.275 : 0.32}]
    set below [expr {$row eq "n" ? "c0" : "c1"}]
    set above [expr {$row eq "n" ? "c1" : "c2"}]
    if {$nf == 1} {
        set toward_c1 [expr {$side ne "out"}]
        set gate_up [expr {($row eq "n") == $toward_c1}]
        set strips_up [expr {!$gate_up}]
        set ystrip [expr {$strips_up ? $w - 0.1 : 0.1}]
        set sd [expr {$strips_up ? $above : $below}]
        terminal $sd $left [expr {$x - 0.22}] $row $ystrip
        terminal $sd $right [expr {$x + 0.22}] $row $ystrip
        if {$gate_up} {terminal $above $gate $x $row [expr {$w + $head}]} else {terminal $below $gate $x $row -$head}
        return
    }
    for {set k 1} {$k <= $nf} {incr k} {
        set xg [expr {$x + ($k - 0.5 - $nf / 2.0) * $::pitch_finger}]
        if {$k % 2} {terminal $below $gate $xg $row -$head} else {terminal $above $gate $xg $row [expr {$w + $head}]}
    }
    set outer [expr {$nf / 2.0 * $::pitch_finger}]
    if {$row eq "n"} {
        terminal rail0 vss [expr {$x + $outer}] n 0.1
    } else {
        terminal rail2 vddd [expr {$x - $outer}] p [expr {$w - 0.1}]
    }
}

foreach {n p} $columns {
    set x $xcol([lindex $n 0])
    device n $x $n
    device p $x $p
}

# TRACKS
# Each net takes the track of its channel nearest the devices that is clear over its span, the
# latch's lat and enl first.
array set xs {}
foreach t $terminals {
    lassign $t chan net x
    lappend xs($chan,$net) $x
}
foreach key [array names xs] {
    lassign [split $key ,] chan net
    if {[info exists spine($net)] && [string match c* $chan]} {lappend xs($key) $spine($net)}
}
array set track {}
array set tracks {c0 0 c1 0 c2 0}
foreach chan {c0 c1 c2} {
    set spans {}
    foreach key [array names xs $chan,*] {
        set net [lindex [split $key ,] 1]
        lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs($key)] - 0.185}] \
            [expr {[tcl::mathfunc::max {*}$xs($key)] + 0.185}] [expr {$net in {lat enl} ? 0 : 1}]]
    }
    set rows {}
    foreach span [lsort -integer -index 3 [lsort -real -index 1 $spans]] {
        lassign $span net x1 x2
        set r 0
        while {$r < [llength $rows]} {
            set clear 1
            foreach used [lindex $rows $r] {
                lassign $used u1 u2
                if {$x1 < $u2 + 0.3 && $u1 < $x2 + 0.3} {set clear 0}
            }
            if {$clear} break
            incr r
        }
        if {$r == [llength $rows]} {lappend rows {}}
        lset rows $r [concat [lindex $rows $r] [list [list $x1 $x2]]]
        set track($chan,$net) [list $r $x1 $x2]
    }
    set tracks($chan) [llength $rows]
}

# ROWS
# Tracks keep 0.8 um from the widest finger and from the gate contacts.
set pitch 0.5
set nmax 1.25
set pmax 1.68
set yrail0 0.42
set yjog 0.7
set c0_bottom 1.4
set yn [expr {$c0_bottom + ($tracks(c0) - 1) * $pitch + 0.8}]
set base(c0) [expr {$yn - 0.8}]
set step(c0) -$pitch
set base(c1) [expr {$yn + $nmax + 0.8}]
set step(c1) $pitch
set yp [expr {$base(c1) + ($tracks(c1) - 1) * $pitch + 0.8}]
set base(c2) [expr {$yp + $pmax + 0.8}]
set step(c2) $pitch
set yrail2 [expr {$base(c2) + ($tracks(c2) - 1) * $pitch + 0.72}]
set ytop [expr {$yrail2 + 0.52}]
set row(n) $yn
set row(p) $yp
set yrail(rail0) $yrail0
set yrail(rail2) $yrail2
proc track_y {chan net} {
    expr {$::base($chan) + [lindex $::track($chan,$net) 0] * $::step($chan)}
}

# DEVICES
# A single finger is placed with its origin 0.155 um (nfet) or 0.18 um (pfet) from the diffusion
# centre towards its gate contact; a folded device is centred on its origin.
array set made {}
array set spine_ys {}
foreach {n p} $columns {
    foreach r {n p} d [list $n $p] {
        lassign $d name w nf left gate right side
        set x $xcol([lindex $n 0])
        set type [expr {$r eq "n" ? "nfet" : "pfet"}]
        set up [expr {$nf > 1 || (($r eq "n") == ($side ne "out"))}]
        set down [expr {$nf > 1 || !$up}]
        set key $type,$w,$nf,$up
        if {![info exists made($key)]} {
            set made($key) [variant ${type}_01v8 w $w l 0.15 nf $nf guard 0 topc $up botc $down]
        }
        set lift [expr {$r eq "n" ? 0.155 : 0.18}]
        set lift [expr {$nf > 1 ? 0 : ($up ? $lift : -$lift)}]
        place $made($key) $name $x [expr {$row($r) + $w / 2.0 + $lift}]
        if {[info exists joined([lindex $n 0])]} {
            hline m1 [expr {$row($r) + $w / 2.0}] [expr {$xcol($joined([lindex $n 0])) + 0.22}] [expr {$x - 0.22}] 0.23
        }
        if {$nf == 1} continue

        # source and drain straps, on the 10 nm grid so that Magic keeps the via cuts
        set ysource [expr {$row($r) + round(25 * $w) / 100.0}]
        set ydrain [expr {$row($r) + round(75 * $w) / 100.0}]
        set drains {}
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$x + ($k - $nf / 2.0) * $pitch_finger}]
            via1 $xk [expr {$k % 2 ? $ydrain : $ysource}]
            if {$k % 2} {lappend drains $xk}
        }
        set outer [expr {$nf / 2.0 * $pitch_finger}]
        hline m2 $ysource [expr {$x - $outer - 0.13}] [expr {$x + $outer + 0.13}] 0.32
        lappend drains $spine($right)
        hline m2 $ydrain [expr {[tcl::mathfunc::min {*}$drains] - 0.185}] [expr {[tcl::mathfunc::max {*}$drains] + 0.185}] 0.32
        via2 $spine($right) $ydrain
        lappend spine_ys($right) $ydrain
    }
}

# STUBS AND TRACKS
foreach t $terminals {
    lassign $t chan net x r dy
    set y [expr {$row($r) + $dy}]
    if {[string match rail* $chan]} {
        set yt $yrail($chan)
    } else {
        set yt [track_y $chan $net]
        via1 $x $yt
    }
    vline m1 $x [expr {min($y, $yt) - 0.13}] [expr {max($y, $yt) + 0.13}] 0.23
}
foreach key [array names track] {
    lassign [split $key ,] chan net
    lassign $track($key) r x1 x2
    hline m2 [track_y $chan $net] $x1 $x2 0.32
}

# SPINES
foreach net [array names spine] {
    foreach chan {c0 c1 c2} {
        if {[info exists track($chan,$net)]} {
            via2 $spine($net) [track_y $chan $net]
            lappend spine_ys($net) [track_y $chan $net]
        }
    }
    if {$net in $pins} {lappend spine_ys($net) [expr {$ytop - 0.165}]}
    if {$net eq "ck"} {lappend spine_ys($net) $yjog}
    vline m3 $spine($net) [expr {[tcl::mathfunc::min {*}$spine_ys($net)] - 0.165}] \
        [expr {[tcl::mathfunc::max {*}$spine_ys($net)] + 0.165}] 0.3
}

# ck runs under the channels to the axis and leaves the bottom edge there
hline m3 $yjog 0 $spine(ck) 0.3
vline m3 0 0 [expr {$yjog + 0.15}] 0.3

# RAILS AND WELL
tap ps [expr {-$half_width + 0.3}] [expr {$yrail0 - 0.22}] [expr {$half_width - 0.3}] [expr {$yrail0 + 0.22}]
tap ns [expr {-$half_width + 0.3}] [expr {$yrail2 - 0.22}] [expr {$half_width - 0.3}] [expr {$yrail2 + 0.22}]
rect nwell -$half_width [expr {$yp - 0.6}] $half_width $ytop

# PORTS
port_label vss m1 -1.0 [expr {$yrail0 - 0.2}] 1.0 [expr {$yrail0 + 0.2}]
port_label vddd m1 -1.0 [expr {$yrail2 - 0.2}] 1.0 [expr {$yrail2 + 0.2}]
port_label ck m3 -0.15 0 0.15 0.5
foreach net $pins {
    port_label $net m3 [expr {$spine($net) - 0.15}] [expr {$ytop - 0.5}] [expr {$spine($net) + 0.15}] $ytop
}

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/clock_buffer.gds
quit -noprompt
