drc off
units microns
snap internal
cellname rename (UNNAMED) comparator

# HELPERS
source layout/helpers.tcl

# DEVICE ROWS
# Every transistor is one finger from the generator, gate contact on top. Its two source and drain
# strips drop in metal1 to a channel of metal2 rows below the device row, and its gate rises in
# metal1 to a channel above it. Nets that reach more than one channel join on a metal3 spine.
array set mos {}
foreach {key type w l} {
    n_pair nfet 6 2      n_tail nfet 2 1      n_in nfet 2 0.5      n_sm0 nfet 1 0.5
    n_1 nfet 1 0.15      n_042 nfet 0.42 0.15
    p_4 pfet 4 0.5       p_1 pfet 1 0.15      p_2 pfet 2 0.15      p_084 pfet 0.84 0.15
    p_042 pfet 0.42 0.5
} {
    set mos($key) [list [variant ${type}_01v8 w $w l $l nf 1 guard 0 topc 1 botc 0] $type $w $l]
}

set terminals {}   ;# channel net x y_from

proc half_width {l} {expr {$l / 2.0 + 0.415}}

# device centred at x with its diffusion bottom at ybot
proc device {name key x ybot below above lnet gnet rnet} {
    lassign $::mos($key) def type w l
    set lift [expr {$type eq "nfet" ? 0.155 : 0.18}]
    set pad [expr {$type eq "nfet" ? 0.275 : 0.32}]
    place $def $name $x [expr {$ybot + $lift + $w / 2.0}]
    set c [expr {$l / 2.0 + 0.145}]
    lappend ::terminals [list $below $lnet [expr {$x - $c}] [expr {$ybot + 0.1}]]
    lappend ::terminals [list $below $rnet [expr {$x + $c}] [expr {$ybot + 0.1}]]
    lappend ::terminals [list $above $gnet $x [expr {$ybot + $w + $pad}]]
}

# a row from a list of {name key lnet gnet rnet} or {tap width net}, from x to the right
proc row {items x ybot below above kind} {
    foreach item $items {
        if {[lindex $item 0] eq "tap"} {
            set width [lindex $item 1]
            tap $kind [expr {$x + 0.2}] [expr {$ybot + 0.1}] [expr {$x + 0.2 + $width}] [expr {$ybot + 0.9}]
            lappend ::terminals [list $below [lindex $item 2] [expr {$x + 0.2 + $width / 2.0}] [expr {$ybot + 0.5}]]
            set x [expr {$x + $width + 0.4}]
            continue
        }
        lassign $item name key lnet gnet rnet
        set l [lindex $::mos($key) 3]
        set half [half_width $l]
        set x [expr {$x + 0.25 + $half}]
        device $name $key $x $ybot $below $above $lnet $gnet $rnet
        set x [expr {$x + $half + 0.25}]
    }
    return $x
}

proc row_width {items} {
    set width 0
    foreach item $items {
        if {[lindex $item 0] eq "tap"} {
            set width [expr {$width + [lindex $item 1] + 0.4}]
        } else {
            set width [expr {$width + 2 * [half_width [lindex $::mos([lindex $item 1]) 3]] + 0.5}]
        }
    }
    return $width
}

# A half row is listed from the axis outward, each device with the names of its left and right
# twins and the nets of the left one. The right twin takes the mirrored nets.
set twin {dp dn dn dp xn xp xp xn yn yp yp yn latn latp latp latn prep pren pren prep}
proc halves {items} {
    set left {}
    set right {}
    foreach item $items {
        if {[lindex $item 0] eq "tap"} {
            set left [linsert $left 0 $item]
            lappend right $item
            continue
        }
        lassign $item names key lnet gnet rnet
        set left [linsert $left 0 [list [lindex $names 0] $key $lnet $gnet $rnet]]
        lappend right [list [lindex $names 1] $key [string map $::twin $rnet] \
            [string map $::twin $gnet] [string map $::twin $lnet]]
    }
    return [list $left $right]
}

# CHANNELS
# A spine is keyed by its net, or by NET/PART where one net has two spines, and reaches every
# channel where its net has a row, or only those that spine_channels lists.
# A channel is a list of rows of metal2, each row a list of nets whose spans must not overlap.
# A row "-" is a vss shield across the block, put on both sides of the regenerating nodes so that
# xp and xn see the same neighbours.
set pitch 0.5
array set channel_y {}
array set channel_rows {}
array set spine {}
array set spine_ends {}
array set spine_channels {}

# extra track ends: ring joins and other fixed points, as channel net x
set track_ends {}

proc draw_channels {} {
    # metal1 stubs and vias from each terminal
    array set xs {}
    foreach t $::terminals {
        lassign $t chan net x y
        set yt [row_y $chan $net]
        vline m1 $x [expr {min($y, $yt) - 0.13}] [expr {max($y, $yt) + 0.13}] 0.23
        via1 $x $yt
        lappend xs($chan,$net) $x
    }
    foreach e $::track_ends {
        lassign $e chan net x
        lappend xs($chan,$net) $x
    }
    foreach {key x} [array get ::spine] {
        set net [lindex [split $key /] 0]
        foreach chan [array names ::channel_rows] {
            if {[info exists ::spine_channels($key)] && [lsearch -exact $::spine_channels($key) $chan] < 0} {
                continue
            }
            if {[info exists xs($chan,$net)]} {
                lappend xs($chan,$net) $x
                via2 $x [row_y $chan $net]
                lappend ::spine_ends($key) [row_y $chan $net]
            }
        }
    }

    # close pads of one net on a row are joined at full pad height, so no notch is left between them
    foreach key [array names xs] {
        lassign [split $key ,] chan net
        set sorted [lsort -real $xs($key)]
        set yt [row_y $chan $net]
        foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
            if {$b - $a < 0.8 && $b > $a} {rect m2 $a [expr {$yt - 0.16}] $b [expr {$yt + 0.16}]}
        }
    }

    # tracks, with a check that no two nets of a row overlap
    foreach chan [array names ::channel_rows] {
        set i 0
        foreach r $::channel_rows($chan) {
            set y [expr {$::channel_y($chan) + $i * $::pitch}]
            incr i
            if {$r eq "-"} {
                hline m2 $y [expr {-$::xring_vss - 0.35}] [expr {$::xring_vss + 0.35}] 0.2
                via1 [expr {-$::xring_vss - 0.2}] $y
                via1 [expr {$::xring_vss + 0.2}] $y
                continue
            }
            set spans {}
            foreach net $r {
                if {![info exists xs($chan,$net)]} {error "net $net has a row but no terminal in $chan"}
                set x1 [expr {[tcl::mathfunc::min {*}$xs($chan,$net)] - 0.13}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs($chan,$net)] + 0.13}]
                foreach s $spans {
                    lassign $s other o1 o2
                    if {$x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} {error "rows of $net and $other overlap in $chan"}
                }
                lappend spans [list $net $x1 $x2]
                hline m2 [row_y $chan $net] $x1 $x2 0.2
            }
        }
    }
}

proc draw_spines {} {
    set used {}
    foreach {net x} [array get ::spine] {
        foreach u $used {
            if {abs($u - $x) < 0.7} {error "spine of $net too close to another at $u"}
        }
        lappend used $x
        set ys $::spine_ends($net)
        vline m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}] 0.3
    }
}

# FLOORPLAN (um)
# The block is mirror-symmetric about x = 0 except the clock buffer at the left end of the latch
# rows and the NAND latch at the right end.
set xring_vss 35.0                 ;# inner edge of the ptap ring
set xring_vdda 36.0                ;# inner edge of the metal2 vdda ring
set yring_vdda 0.0
set yring_vss 1.0

# LATCH BAND
set nhalf {
    {{xsm1a xsm2a} n_in dp prep stail}
    {{xsm1b xsm2b} n_in dp prep stail}
    {{xsm1c xsm2c} n_in dp prep stail}
    {{xsm1d xsm2d} n_in dp prep stail}
    {{xsm3 xsm4} n_in xn xp dp}
    {tap 0.44 vss}
    {{xsb3n xsb1n} n_1 yn xn vss}
    {{xsb4n xsb2n} n_042 latn yn vss}
    {tap 0.44 vss}
}
set phalf {
    {{xsm9 xsm10} p_1 dp clki vdda}
    {{xsm8 xsm7} p_1 xn clki vdda}
    {{xsm5 xsm6} p_4 xn xp vdda}
    {tap 0.44 vdda}
    {{xsb3p xsb1p} p_042 yn xn vdda}
    {{xsb4p xsb2p} p_084 latn yn vdda}
    {tap 0.44 vdda}
}
set nclock {
    {tap 0.44 vss}
    {xci1n n_042 clkb comp_clk vss}
    {xci2n n_1 clki clkb vss}
}
set nlatch {
    {xhn1 n_1 q latn hs}
    {xhn2 n_1 hs qb vss}
    {xhn3 n_1 qb latp hr}
    {xhn4 n_1 hr q vss}
    {tap 0.44 vss}
}
set pclock {
    {tap 0.44 vdda}
    {xci1p p_084 clkb comp_clk vdda}
    {xci2p p_2 clki clkb vdda}
}
set platch {
    {xhp1 p_1 q latn vdda}
    {xhp2 p_1 q qb vdda}
    {xhp3 p_1 qb latp vdda}
    {xhp4 p_1 qb q vdda}
    {tap 0.44 vdda}
}

# channel C0 below the nfets, C1 above them, C2 below the pfets, C3 above them
set c0 2.0
set c0_top [channel c0 $c0 {{vss} {stail} {dp dn} {xn xp} {yn yp} {latn latp} {clkb hs} {clki hr} {q} {qb}}]
set ynrow [expr {$c0_top + 0.6}]
set c1 [expr {$ynrow + 2.0 + 0.9}]
set c1_top [channel c1 $c1 {{prep pren} {-} {xp} {xn} {-} {yn yp} {clki} {clkb} {comp_clk} {latn} {latp} {qb} {q}}]
set c2 [expr {$c1_top + 0.8}]
set c2_top [channel c2 $c2 {{vdda} {dp dn} {xn xp} {yn yp} {latn latp} {clkb} {clki} {q} {qb}}]
set yprow [expr {$c2_top + 0.9}]
set c3 [expr {$yprow + 4.0 + 0.9}]
set c3_top [channel c3 $c3 {{clki} {-} {xn} {xp} {-} {yn yp} {clkb} {comp_clk} {latn} {latp} {qb} {q}}]

lassign [halves $nhalf] nleft nright
set ncore [concat $nleft [list {xsm0 n_sm0 stail clki vss}] $nright]
set ncore_width [row_width $ncore]
set x [expr {-$ncore_width / 2.0}]
row $ncore $x $ynrow c0 c1 ps
row $nclock [expr {$x - [row_width $nclock]}] $ynrow c0 c1 ps
row $nlatch [expr {$x + $ncore_width}] $ynrow c0 c1 ps

lassign [halves $phalf] pleft pright
set pcore [concat $pleft [list {tap 0.44 vdda}] $pright]
set pcore_width [row_width $pcore]
set x [expr {-$pcore_width / 2.0}]
row $pcore $x $yprow c2 c3 ns
set pstart [expr {$x - [row_width $pclock]}]
row $pclock $pstart $yprow c2 c3 ns
set pend [row $platch [expr {$x + $pcore_width}] $yprow c2 c3 ns]
rect nwell [expr {$pstart - 0.3}] [expr {$yprow - 0.6}] [expr {$pend + 0.3}] [expr {$yprow + 4.0 + 0.9}]

# latch spines, left side and its mirror
foreach {net x} {xn -9.6 dp -10.4 yn -11.2 latn -12.0} {
    set spine($net) $x
    set spine([string map $twin $net]) [expr {-$x}]
}
set spine(clkb) -15.0
set spine(clki) -15.8
set spine(comp_clk) -16.6
set spine(q) 15.8
set spine(qb) 16.6

set band_top [expr {$c3_top + 0.8}]

# PREAMP BAND
# Sixteen fingers of the pair in the order ABBAABBA T ABBAABBA (A = xpm1, B = xpm2, T the tail),
# so both devices have their centroid on the tail, with one dummy finger at each end.
set p0 [expr {$band_top + 0.4}]
set p0_top [channel p0 $p0 {{vss} {pvss} {prep} {pren} {ptail}}]
set ypair [expr {$p0_top + 0.6}]
set p1 [expr {$ypair + 6.0 + 0.9}]
set p1_top [channel p1 $p1 {{vtail} {calb} {cala} {vss}}]

set group {A B B A A B B A}
set finger_pitch 3.33
set tap_gap 1.3
set nets_a {ptail calb pren}
set nets_b {ptail cala prep}
set inner [expr {[half_width 1] + 0.5 + $tap_gap + 1.415}]
proc finger_offset {j} {
    expr {$::inner + $j * $::finger_pitch + ($j >= 4 ? $::tap_gap : 0)}
}
for {set j 0} {$j < 8} {incr j} {
    set which [lindex $group $j]
    set nets [expr {$which eq "A" ? $nets_a : $nets_b}]
    set name [expr {$which eq "A" ? "xpm1" : "xpm2"}]
    device ${name}l$j n_pair [expr {-[finger_offset $j]}] $ypair p0 p1 {*}$nets
    device ${name}r$j n_pair [finger_offset $j] $ypair p0 p1 {*}$nets
}
set xdummy [expr {[finger_offset 7] + $finger_pitch}]
device xpd0 n_pair [expr {-$xdummy}] $ypair p0 p1 vss vss vss
device xpd1 n_pair $xdummy $ypair p0 p1 vss vss vss

# ptaps beside the tail and between the quads, mirrored
foreach x [list [expr {[half_width 1] + 0.5 + $tap_gap / 2.0}] [expr {[finger_offset 3] + 1.415 + 0.25 + $tap_gap / 2.0}]] {
    foreach side {-1 1} {
        set xt [expr {$side * $x}]
        tap ps [expr {$xt - 0.22}] [expr {$ypair + 0.1}] [expr {$xt + 0.22}] [expr {$ypair + 5.9}]
        lappend terminals [list p0 vss $xt [expr {$ypair + 0.5}]]
    }
}
device xpm3 n_tail 0 $ypair p0 p1 pvss vtail ptail

# dummy and vss rows end on the ring
foreach chan {c0 p0 p1} {
    lappend track_ends [list $chan vss [expr {-$xring_vss - 0.2}]] [list $chan vss [expr {$xring_vss + 0.2}]]
}
lappend track_ends [list c2 vdda [expr {-$xring_vdda - 0.2}]] [list c2 vdda [expr {$xring_vdda + 0.2}]]
lappend track_ends [list p1 vtail -1.0] [list p1 vtail 1.0]

# The clock and the NAND latch inputs cross the latch on rows that span the same width on both
# sides of the axis, so every spine of xp, xn, dp and dn crosses them alike.
foreach chan {c1 c3} reach {19.0 14.5} {
    lappend track_ends [list $chan clki [expr {-$spine(clki)}]]
    foreach net {latn latp} {
        lappend track_ends [list $chan $net -$reach] [list $chan $net $reach]
    }
}

# CAPACITORS
set ycap [expr {$p1_top + 1.2}]
set cap [variant cap_mim_m3_1 w 14 l 14]
set xcap 11.6
set ycap_mid [expr {$ycap + 7.2}]
place $cap xpc1 [expr {-$xcap}] $ycap_mid
place $cap xpc2 $xcap $ycap_mid

# RESISTOR BAND
# From the left: dummy, the two halves of xpr2, dummy, xra, xrb, dummy, the two halves of xpr1,
# dummy. Every resistor has its vdda end at the top, where one star point feeds all four.
set yres [expr {$ycap + 14.4 + 1.5}]
set res_wide [variant res_high_po_2p85 w 2.85 l 86.4 guard 0]
set res_narrow [variant res_high_po_1p41 w 1.41 l 80 guard 0]
set ywide [expr {$yres + 45.48}]
set ynarrow [expr {$yres + 90.7 - 42.05}]
place $res_wide xra -2.125 $ywide
place $res_wide xrb 2.125 $ywide
place $res_wide xrd0 -6.375 $ywide
place $res_wide xrd1 6.375 $ywide
foreach side {-1 1} part {b a} {
    set name [expr {$side < 0 ? "xpr2" : "xpr1"}]
    place $res_narrow ${name}a [expr {$side * 9.905}] $ynarrow
    place $res_narrow ${name}b [expr {$side * 12.715}] $ynarrow
    place $res_narrow xprd$part [expr {$side * 15.525}] $ynarrow
}

set ytop_pad [expr {$yres + 89.7}]
set ybottom_pad [expr {$yres + 1.9}]
set yvss_res [expr {$yres + 0.6}]

# series joint of each preamp load at the bottom
foreach side {-1 1} {
    rect m1 [expr {$side * 9.905}] [expr {$ynarrow - 42.05}] [expr {$side * 12.715}] [expr {$ynarrow - 39.945}]
}

# dummies shorted and tied to the vss line under the band
foreach x {-15.525 -6.375 6.375 15.525} {
    set ytop [expr {abs($x) > 10 ? $ynarrow + 41.0 : $ywide + 44.2}]
    vline m1 $x $yvss_res $ytop 0.6
    via1 $x $yvss_res
}
hline m2 $yvss_res [expr {-$xring_vss - 0.3}] [expr {$xring_vss + 0.3}] 0.3
via1 [expr {-$xring_vss - 0.2}] $yvss_res
via1 [expr {$xring_vss + 0.2}] $yvss_res

# VDDA STAR
set ystar [expr {$yres + 91.4}]
via1 -2.125 $ytop_pad
via1 2.125 $ytop_pad
hline m2 $ytop_pad -2.125 2.125 0.3
foreach side {-1 1} {
    set x [expr {$side * 9.905}]
    via1 $x $ytop_pad
    vline m2 $x $ytop_pad $ystar 0.3
}
hline m2 $ystar -9.905 9.905 0.3

# CAL LINES
# Both lines drop from the bottom of their loads to the lower of the two gate rows, so their
# routes are mirror images of equal length.
set ycal_end [row_y p1 calb]
foreach net {cala calb} x {-2.125 2.125} {
    via1 $x $ybottom_pad
    via2 $x $ybottom_pad
    vline m3 $x [expr {$ycal_end - 0.165}] [expr {$ybottom_pad + 0.165}] 0.3
    via2 $x [row_y p1 $net]
    lappend track_ends [list p1 $net $x]
    port_label $net m3 [expr {$x - 0.15}] [expr {$ybottom_pad - 1.5}] [expr {$x + 0.15}] [expr {$ybottom_pad - 1.0}]
}

# PREAMP OUTPUTS
# prep on the left, pren on the right. An outer spine joins the load, the capacitor's top plate
# and the pair's drains. An inner spine takes each output from the drain row down to the latch's
# gates inside the mirrored part of the latch rows, since a route past the clock buffer or the
# NAND latch couples one side to a clock and the other to q.
foreach net {prep pren} side {-1 1} {
    set xs [expr {$side * 21.1}]
    set spine($net) $xs
    set spine_channels($net) {p0}
    set spine($net/latch) [expr {$side * 6.6}]
    set spine_channels($net/latch) {p0 c1}
    set x [expr {$side * 12.715}]
    via1 $x $ytop_pad
    via2 $xs $ytop_pad
    hline m2 $ytop_pad $x $xs 0.3
    lappend spine_ends($net) $ytop_pad
    set yplate [expr {$ycap_mid + 7.8}]
    rect m4 [expr {$side * 8.0}] [expr {$ycap_mid + 6.0}] [expr {$side * 12.0}] [expr {$yplate + 0.2}]
    rect m4 [expr {$side * 8.0}] [expr {$yplate - 0.2}] [expr {$xs + $side * 0.23}] [expr {$yplate + 0.2}]
    via3 $xs $yplate
}

# PREAMP VSS STAR
# The tail source and both capacitor bottom plates meet on one short row, which reaches the
# ptap ring only through the spine at x = 0.
foreach side {-1 1} {
    set x [expr {$side * 4.0}]
    vline m3 $x [expr {[row_y p0 pvss] - 0.165}] [expr {$ycap + 0.5}] 0.3
    via2 $x [row_y p0 pvss]
    lappend track_ends [list p0 pvss $x]
}
set spine(pvss) 0.0
lappend spine_ends(pvss) [expr {$yring_vss + 0.22}]

draw_channels
draw_spines

foreach chan {c0 p0 p1} {
    foreach x [list [expr {-$xring_vss - 0.2}] [expr {$xring_vss + 0.2}]] {via1 $x [row_y $chan vss]}
}

# pvss reaches the ring
via1 0 [expr {$yring_vss + 0.22}]
via2 0 [expr {$yring_vss + 0.22}]

# RINGS
set ytop [expr {$ystar + 0.9}]
set yvss_top [expr {$ytop - 0.44}]
tap ps [expr {-$xring_vss - 0.44}] $yring_vss [expr {$xring_vss + 0.44}] [expr {$yring_vss + 0.44}]
tap ps [expr {-$xring_vss - 0.44}] $yvss_top [expr {$xring_vss + 0.44}] [expr {$yvss_top + 0.44}]
foreach x [list [expr {-$xring_vss - 0.44}] $xring_vss] {
    tap ps $x [expr {$yring_vss + 0.44}] [expr {$x + 0.44}] $yvss_top
}
set ytop_ring [expr {$ytop + 0.8}]
rect m2 [expr {-$xring_vdda - 0.5}] $yring_vdda [expr {$xring_vdda + 0.5}] [expr {$yring_vdda + 0.5}]
rect m2 [expr {-$xring_vdda - 0.5}] [expr {$ytop_ring - 0.5}] [expr {$xring_vdda + 0.5}] $ytop_ring
rect m2 [expr {-$xring_vdda - 0.5}] $yring_vdda [expr {-$xring_vdda}] $ytop_ring
rect m2 $xring_vdda $yring_vdda [expr {$xring_vdda + 0.5}] $ytop_ring
vline m2 0 $ytop_pad $ytop_ring 0.3

# PORTS
port_label vdda m2 -1.0 [expr {$ytop_ring - 0.5}] 1.0 $ytop_ring
port_label vss m1 -1.0 [expr {$yring_vss - 0.08}] 1.0 [expr {$yring_vss + 0.52}]
port_label vtail m2 -0.5 [expr {[row_y p1 vtail] - 0.1}] 0.5 [expr {[row_y p1 vtail] + 0.1}]
port_label comp_clk m3 [expr {$spine(comp_clk) - 0.15}] [row_y c1 comp_clk] [expr {$spine(comp_clk) + 0.15}] [row_y c3 comp_clk]
port_label q m3 [expr {$spine(q) - 0.15}] [row_y c0 q] [expr {$spine(q) + 0.15}] [row_y c2 q]

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/comparator.gds
quit -noprompt
