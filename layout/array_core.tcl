drc off
units microns
snap internal
cellname rename (UNNAMED) array_core

# FLOORPLAN (um)
set units 63
set slices 65
set pitch 3.0
set x0 4.8
set width 201.6
set offset 0.295                  ;# upper halves right of the column centre, lower halves left
set yrail {0.3 7.1 13.9 37.93}   ;# ptap rails: bottom, between the source rows, top, under the cascodes
set ydummy_low 2.4
set ylow 5.5
set yup 8.7
set ydummy_up 11.8
set ytrack 14.63
set track_pitch 0.36
set ycascode 42.53                 ;# top edge of every cascode's diffusion
set ywell {43.33 51.43}
set ytap_n {43.85 50.9}
set yswitch {49.83 48.23 46.63 45.03}  ;# rows of the outp, outn, cala and calb switches
set ytop 51.93
set decap_l 2.6                   ;# MIM length of the bias decoupling, same in scripts/gen_array_netlists.py
set decap_count 6

# HELPERS
source layout/helpers.tcl

proc via12 {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc column {c} {expr {$::x0 + $c * $::pitch}}

# The generator puts the gate at the origin in x, the diffusion 0.155 um below it in y (nfet, gate
# contact on top only), and the source and drain contacts L/2 + 0.145 um either side of the gate.
proc contact_offset {l} {expr {$l / 2.0 + 0.145}}

# DEVICES
set half [mos nfet 2 0.7]
set lsb1 [mos nfet 2.17 0.7]
set cascode_unit [mos nfet 4 0.5]
set cascode_lsb1 [mos nfet 1 0.5]
set cascode_lsb2 [mos nfet 2 0.5]
set switch [mos pfet 1 0.15]
set sd_source [contact_offset 0.7]
set sd_cascode [contact_offset 0.5]

# SOURCE ROWS
# Half a of cell k sits in column k of the upper row and half b, turned by 180 degrees, in column
# 64-k of the lower row, so both halves are point-symmetric about the centre of the array.
set upper {}
set lower {}
for {set c 0} {$c < $slices} {incr c} {
    if {$c < $units} {lappend upper [list xsa$c $half ns$c vss]} \
    elseif {$c == 63} {lappend upper [list xs63a $lsb1 ns63 nx63]} \
    else {lappend upper [list xs64 $half ns64 vss]}
    if {$c == 0} {lappend lower [list xdum138 $half vss vss]} \
    elseif {$c == 1} {lappend lower [list xs63b $lsb1 nx63 vss]} \
    else {lappend lower [list xsb[expr {$slices - 1 - $c}] $half ns[expr {$slices - 1 - $c}] vss]}
}

set dummy 0
for {set c -1} {$c <= $slices} {incr c} {
    set x [column $c]
    place $half xdum$dummy [expr {$x + $offset}] [expr {$ydummy_up + 0.155}]
    incr dummy
    place $half xdum$dummy [expr {$x - $offset}] [expr {$ydummy_low - 0.155}] 180
    incr dummy
    # gate, drain and source of each dummy joined to the outer rail
    rect m1 [expr {$x + $offset - 0.61}] [expr {$ydummy_up + 0.8}] [expr {$x + $offset + 0.61}] [lindex $yrail 2]
    rect m1 [expr {$x - $offset - 0.61}] [lindex $yrail 0] [expr {$x - $offset + 0.61}] [expr {$ydummy_low - 0.8}]
}

for {set c -1} {$c <= $slices} {incr c} {
    set x [column $c]
    set xu [expr {$x + $offset}]
    set xl [expr {$x - $offset}]
    if {$c < 0 || $c == $slices} {
        set top [list xdum$dummy $half vss vss]
        incr dummy
        set bottom [list xdum$dummy $half vss vss]
        incr dummy
    } else {
        set top [lindex $upper $c]
        set bottom [lindex $lower $c]
    }

    # upper half, drain on the right
    lassign $top name def drain source
    place $def $name $xu [expr {$yup + 0.155}]
    if {$source eq "vss"} {
        rect m1 [expr {$xu - $sd_source - 0.115}] [lindex $yrail 1] [expr {$xu - $sd_source + 0.115}] [expr {$yup - 0.9}]
    }
    if {$drain eq "vss"} {
        rect m1 [expr {$xu - 0.61}] [expr {$yup + 0.8}] [expr {$xu + 0.61}] [expr {$yup + 1.39}]
    }

    # lower half, drain on the left
    lassign $bottom name def drain source
    place $def $name $xl [expr {$ylow - 0.155}] 180
    rect m1 [expr {$xl + $sd_source - 0.115}] [expr {$ylow + 0.9}] [expr {$xl + $sd_source + 0.115}] [lindex $yrail 1]
    if {$drain eq "vss"} {
        rect m1 [expr {$xl - 0.61}] [expr {$ylow - 1.39}] [expr {$xl + 0.61}] [expr {$ylow - 0.8}]
    }
}

# VBN STRAPS
# The straps sit on the gate contacts of the 2.17 um devices, which lie 0.085 um further out.
set strap_up [list [expr {$yup + 1.245}] [expr {$yup + 1.475}]]
set strap_low [list [expr {$ylow - 1.475}] [expr {$ylow - 1.245}]]
set xjoin [expr {[column 64] + 1.5}]
rect m1 [expr {[column 0] + $offset - 0.33}] [lindex $strap_up 0] [expr {$xjoin + 0.16}] [lindex $strap_up 1]
rect m1 [expr {[column 1] - $offset - 0.33}] [lindex $strap_low 0] [expr {$xjoin + 0.16}] [lindex $strap_low 1]
set yjoin_up [expr {$yup + 1.36}]
set yjoin_low [expr {$ylow - 1.36}]
via1 $xjoin $yjoin_up
via1 $xjoin $yjoin_low
vline m2 $xjoin $yjoin_low $yjoin_up 0.26
port_label vbn m1 [expr {[column 32] - 0.5}] [lindex $strap_up 0] [expr {[column 32] + 0.5}] [lindex $strap_up 1]

# VSS GRID
foreach y $yrail {
    tap ps 0.08 [expr {$y - 0.22}] [expr {$width - 0.08}] [expr {$y + 0.22}]
}
foreach x [list 0.3 [expr {$width - 0.3}]] {
    foreach y1 [lrange $yrail 0 2] y2 [lrange $yrail 1 3] {
        tap ps [expr {$x - 0.22}] [expr {$y1 + 0.22}] [expr {$x + 0.22}] [expr {$y2 - 0.22}]
    }
}
for {set c -1} {$c < 64} {incr c} {
    set x [expr {[column $c] + 1.5}]
    vline m2 $x 0 [expr {[lindex $yrail 3] + 0.3}] 0.4
    foreach y $yrail {via1 $x $y}
}
port_label vss m1 0 0 1.0 0.6

# CASCODES
for {set c 0} {$c < $slices} {incr c} {
    set x [column $c]
    set def [lindex [list $cascode_unit $cascode_lsb1 $cascode_lsb2] [expr {$c < $units ? 0 : $c - 62}]]
    set w [lindex {4 1 2} [expr {$c < $units ? 0 : $c - 62}]]
    place $def xc$c [expr {$x + $offset + $sd_source - $sd_cascode}] [expr {$ycascode - $w / 2.0 + 0.155}]
}
set strap [list [expr {$ycascode + 0.16}] [expr {$ycascode + 0.39}]]
rect m1 [expr {[column 0] + $sd_cascode - 0.23}] [lindex $strap 0] [expr {[column 64] + $sd_cascode + 0.23}] [lindex $strap 1]
port_label vbc m1 [expr {[column 32]}] [lindex $strap 0] [expr {[column 32] + 0.8}] [lindex $strap 1]

# NS TRACKS
# Track k joins the cascode and half a of cell k (stub in column k) to half b (stub in column 64-k).
# Track 63 carries nx63 between the two series halves of the 1-LSB cell.
set ydrain_up [expr {$yup + 0.6}]
set ydrain_low [expr {$ylow + 0.6}]
proc track_y {t} {expr {$::ytrack + $t * $::track_pitch}}

# stubs from the cascodes through the channel to half a
for {set c 0} {$c < $slices} {incr c} {
    set x [expr {[column $c] + $offset + $sd_source}]
    set w [lindex {4 1 2} [expr {$c < $units ? 0 : $c - 62}]]
    set ysource [expr {$ycascode - $w + 0.3}]
    via1 $x $ydrain_up
    via1 $x $ysource
    vline m2 $x $ydrain_up $ysource 0.26
    if {$c < $units} {via1 $x [track_y $c]}
}

# stubs from half b up to its track
for {set c 1} {$c < $slices} {incr c} {
    set x [expr {[column $c] - $offset - $sd_source}]
    set t [expr {$c == 1 ? 63 : $slices - 1 - $c}]
    via1 $x $ydrain_low
    via1 $x [track_y $t]
    vline m2 $x $ydrain_low [track_y $t] 0.26
}

# source of xs63a up to nx63
set x [expr {[column 63] + $offset - $sd_source}]
via1 $x $ydrain_up
via1 $x [track_y 63]
vline m2 $x $ydrain_up [track_y 63] 0.26

# tracks
for {set k 0} {$k < 64} {incr k} {
    if {$k < $units} {
        set xa [expr {[column $k] + $offset + $sd_source}]
        set xb [expr {[column [expr {$slices - 1 - $k}]] - $offset - $sd_source}]
    } else {
        set xa [expr {[column 63] + $offset - $sd_source}]
        set xb [expr {[column 1] - $offset - $sd_source}]
    }
    hline m1 [track_y $k] [expr {min($xa, $xb) - 0.16}] [expr {max($xa, $xb) + 0.16}] 0.16
}

# SWITCH QUADS
# Rows from the top: outp, outn, cala, calb. Each pfet lies on its side with the drain strip on
# top. The outp and outn switches have their gates on the right, the cal switches on the left,
# and the rows are shifted so that the four gate lines of a column never cross a landing.
set lines {outp outn cala calb}
set gates {gp gn ga gb}
set shift {0 0.45 0 -0.45}
set side {1 1 -1 -1}
set source_x {-0.43 0.6 0.43 -0.6}
set xleft [expr {[column 0] - 2.0}]
set xright [expr {[column 64] + 2.0}]

rect nwell [expr {$xleft - 0.3}] [lindex $ywell 0] [expr {$xright + 0.3}] [lindex $ywell 1]
foreach y $ytap_n {
    tap ns [expr {$xleft}] [expr {$y - 0.22}] $xright [expr {$y + 0.22}]
}
foreach x [list [expr {$xleft + 0.15}] [expr {$xright - 0.15}]] {
    vline m1 $x [lindex $ytap_n 0] [lindex $ytap_n 1] 0.3
}
port_label vdda m1 $xleft [expr {[lindex $ytap_n 0] - 0.3}] [expr {$xleft + 1.0}] [expr {[lindex $ytap_n 0] + 0.3}]

for {set r 0} {$r < 4} {incr r} {
    set y [lindex $yswitch $r]
    hline m3 $y $xleft $xright 1.0
    port_label [lindex $lines $r] m3 $xleft [expr {$y - 0.5}] [expr {$xleft + 1.0}] [expr {$y + 0.5}]
}

for {set c 0} {$c < $slices} {incr c} {
    set x [column $c]
    set ydrain [expr {$ycascode - 0.3}]
    via1 $x $ydrain
    vline m2 $x $ydrain [expr {[lindex $yswitch 0] + 0.22}] 0.26
    port_label d$c m2 [expr {$x - 0.13}] [expr {$ycascode + 0.5}] [expr {$x + 0.13}] [expr {$ycascode + 0.7}]

    for {set r 0} {$r < 4} {incr r} {
        set y [lindex $yswitch $r]
        set s [expr {$x + [lindex $shift $r]}]
        set dir [lindex $side $r]
        # on its side the pfet's diffusion centre lies 0.18 um from its origin, the gate contact 0.82 um
        set gate [lindex $gates $r]
        place $switch x[string map {gp wp gn wn ga wa gb wb} $gate]$c [expr {$s + 0.18 * $dir}] $y \
            [expr {$dir > 0 ? 90 : 270}]
        via1 $x [expr {$y + 0.22}]
        via12 [expr {$x + [lindex $source_x $r]}] [expr {$y - 0.22}]
        set xg [expr {$s + 0.82 * $dir}]
        via1 $xg $y
        if {$r >= 2 && $c >= $units} {
            # cal gates of the binary cells tied to vdda
            via1 $xg [lindex $ytap_n 1]
            vline m2 $xg [expr {$y - 0.16}] [expr {[lindex $ytap_n 1] + 0.16}] 0.2
        } else {
            vline m2 $xg [expr {$y - 0.16}] $ytop 0.2
            port_label $gate$c m2 [expr {$xg - 0.1}] [expr {$ytop - 0.3}] [expr {$xg + 0.1}] $ytop
        }
    }
}

# BIAS DECOUPLING
# Two rows of MIM capacitors over the source rows, vbn below and vbc above. The
# top plates join on a metal4 bus along the outer edge of each row. The bottom plates go to vss
# in the gap between the rows, which is wide enough for the via stacks to keep 1.34 um from capm.
set decap [variant cap_mim_m3_1 w 30 l $decap_l]
set decap_pitch 33.0
set xdecap 16.43
set ydecap_a [expr {1.44 + $decap_l / 2.0}]
set ydecap_b [expr {$ydecap_a + $decap_l + 3.4}]
set ygap [expr {$ydecap_a + $decap_l / 2.0 + 1.7}]
set xbus_end 199.8
foreach prefix {xdn xdc} y [list $ydecap_a $ydecap_b] side {-1 1} {
    set ybus [expr {$y + $side * ($decap_l / 2.0 + 0.8)}]
    for {set k 0} {$k < $decap_count} {incr k} {
        set x [expr {$xdecap + $k * $decap_pitch}]
        place $decap $prefix$k $x $y
        rect m4 [expr {$x - 15.0}] [expr {$y + $side * ($decap_l / 2.0 - 0.4)}] [expr {$x + 13.5}] $ybus
    }
    hline m4 $ybus [expr {$xdecap - 15.0}] $xbus_end 0.7
}

# bottom plates: each pair's contact strips joined across the gap, down to the nearest vss line
for {set k 0} {$k < $decap_count} {incr k} {
    set x [expr {$xdecap + $k * $decap_pitch + 15.67}]
    vline m4 $x [expr {$ydecap_a + $decap_l / 2.0}] [expr {$ydecap_b - $decap_l / 2.0}] 0.48
    set xgrid [expr {[column [expr {min(63, round(($x - 1.5 - $x0) / $pitch))}]] + 1.5}]
    via3 $x $ygap
    hline m3 $ygap [expr {min($x, $xgrid) - 0.3}] [expr {max($x, $xgrid) + 0.3}] 0.6
    via2 $xgrid $ygap
}

# vbn: up from the bus to the strap join at the right end
set yvbn_stack [expr {([lindex $yrail 1] + $yjoin_up) / 2.0}]
rect m3 [expr {$xjoin - 0.3}] [expr {$yvbn_stack - 0.3}] [expr {$xjoin + 0.3}] [expr {$yvbn_stack + 0.3}]
via2 $xjoin $yvbn_stack
via3 $xjoin $yvbn_stack
vline m4 $xjoin [expr {$ydecap_a - $decap_l / 2.0 - 1.1}] [expr {$yvbn_stack + 0.23}] 0.6

# vbc: the cascode strap runs on to a stack past the last column
set xvbc_stack 199.5
set yvbc_stack [expr {[lindex $strap 0] + 0.115}]
rect m1 [expr {[column 64] + $sd_cascode + 0.2}] [lindex $strap 0] [expr {$xvbc_stack + 0.16}] [lindex $strap 1]
rect m3 [expr {$xvbc_stack - 0.3}] [expr {$yvbc_stack - 0.3}] [expr {$xvbc_stack + 0.3}] [expr {$yvbc_stack + 0.3}]
via1 $xvbc_stack $yvbc_stack
via2 $xvbc_stack $yvbc_stack
via3 $xvbc_stack $yvbc_stack
vline m4 $xvbc_stack [expr {$yvbc_stack - 0.23}] [expr {$ydecap_b + $decap_l / 2.0 + 1.1}] 0.6

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/array_core.gds
quit -noprompt
