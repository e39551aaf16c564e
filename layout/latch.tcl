# DRAWING HELPERS
# Coordinates are in um, with x = 0 on the axis of symmetry of each cell.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

set pitch 0.55 ;# routing track pitch in both channels
set ox 0.0
set oy 0.0

proc snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    global ox oy
    box [snap [expr {$x1 + $ox}]]um [snap [expr {$y1 + $oy}]]um \
        [snap [expr {$x2 + $ox}]]um [snap [expr {$y2 + $oy}]]um
    paint $layer
}

proc reset_cell {name xoff} {
    global tracks glev slev ybot ytop goff ox oy
    load $name
    select top cell
    erase *
    set tracks [dict create]
    array unset glev
    array unset slev
    array unset ybot
    array unset ytop
    array unset goff
    set ox $xoff
    set oy 0.0
}

# TRACKS AND SPINES
# A track is a horizontal Metal2 bar of one net at one height. It grows to
# cover every via that lands on it.

proc track_touch {net y x1 x2} {
    global tracks
    set key "$net [snap $y]"
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] a b
        set x1 [expr {min($a, $x1)}]
        set x2 [expr {max($b, $x2)}]
    }
    dict set tracks $key [list $x1 $x2]
}

proc spine {net x {ylow ""} {yhigh ""}} {
    global tracks
    set ys {}
    dict for {key span} $tracks {
        lassign $key n y
        if {$n ne $net} continue
        lappend ys $y
        track_touch $net $y [expr {$x - 0.15}] [expr {$x + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    if {$ylow ne ""} {set y1 $ylow}
    if {$yhigh ne ""} {set y2 $yhigh}
    rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Give each track of one net of a differential pair the mirror image of its
# partner's span in the same channel, so that both carry the same wire.
proc balance {pnet nnet} {
    global tracks
    foreach {key span} $tracks {
        lassign $key n y
        if {$n ne $pnet} continue
        set best ""
        foreach {k2 s2} $tracks {
            lassign $k2 n2 y2
            if {$n2 eq $nnet && abs($y2 - $y) < 0.6 && ($best eq "" || abs($y2 - $y) < abs([lindex $best 0] - $y))} {
                set best [list $y2 $s2]
            }
        }
        if {$best eq ""} continue
        lassign $best y2 s2
        lassign $span a b
        lassign $s2 c d
        set pspan [list [expr {min($a, -$d)}] [expr {max($b, -$c)}]]
        set nspan [list [expr {min($c, -$b)}] [expr {max($d, -$a)}]]
        if {[span_free $pnet $y $pspan] && [span_free $nnet $y2 $nspan]} {
            dict set tracks $key $pspan
            dict set tracks [list $nnet $y2] $nspan
        } else {
            puts "balance: $pnet/$nnet at $y left as drawn"
        }
    }
}

proc span_free {net y span} {
    global tracks
    lassign $span a b
    dict for {key s} $tracks {
        lassign $key n y2
        if {$n eq $net || abs($y2 - $y) > 0.5} continue
        lassign $s c d
        if {$c < $b + 0.51 && $d > $a - 0.51} {return 0}
    }
    return 1
}

proc draw_tracks {} {
    global tracks
    dict for {key span} $tracks {
        lassign $key n y
        lassign $span x1 x2
        if {$x2 - $x1 < 0.5} {
            set xm [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$xm - 0.25}]
            set x2 [expr {$xm + 0.25}]
        }
        rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
}

# lowest track of a net
proc track_y {net} {
    global tracks
    set ys {}
    dict for {key span} $tracks {
        lassign $key n y
        if {$n eq $net} {lappend ys $y}
    }
    return [tcl::mathfunc::min {*}$ys]
}

# TRANSISTOR ROWS
# Every row has its gate contacts below the diffusion, on levels counted
# downwards, and its source and drain straps rising into the channel above.

proc layers {kind} {
    switch $kind {
        nhv {return {hvndiff hvndc}}
        phv {return {hvpdiff hvpdc}}
        nlv {return {ndiff ndc}}
        plv {return {pdiff pdc}}
    }
}

proc levels {arr row} {
    upvar #0 $arr a
    set n 0
    foreach key [array names a "$row,*"] {
        set n [expr {max($n, $a($key) + 1)}]
    }
    return $n
}

# ybot of a row whose gate levels sit above the given height
proc place_row {row ybelow widest} {
    global ybot ytop pitch
    set ng [levels glev $row]
    set ybot($row) [expr {$ybelow + $pitch + ($ng - 1) * $pitch + [gate_offset $row]}]
    set ytop($row) [expr {$ybot($row) + $widest}]
    return $ybot($row)
}

# height of the highest strap track above a row
proc row_ceiling {row} {
    global ytop pitch
    set ns [levels slev $row]
    return [expr {$ytop($row) + 0.45 + ($ns - 1) * $pitch}]
}

# Short gates get a taller Metal1 pad, which has to sit lower.
proc gate_offset {row} {
    global goff
    if {[info exists goff($row)]} {return $goff($row)}
    return 0.22
}

proc gate_y {row level} {
    global ybot pitch
    return [expr {$ybot($row) - [gate_offset $row] - $level * $pitch}]
}

proc strap_y {row level} {
    global ytop pitch
    return [expr {$ytop($row) + 0.45 + $level * $pitch}]
}

# Diffusions under 0.3 um get a contact pad at each strap (dogbone), which
# moves the straps out by 0.03 um from the gate.
proc mos_row {row kind islands} {
    global glev slev ybot
    lassign [layers $kind] diff dc
    set y0 $ybot($row)
    foreach island $islands {
        lassign $island x0 w lengths cols gates
        set n [llength $gates]
        set dogbone [expr {$w < 0.3}]
        set space [expr {$dogbone ? 0.44 : 0.38}]
        if {[llength $lengths] == 1} {set lengths [lrepeat $n $lengths]}
        set xs [list $x0]
        for {set i 0} {$i < $n} {incr i} {
            lappend xs [expr {[lindex $xs end] + [lindex $lengths $i] + $space}]
        }
        rect $diff [expr {$x0 - 0.15}] $y0 [expr {[lindex $xs end] + 0.15}] [expr {$y0 + $w}]
        set ym [expr {$y0 + $w / 2.0}]
        if {$dogbone} {
            foreach xc $xs {
                rect $diff [expr {$xc - 0.15}] [expr {$ym - 0.15}] [expr {$xc + 0.15}] [expr {$ym + 0.15}]
            }
        }

        # Gates
        for {set i 0} {$i < $n} {incr i} {
            set l [lindex $lengths $i]
            set g [lindex $gates $i]
            set xf [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            set yc [gate_y $row $glev($row,$g)]
            rect poly [expr {$xf - $l / 2.0}] [expr {$yc - 0.15}] [expr {$xf + $l / 2.0}] [expr {$y0 + $w + 0.18}]
            if {$l < 0.3} {
                rect poly [expr {$xf - 0.15}] [expr {$yc - 0.15}] [expr {$xf + 0.15}] [expr {$yc + 0.15}]
            }
            set hp [expr {max($l / 2.0 - 0.07, 0.08)}]
            if {$dogbone} {set hp [expr {min($hp, 0.3)}]}
            set hm [expr {$hp + 0.05}]
            set hh [expr {max(0.11, ceil(0.0451 / (2.0 * $hm) * 200.0) / 200.0)}]
            rect metal1 [expr {$xf - $hm}] [expr {$yc - $hh}] [expr {$xf + $hm}] [expr {$yc + $hh}]
            rect pc [expr {$xf - $hp}] [expr {$yc - 0.08}] [expr {$xf + $hp}] [expr {$yc + 0.08}]
            set hv [expr {max($hp, 0.1)}]
            rect via1 [expr {$xf - $hv}] [expr {$yc - 0.1}] [expr {$xf + $hv}] [expr {$yc + 0.1}]
            track_touch $g $yc [expr {$xf - $hv}] [expr {$xf + $hv}]
        }

        # Source and drain straps
        foreach xc $xs net $cols {
            if {$dogbone} {
                set c1 [expr {$ym - 0.08}]
                set c2 [expr {$ym + 0.08}]
            } else {
                set c1 [expr {$y0 + 0.07}]
                set c2 [expr {$y0 + $w - 0.07}]
            }
            set m2 $c2
            if {[info exists slev($row,$net)]} {
                set ys [strap_y $row $slev($row,$net)]
                set m2 [expr {$ys + 0.15}]
                rect via1 [expr {$xc - 0.1}] [expr {$ys - 0.1}] [expr {$xc + 0.1}] [expr {$ys + 0.1}]
                track_touch $net $ys [expr {$xc - 0.1}] [expr {$xc + 0.1}]
            }
            rect metal1 [expr {$xc - 0.13}] $c1 [expr {$xc + 0.13}] $m2
            rect $dc [expr {$xc - 0.08}] $c1 [expr {$xc + 0.08}] $c2
        }
    }
}

# Substrate and well ties: a diffusion bar with Metal1 and a Metal2 rail.
proc tie_bar {kind net x1 x2 yc h} {
    if {$kind eq "p"} {
        set diff hvpsd; set con hvpsc
    } elseif {$kind eq "n"} {
        set diff hvnsd; set con hvnsc
    } elseif {$kind eq "plv"} {
        set diff psd; set con psc
    } else {
        set diff nsd; set con nsc
    }
    set hh [expr {$h / 2.0}]
    rect $diff $x1 [expr {$yc - $hh}] $x2 [expr {$yc + $hh}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$yc - $hh + 0.07}] [expr {$x2 - 0.02}] [expr {$yc + $hh - 0.07}]
    rect $con [expr {$x1 + 0.07}] [expr {$yc - $hh + 0.07}] [expr {$x2 - 0.07}] [expr {$yc + $hh - 0.07}]
    for {set x [expr {$x1 + 0.8}]} {$x < $x2 - 0.5} {set x [expr {$x + 1.5}]} {
        rect via1 [expr {$x - 0.1}] [expr {$yc - 0.1}] [expr {$x + 0.1}] [expr {$yc + 0.1}]
    }
    track_touch $net $yc [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]
}

proc pin {name layer x1 y1 x2 y2 index} {
    global ox oy
    box [snap [expr {$x1 + $ox}]]um [snap [expr {$y1 + $oy}]]um \
        [snap [expr {$x2 + $ox}]]um [snap [expr {$y2 + $oy}]]um
    paint $layer
    label $name c $layer
    port make $index
}

# Magic keeps no MASKHINTS_THKOX in a saved .mag, so the thick-oxide marker is
# left to grow from the sg13_hv diffusions; sg13_lv devices are kept well away.
proc finish {name} {
    global out
    draw_tracks
    select top cell
    drc catchup
    puts "$name: magic drc errors [drc list count total]"
    set here [pwd]
    cd $out
    save $name
    gds write $name.gds
    cd $here
    puts "$name: [box values]"
}

# LATCH
# StrongARM from the tail up: limiter, clock switch, input pair, cross-coupled
# NMOS, output inverters and done NAND, then the PMOS rows under the well.
# The left half carries the p side (inp, xp, regp), the right half mirrors it.

reset_cell latch 7.3

# gate levels under each row, strap levels above it
array set glev {
    lim,nbias 0
    ck,lat 0
    in,inp 0 in,inn 1 in,src 2
    nx,regn 0 nx,regp 1 nx,xp 2 nx,xn 2
    ni,regp 0 ni,regn 0 ni,outp 0 ni,outn 0 ni,regp_b 1 ni,regn_b 1
    pi,regp 0 pi,regn 0 pi,outp 0 pi,outn 0 pi,regp_b 1 pi,regn_b 1
    px,regp 0 px,regn 1 px,vdda 2
    rs,lat 0
}
array set slev {
    lim,vss 0 lim,lim 1
    ck,src 0 ck,lim 1
    in,xp 0 in,src 1 in,xn 2
    nx,xp 0 nx,xn 0 nx,regp 1 nx,regn 1
    ni,vss 0 ni,regp_b 1 ni,outp 1 ni,done 1 ni,outn 1 ni,regn_b 1
    pi,vdda 0 pi,regp_b 1 pi,outp 1 pi,done 1 pi,outn 1 pi,regn_b 1
    px,regp 0 px,regn 0 px,vdda 1
    rs,vdda 0 rs,xp 1 rs,xn 1 rs,regp 2 rs,regn 2
}

# Substrate ties along the bottom edge
set y_sub 0.5
tie_bar p vss -7.1 7.1 $y_sub 0.36

# Tail limiter, eight 4u/1u fingers sharing vss (m=8 in the schematic)
place_row lim $y_sub 4.0
mos_row lim nhv {
    {-5.52 4.0 1.0 {vss lim vss lim vss lim vss lim vss} {nbias nbias nbias nbias nbias nbias nbias nbias}}
}

# Clock switch split in two 2u fingers about the axis
place_row ck [row_ceiling lim] 2.0
mos_row ck nhv {
    {-0.83 2.0 0.45 {src lim src} {lat lat}}
}

# Input pair as AABBBBAA fingers on one diffusion: common centroid for both
# devices, with the shared source between every pair of fingers. The end
# dummies are wholly on src, since LVS drops a dummy only when all its
# terminals are on one net.
place_row in [row_ceiling ck] 4.0
mos_row in nhv {
    {-4.9 4.0 0.6 {src src xp src xn src xn src xp src src} {src inp inp inn inn inn inn inp inp src}}
}

# Cross-coupled NMOS as AA and BB mirrored about the axis, in two diffusions
# since their sources differ. Each device's drain is the diffusion shared by
# its two fingers, and each diffusion ends in dummies wholly on its source.
# One empty track under its gates keeps the lowest gate bar off the input
# row's xn strap.
place_row nx [expr {[row_ceiling in] + $pitch}] 2.0
mos_row nx nhv {
    {-4.52 2.0 0.6 {xp xp regp xp xp} {xp regn regn xp}}
    {0.6 2.0 0.6 {xn xn regn xn xn} {xn regp regp xn}}
}

# Output inverters and the NAND pull-down chain
place_row ni [row_ceiling nx] 1.0
mos_row ni nhv {
    {-4.0 1.0 0.45 {regp_b vss outp} {regp regp_b}}
    {-0.83 1.0 0.45 {done dmid vss} {outp outn}}
    {2.34 1.0 0.45 {outn vss regn_b} {regn_b regn}}
}

# PMOS rows in one well
set y_ceiling_n [row_ceiling ni]
place_row pi [expr {$y_ceiling_n + 0.4}] 2.0
mos_row pi phv {
    {-4.0 2.0 0.45 {regp_b vdda outp} {regp regp_b}}
    {-0.83 1.0 0.45 {vdda done vdda} {outp outn}}
    {2.34 2.0 0.45 {outn vdda regn_b} {regn_b regn}}
}

# Cross-coupled PMOS as AABB on one diffusion around shared vdda, each
# drain shared by its device's two fingers, with dummies on vdda at both ends
place_row px [row_ceiling pi] 2.0
mos_row px phv {
    {-2.94 2.0 0.6 {vdda vdda regp vdda regn vdda vdda} {vdda regn regn regp regp vdda}}
}

# Reset switches, mirrored about the axis
place_row rs [row_ceiling px] 1.0
mos_row rs phv {
    {-2.6 1.0 0.45 {xp vdda regp} {lat lat}}
    {0.94 1.0 0.45 {regn vdda xn} {lat lat}}
}

# Well ties along the top edge; a tie is drawn 1 um wide for the deck's ntap rule.
set y_well [expr {[row_ceiling rs] + 0.15 + 0.3 + 0.5}]
tie_bar n vdda -6.6 6.6 $y_well 1.0
set y_top [expr {$y_well + 0.5 + 0.62}]
set y_nwell [expr {$ybot(pi) - 0.22 - $pitch - 0.4}]
rect nwell -7.22 $y_nwell 7.22 $y_top

# Substrate ties up both sides, so that no NMOS is far from one (LU.b)
foreach side {-1 1} {
    set xa [expr {$side * 6.7}]
    set xb [expr {$side * 7.1}]
    set xl [expr {min($xa, $xb)}]
    set xr [expr {max($xa, $xb)}]
    set yb [expr {$y_sub - 0.18}]
    set yt [expr {$y_nwell - 0.7}]
    rect hvpsd $xl $yb $xr $yt
    rect metal1 [expr {$xl + 0.05}] [expr {$yb + 0.02}] [expr {$xr - 0.05}] [expr {$yt - 0.02}]
    rect hvpsc [expr {$xl + 0.07}] [expr {$yb + 0.07}] [expr {$xr - 0.07}] [expr {$yt - 0.07}]
}

# Vertical connections
spine vss -6.2
spine vss 6.2
spine vdda -6.2
spine vdda 6.2
spine lat -5.6
spine regp_b -5.0
spine regn_b 5.0
spine regp -4.4
spine regn 4.4
spine xp -3.6
spine xn 3.6
spine src -1.6
spine lim 1.6
spine outp -2.0 "" $y_top
spine outn 2.0 "" $y_top
spine done 0.9 "" $y_top
spine inp -0.4 0.0
spine inn 0.4 0.0
foreach pair {{regp regn} {xp xn} {regp_b regn_b} {outp outn}} {
    balance {*}$pair
}

# Pins, in the schematic's port order
track_touch nbias [track_y nbias] -7.0 0.0
track_touch lat [track_y lat] -7.0 0.0
pin inp metal3 -0.55 0.0 -0.25 0.3 1
pin inn metal3 0.25 0.0 0.55 0.3 2
set y_lat [track_y lat]
pin lat metal2 -7.0 [expr {$y_lat - 0.15}] -6.7 [expr {$y_lat + 0.15}] 3
pin outp metal3 -2.15 [expr {$y_top - 0.3}] -1.85 $y_top 4
pin outn metal3 1.85 [expr {$y_top - 0.3}] 2.15 $y_top 5
pin done metal3 0.75 [expr {$y_top - 0.3}] 1.05 $y_top 6
set y_nbias [track_y nbias]
pin nbias metal2 -7.0 [expr {$y_nbias - 0.15}] -6.7 [expr {$y_nbias + 0.15}] 7
pin vdda metal2 -6.3 [expr {$y_well - 0.15}] -6.0 [expr {$y_well + 0.15}] 8
pin vss metal2 -6.3 [expr {$y_sub - 0.15}] -6.0 [expr {$y_sub + 0.15}] 9

finish latch
set heights [dict create latch $y_top latch_lat [track_y lat] latch_nbias [track_y nbias]]

# DOWN SHIFTER
# The sg13_hv pull-downs sit at the bottom next to the substrate ties, the
# sg13_lv inverter NMOS above them, and the sg13_lv PMOS in a vdd well at the
# top. The p side (inp, hp, outp) is on the left.

reset_cell down_shifter 3.6

array set glev {
    dn,inp 0 dn,inn 0
    on,hp 0 on,hn 0
    up,hn 0 up,hp 1
    op,hp 0 op,hn 0
}
array set slev {
    dn,vss 0 dn,hp 1 dn,hn 1
    on,vss 0 on,outp 1 on,outn 1
    up,vdd 0 up,hp 1 up,hn 1
    op,vdd 0 op,outp 1 op,outn 1
}
array set goff {on 0.3 op 0.3}

set y_sub 0.5
tie_bar p vss -3.4 3.4 $y_sub 0.36

# sg13_hv pull-downs sharing vss
place_row dn $y_sub 0.5
mos_row dn nhv {
    {-0.83 0.5 0.45 {hp vss hn} {inp inn}}
}

# sg13_lv inverter NMOS sharing vss, a wider channel from the thick oxide
place_row on [expr {[row_ceiling dn] + 0.6}] 0.3
mos_row on nlv {
    {-0.51 0.3 0.13 {outp vss outn} {hp hn}}
}

# Long-L cross-coupled PMOS around shared vdd
set y_ceiling_n [row_ceiling on]
place_row up [expr {$y_ceiling_n + 0.3}] 0.15
mos_row up plv {
    {-1.44 0.15 1.0 {hp vdd hn} {hn hp}}
}

place_row op [row_ceiling up] 0.6
mos_row op plv {
    {-0.51 0.6 0.13 {outp vdd outn} {hp hn}}
}

# Well tie along the top edge, 1 um wide for the deck's ntap rule
set y_well [expr {[row_ceiling op] + 0.15 + 0.3 + 0.5}]
tie_bar nlv vdd -3.3 3.3 $y_well 1.0
set y_top [expr {$y_well + 0.5 + 0.31}]
set y_nwell [expr {$ybot(up) - [gate_offset up] - 2 * $pitch - 0.3}]
rect nwell -3.6 $y_nwell 3.6 $y_top

# Vertical connections
spine vss -3.0
spine vss 3.0
spine vdd -3.0
spine vdd 3.0
spine hp -2.3
spine hn 2.3
spine outp -1.1 "" $y_top
spine outn 1.1 "" $y_top
spine inp -0.9 0.0
spine inn 0.9 0.0

# Pins, in the schematic's port order; vdda has no device here and is a
# bare pin so that the cell keeps the port.
pin inp metal3 -1.05 0.0 -0.75 0.3 1
pin inn metal3 0.75 0.0 1.05 0.3 2
pin outp metal3 -1.25 [expr {$y_top - 0.3}] -0.95 $y_top 3
pin outn metal3 0.95 [expr {$y_top - 0.3}] 1.25 $y_top 4
pin vdd metal2 -2.7 [expr {$y_well - 0.15}] -2.4 [expr {$y_well + 0.15}] 5
pin vdda metal3 -0.15 [expr {$y_top - 0.6}] 0.15 $y_top 6
pin vss metal2 -2.7 [expr {$y_sub - 0.15}] -2.4 [expr {$y_sub + 0.15}] 7

finish down_shifter
dict set heights down_shifter $y_top

# Cell heights and pin rows for the level above
set file [open [file join $out latch_pins.tcl] w]
puts $file [list set cell_heights $heights]
close $file
