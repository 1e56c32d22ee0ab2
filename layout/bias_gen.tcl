drc off
units microns
snap internal
cellname rename (UNNAMED) bias_gen

# HELPERS
source layout/helpers.tcl

# DEVICES
# The halves and the cascode are the array's sizes in the generator's orientation, as in array_core.
array set mos {}
foreach {key type w l} {
    half nfet_01v8 2 0.7    cascode nfet_01v8 4 0.5    tail nfet_01v8 2 1
    pd pfet_01v8_lvt 16 2   po pfet_01v8_lvt 16.25 2
} {
    set mos($key) [list [variant $type w $w l $l nf 1 guard 0 topc 1 botc 0] [string range $type 0 3] $w $l]
}

set terminals {}   ;# channel net x y

proc half_width {l} {expr {$l / 2.0 + 0.415}}

# A row from a list of {name key lnet gnet rnet} or {tap width net ?height?}, from x to the right. Source
# and drain drop in metal1 to the channel below, the gate rises to the channel above.
proc row {items x ybot below above kind} {
    foreach item $items {
        if {[lindex $item 0] eq "tap"} {
            lassign $item - width net height
            if {$height eq ""} {set height 0.8}
            tap $kind [expr {$x + 0.2}] [expr {$ybot + 0.1}] [expr {$x + 0.2 + $width}] [expr {$ybot + 0.1 + $height}]
            lappend ::terminals [list $below $net [expr {$x + 0.2 + $width / 2.0}] [expr {$ybot + 0.5}]]
            set x [expr {$x + $width + 0.4}]
            continue
        }
        lassign $item name key lnet gnet rnet
        lassign $::mos($key) def type w l
        set lift [expr {$type eq "nfet" ? 0.155 : 0.18}]
        set pad [expr {$type eq "nfet" ? 0.275 : 0.32}]
        set x [expr {$x + 0.25 + [half_width $l]}]
        place $def $name $x [expr {$ybot + $lift + $w / 2.0}]
        set c [expr {$l / 2.0 + 0.145}]
        lappend ::terminals [list $below $lnet [expr {$x - $c}] [expr {$ybot + 0.1}]]
        lappend ::terminals [list $below $rnet [expr {$x + $c}] [expr {$ybot + 0.1}]]
        lappend ::terminals [list $above $gnet $x [expr {$ybot + $w + $pad}]]
        set x [expr {$x + [half_width $l] + 0.25}]
    }
    return $x
}

# CHANNELS
# A channel is a list of rows of metal2, each a list of nets whose spans must not overlap. A net
# in more than one channel joins on a metal3 spine.
set pitch 0.5
array set channel_y {}
array set channel_rows {}
array set spine {}

proc draw_channels {} {
    # stubs, with a check that no two nets' stubs meet
    array set xs {}
    set stubs {}
    foreach t $::terminals {
        lassign $t chan net x y
        set yt [row_y $chan $net]
        set y1 [expr {min($y, $yt) - 0.13}]
        set y2 [expr {max($y, $yt) + 0.13}]
        foreach s $stubs {
            lassign $s other ox oy1 oy2
            if {$other ne $net && abs($ox - $x) < 0.55 && $y1 < $oy2 + 0.2 && $oy1 < $y2 + 0.2} {
                error "stubs of $net and $other meet at x = $x"
            }
        }
        lappend stubs [list $net $x $y1 $y2]
        vline m1 $x $y1 $y2 0.23
        via1 $x $yt
        lappend xs($chan,$net) $x
    }

    # spines
    array set ends {}
    foreach {net x} [array get ::spine] {
        foreach chan [array names ::channel_rows] {
            if {[info exists xs($chan,$net)]} {
                lappend xs($chan,$net) $x
                via2 $x [row_y $chan $net]
                lappend ends($net) [row_y $chan $net]
            }
        }
        set ys $ends($net)
        vline m3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}] 0.3
    }

    # tracks, with a check that no two nets of a row overlap
    foreach chan [array names ::channel_rows] {
        foreach r $::channel_rows($chan) {
            set spans {}
            foreach net $r {
                set sorted [lsort -real $xs($chan,$net)]
                set x1 [expr {[lindex $sorted 0] - 0.13}]
                set x2 [expr {[lindex $sorted end] + 0.13}]
                foreach s $spans {
                    lassign $s other o1 o2
                    if {$x1 < $o2 + 0.3 && $o1 < $x2 + 0.3} {error "rows of $net and $other overlap in $chan"}
                }
                lappend spans [list $net $x1 $x2]
                set yt [row_y $chan $net]
                hline m2 $yt $x1 $x2 0.2
                # close pads are joined at full pad height, so no notch is left between them
                foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
                    if {$b - $a < 0.8} {rect m2 $a [expr {$yt - 0.16}] $b [expr {$yt + 0.16}]}
                }
            }
        }
    }
}

# FLOORPLAN (um)
# From the bottom: channel c0, the nmos row, channel c1, the lvt pmos row in its n-well, channel
# c3 for the mirror gates. Both resistors stand right of the pmos row on the substrate, their
# iref ends down in c1 and their other ends joined to the vbn and vbc spines beside them.
set c0_top [channel c0 0.3 {{vss} {nsrc nmir} {vtail vbn npd}}]
set ynrow [expr {$c0_top + 0.6}]
# The nmos gates take the lower rows of c1 and the pmos drains the upper ones, so stubs from
# the two rows only meet on iref and vtail.
set c1_top [channel c1 [expr {$ynrow + 4.9}] {{vbn} {vbc} {iref} {vtail} {npd} {vdda}}]
set yprow [expr {$c1_top + 0.9}]
channel c3 [expr {$yprow + 17.15}] {{npd}}

# NMOS ROW
# The two halves of each branch sit either side of its cascode, which keeps their drain track short.
set nrow {
    {tap 0.44 vss}
    {xtail tail vss vtail vtail}
    {xsrc_a half vss vbn nsrc}
    {xcas cascode nsrc iref vbn}
    {xsrc_b half nsrc vbn vss}
    {xmir_a half vss vbn nmir}
    {xmirc cascode nmir vbc npd}
    {xmir_b half nmir vbn vss}
    {tap 0.44 vss}
}
set xright [row $nrow 0 $ynrow c0 c1 ps]

# PMOS ROW
set prow {
    {tap 0.44 vdda 16}
    {xpd pd npd npd vdda}
    {xpo po vdda npd vtail}
    {tap 0.44 vdda 16}
}
set pend [row $prow 0 $yprow c1 c3 ns]
rect nwell -0.3 [expr {$yprow - 0.6}] [expr {$pend + 0.3}] [expr {$yprow + 16.25 + 0.9}]

# RESISTORS
# The generator centres a res_high_po on its origin, with a contact head 2.1 um long at each end.
set yres [expr {$c1_top + 0.5}]
foreach {name l x net} {xrc 11 10.8 vbn xrf 20 13.6 vbc} {
    set def [variant res_high_po_0p35 w 0.35 l $l guard 0]
    set yc [expr {$yres + $l / 2.0 + 2.05}]
    place $def $name $x $yc
    lappend terminals [list c1 iref $x [expr {$yc - $l / 2.0 - 1.0}]]
    set yhead [expr {$yc + $l / 2.0 + 1.0}]
    channel $name $yhead [list $net]
    lappend terminals [list $name $net $x $yhead]
    set spine($net) [expr {$x + 0.8}]
}
set ytop [expr {$yres + 24.4}]   ;# just above the upper head of xrf

# SPINES
set spine(vtail) 2.65   ;# on the drain of xtail
set spine(npd) 12.4     ;# on the drain of xmirc

draw_channels

# SUBSTRATE TAP
# A strip down the right edge holds the substrate beside the resistors and meets vss in c0.
set xtap [expr {$xright - 0.64}]
tap ps $xtap [row_y c0 vss] [expr {$xtap + 0.44}] $ytop

# PORTS
port_label iref m2 7.0 [expr {[row_y c1 iref] - 0.1}] 8.0 [expr {[row_y c1 iref] + 0.1}]
port_label vbn m3 [expr {$spine(vbn) - 0.15}] [row_y c1 vbn] [expr {$spine(vbn) + 0.15}] [row_y c1 iref]
port_label vbc m3 [expr {$spine(vbc) - 0.15}] [row_y c1 vbc] [expr {$spine(vbc) + 0.15}] [row_y c1 iref]
port_label vtail m2 3.0 [expr {[row_y c1 vtail] - 0.1}] 4.0 [expr {[row_y c1 vtail] + 0.1}]
port_label vdda m2 1.0 [expr {[row_y c1 vdda] - 0.1}] 2.0 [expr {[row_y c1 vdda] + 0.1}]
port_label vss m2 1.0 [expr {[row_y c0 vss] - 0.1}] 2.0 [expr {[row_y c0 vss] + 0.1}]

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/bias_gen.gds
quit -noprompt
