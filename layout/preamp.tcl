set root [pwd]
set out $root/build/layout
if {[info exists ::env(PREAMP_STAGE)]} {set stage $::env(PREAMP_STAGE)} else {set stage full}
if {[info exists ::env(PREAMP_OUT)]} {set out $::env(PREAMP_OUT)}
file mkdir $out

drc off
snap internal

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# A via cut between metal n and n+1 at (x, y), with both metals around it
proc via {n x y {w 0.2} {h 0.2} {m 0.42}} {
    set lower [lindex {metal1 metal2 metal3 metal4} [expr {$n - 1}]]
    set upper [lindex {metal2 metal3 metal4 metal5} [expr {$n - 1}]]
    pad $lower $x $y [expr {max($w + 0.1, $m)}] [expr {max($h + 0.1, $m)}]
    pad $upper $x $y [expr {max($w + 0.1, $m)}] [expr {max($h + 0.1, $m)}]
    pad via$n $x $y $w $h
}

set port_order {inp inn pre_en pre_en_b done outp outn nbias vcasc vdda vss}
proc port_label {name layer x y} {
    global port_order
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    set k [lsearch -exact $port_order $name]
    if {$k >= 0} {port make [expr {$k + 1}]}
}

proc descendants {name} {
    set found {}
    foreach child [cellname list children $name] {
        lappend found $child
        foreach more [descendants $child] {lappend found $more}
    }
    lsort -unique $found
}

# Saves beside the GDS, since a path given to save would become the cell's name
proc finish {name} {
    global out
    select top cell
    set here [pwd]
    cd $out
    foreach child [descendants $name] {
        load $child
        save $child
    }
    load $name
    select top cell
    save $name
    gds write $name.gds
    cd $here
}

# KIT NPN CELL
# Magic's own npn13G2 gives GDS that the deck refuses, so the kit's cell is read as it stands.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# NPN ARRAY
# Units on a 5.8 x 6.21 um pitch share their substrate rings. The 8 x 8 core is a
# checkerboard of the two sides, so both centroids sit at the middle, and a ring of
# dummies gives every unit the same neighbours. No unit is turned: Magic loses an
# npn13G2 whose base begins at a slanted edge.
set px 5.8
set py 6.21
set nq 10
set side_line 1.6 ;# collector and base lines, near and far from the unit
set far_line 2.75

proc unit_side {row col} {
    global nq
    if {$row == 0 || $col == 0 || $row == $nq - 1 || $col == $nq - 1} {return d}
    expr {($row + $col) % 2 ? "n" : "p"}
}

proc draw_array {} {
    global px py nq side_line far_line array_box strap_x emit_cols
    for {set row 0} {$row < $nq} {incr row} {
        for {set col 0} {$col < $nq} {incr col} {
            set x [expr {$col * $px}]
            set y [expr {$row * $py}]
            box values ${x}um ${y}um ${x}um ${y}um
            getcell npn13G2 child 0 0 parent ${x}um ${y}um
        }
    }

    # Row lines on metal2 reach the straps on both sides. The near and far lines swap
    # sides from row to row so that both halves get the same stub lengths.
    set xl [expr {-3.35 - 2.5}]
    set xr [expr {($nq - 1) * $px + 3.35 + 2.5}]
    set strap_x [dict create colp [expr {-3.35 - 0.8}] inp [expr {-3.35 - 1.7}] \
                     coln [expr {($nq - 1) * $px + 3.35 + 0.8}] inn [expr {($nq - 1) * $px + 3.35 + 1.7}]]
    for {set row 1} {$row < $nq - 1} {incr row} {
        set y [expr {$row * $py}]
        if {$row % 2} {
            set line [dict create colp $side_line coln $far_line inp -$side_line inn -$far_line]
        } else {
            set line [dict create colp $far_line coln $side_line inp -$far_line inn -$side_line]
        }
        dict for {net offset} $line {
            set yy [expr {$y + $offset}]
            rect metal2 $xl [expr {$yy - 0.2}] $xr [expr {$yy + 0.2}]
            via 2 [dict get $strap_x $net] $yy 0.3 0.2 0.4
        }
        rect metal2 [expr {$px - 0.745}] [expr {$y - 0.4}] [expr {($nq - 2) * $px + 0.745}] [expr {$y + 0.4}]
        for {set col 1} {$col < $nq - 1} {incr col} {
            set x [expr {$col * $px + 0.005}]
            set s [unit_side $row $col]
            set yc [expr {$y + [dict get $line col$s]}]
            set yb [expr {$y + [dict get $line in$s]}]
            rect metal1 [expr {$x - 0.17}] [expr {$y + 1.05}] [expr {$x + 0.17}] $yc
            via 1 $x $yc 0.2 0.2 0.34
            rect metal1 [expr {$x - 0.17}] $yb [expr {$x + 0.17}] [expr {$y - 1.05}]
            via 1 $x $yb 0.2 0.2 0.34
            via 2 [expr {$col * $px}] $y 0.3 0.3 0.5
        }
    }

    # The rows alternate their line order, so the seven row boundaries pair coln with inp
    # four times and colp with inn three times. One more colp line in the bottom dummy row,
    # facing the first row's inn line, evens them and leaves the bases alone.
    set extra_y $far_line
    rect metal2 $xl [expr {$extra_y - 0.2}] $xr [expr {$extra_y + 0.2}]
    via 2 [dict get $strap_x colp] $extra_y 0.3 0.2 0.4

    # Dummies: collector, base and emitter shorted to a substrate contact in the ring below
    for {set row 0} {$row < $nq} {incr row} {
        for {set col 0} {$col < $nq} {incr col} {
            if {[unit_side $row $col] ne "d"} continue
            set x [expr {$col * $px + 0.005}]
            set y [expr {$row * $py}]
            rect metal1 [expr {$x - 0.3}] [expr {$y - 3.05}] [expr {$x + 0.3}] [expr {$y + 1.25}]
            rect psd [expr {$x - 0.4}] [expr {$y - 3.1}] [expr {$x + 0.4}] [expr {$y - 2.66}]
            rect psc [expr {$x - 0.3}] [expr {$y - 3.03}] [expr {$x + 0.3}] [expr {$y - 2.73}]
        }
    }

    # Emitter columns on metal3, one over each column of units
    set ytop [expr {($nq - 1) * $py + 3.78 + 1.0}]
    set emit_cols {}
    for {set col 1} {$col < $nq - 1} {incr col} {
        set x [expr {$col * $px}]
        rect metal3 [expr {$x - 0.25}] [expr {$py - 0.25}] [expr {$x + 0.25}] $ytop
        lappend emit_cols $x
    }

    # Straps
    set ylow [expr {$py - $far_line - 0.2}]
    set yhigh [expr {($nq - 2) * $py + $far_line + 0.2}]
    dict for {net x} $strap_x {
        if {[string match col* $net]} {
            set bottom [expr {$net eq "colp" ? $extra_y - 0.2 : $ylow}]
            rect metal3 [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $ytop
        } else {
            rect metal3 [expr {$x - 0.25}] [expr {-3.33 - 1.0}] [expr {$x + 0.25}] $yhigh
        }
    }
    set array_box [list [expr {$xl}] -3.33 $xr $ytop]
}

# ARRAY ALONE
if {$stage eq "array"} {
    load npn_array
    draw_array
    rect metal4 [expr {$px - 0.25}] [expr {[lindex $array_box 3] - 0.6}] [expr {($nq - 2) * $px + 0.25}] [lindex $array_box 3]
    foreach x $emit_cols {via 3 $x [expr {[lindex $array_box 3] - 0.3}] 0.3 0.3 0.5}
    port_label emit metal4 [expr {$px}] [expr {[lindex $array_box 3] - 0.3}]
    foreach net {colp coln} {port_label $net metal3 [dict get $strap_x $net] [expr {[lindex $array_box 3] - 0.2}]}
    foreach net {inp inn} {port_label $net metal3 [dict get $strap_x $net] -4.2}
    port_label vss metal1 0.005 0
    finish npn_array
    quit -noprompt
}

# LOAD RESISTORS
# Drawn by the kit's PCell, which gives the bends and the EXTBlock that Magic's own rppd lacks
set pcell_gds $out/rppd_load.gds
exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -b -r $root/layout/rppd_pcell.py \
    -rd target=$pcell_gds -rd name=rppd_load -rd width=1u -rd length=95.6u -rd bends=3
gds read $pcell_gds

load preamp
draw_array

# MOS HELPERS
# Each terminal gets a stub into the routing channel: gates on metal2 with a via2 on the
# net's metal3 track, diffusions through via2 and via3 and up on metal4.
# The two sides' tracks are mirrored about emit and kept apart by it, against differential
# coupling. The shield is a second vss track under outn, as vcasc is quiet over outp.
set tracks {shield outn colp emit coln outp vcasc on tail nbias pre_en pre_en_b run run_b done done_b ramp ramp_m1 ramp_m2 vdda vss}
set track_y0 71.0
set track_pitch 1.0
set spans [dict create]
proc track {net} {
    global tracks track_y0 track_pitch
    set k [lsearch -exact $tracks $net]
    if {$k < 0} {error "no track for $net"}
    expr {$track_y0 + $k * $track_pitch}
}

# Each track reaches only as far as its outermost landing
proc touch {net x} {
    global spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

proc stack {x y from to {w 0.2} {h 0.42}} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y 0.2 0.2 0}
    for {set n $from} {$n <= $to} {incr n} {
        pad [lindex {x metal1 metal2 metal3 metal4 metal5} $n] $x $y $w $h
    }
}

set m4_stubs {}
proc mos {name kind w l nf x edge dir nets} {
    global m4_stubs
    set p [expr {$l + 0.38}]
    set hx [expr {$nf * $p / 2.0 + ([string match *pmos $kind] ? 0.77 : 0.15)}]
    set hy [expr {$w / 2.0 + ([string match *pmos $kind] ? 0.62 : 0.37)}]
    set cx [expr {$x + $hx}]
    set cy [expr {$dir eq "up" ? $edge - $w / 2.0 - 0.365 : $edge + $w / 2.0 + 0.365}]
    box values [expr {$cx - $hx}]um [expr {$cy - $hy}]um [expr {$cx - $hx}]um [expr {$cy - $hy}]um
    magic::gencell sg13g2::$kind $name w $w l $l nf $nf m 1
    set gy [expr {$dir eq "up" ? $cy + $w / 2.0 + 0.22 : $cy - $w / 2.0 - 0.22}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$cx + ($k - $nf / 2.0) * $p}]
        set net [dict get $nets [expr {$k % 2 ? "s" : "d"}]]
        stack $sx $cy 2 4 0.2 0.42
        # Widened away from the gate for the metal2 and metal3 minimum areas
        set ox [expr {$k == 0 ? -0.15 : ($k == $nf ? 0.15 : 0.0)}]
        pad metal2 [expr {$sx + $ox}] $cy 0.5 0.42
        pad metal3 [expr {$sx + $ox}] $cy 0.5 0.42
        set ty [track $net]
        touch $net $sx
        rect metal4 [expr {$sx - 0.1}] [expr {min($cy, $ty)}] [expr {$sx + 0.1}] [expr {max($cy, $ty)}]
        lappend m4_stubs [list $sx [expr {min($cy, $ty) - 0.3}] [expr {max($cy, $ty) + 0.3}]]
        stack $sx $ty 3 4 0.2 0.42
    }
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$cx + ($k + 0.5 - $nf / 2.0) * $p}]
        set ty [track [dict get $nets g]]
        touch [dict get $nets g] $gx
        rect metal2 [expr {$gx - 0.1}] [expr {min($gy, $ty)}] [expr {$gx + 0.1}] [expr {max($gy, $ty)}]
        stack $gx $ty 2 3 0.2 0.42
        # The unused gate contact on the far side is too small for the metal2 area rule
        set fy [expr {$dir eq "up" ? $cy - $w / 2.0 - 0.075 - 0.35 : $cy + $w / 2.0 + 0.075 + 0.35}]
        pad metal2 $gx $fy 0.24 0.7
    }
    expr {$cx + $hx}
}

# Metal5 riser from (x, y) into the channel, landing on the net's metal3 track.
# The landing moves sideways, on metal5, off any metal4 stub of the rows that crosses the track.
proc riser {x y net {w 0.6}} {
    global m4_stubs
    set ty [track $net]
    rect metal5 [expr {$x - $w / 2.0}] [expr {min($y, $ty) - 0.3}] [expr {$x + $w / 2.0}] [expr {max($y, $ty) + 0.3}]
    foreach step {0 0.8 -0.8 1.6 -1.6 2.4 -2.4 3.2 -3.2} {
        set lx [expr {$x + $step}]
        set clear 1
        foreach stub $m4_stubs {
            lassign $stub sx y1 y2
            if {abs($sx - $lx) < 0.75 && $ty > $y1 && $ty < $y2} {set clear 0; break}
        }
        if {$clear} break
    }
    if {!$clear} {error "no landing for $net at $x"}
    rect metal5 [expr {min($x, $lx) - 0.3}] [expr {$ty - 0.3}] [expr {max($x, $lx) + 0.3}] [expr {$ty + 0.3}]
    stack $lx $ty 3 5 0.42 0.6
    touch $net $lx
}

# CHANNEL
set xmin -8.5
rect metal2 -7.7 [track shield] -7.5 [track vss]
touch shield -7.6
touch vss -7.6
stack -7.6 [track shield] 2 3 0.42 0.42
stack -7.6 [track vss] 2 3 0.42 0.42

# LOWER ROW
# nmos, gates contacted towards the channel. The cascodes sit side by side in the middle.
set row1_top 69.5
set x -1.0
foreach {name w l nf d g s} {
    xmt 2.0 2.0 4 tail nbias vss
    xmon1 1.0 0.45 1 emit pre_en on
    xmon2 1.0 0.45 1 on run tail
    xmoff1 1.0 0.45 1 vdda pre_en_b tail
    xmoff2 1.0 0.45 1 vdda run_b tail
    xmkp 0.8 8.0 1 colp nbias vss
    xmcp 4.0 0.5 1 outn vcasc colp
    xmcn 4.0 0.5 1 outp vcasc coln
    xmkn 0.8 8.0 1 coln nbias vss
    xmke 0.5 8.0 1 emit nbias vss
    xminvn 0.5 0.45 1 done_b done vss
    xmrn1 1.0 0.45 1 ramp pre_en ramp_m1
    xmrn2 1.0 0.45 1 ramp_m1 done_b ramp_m2
    xmrl 2.0 2.0 4 ramp_m2 nbias vss
    xmrin 0.5 0.45 1 run ramp vss
    xmrbn 0.5 0.45 1 run_b run vss
} {
    set x [expr {[mos $name sg13_hv_nmos $w $l $nf $x $row1_top up [dict create d $d g $g s $s]] + 1.6}]
}
set row1_end $x

# Substrate ties under the lower row, joined to vss at the left end
set tie_y 63.3
rect psd -3.0 [expr {$tie_y - 0.3}] $row1_end [expr {$tie_y + 0.3}]
rect psc -2.9 [expr {$tie_y - 0.15}] [expr {$row1_end - 0.1}] [expr {$tie_y + 0.15}]
rect metal1 -2.9 [expr {$tie_y - 0.2}] [expr {$row1_end - 0.1}] [expr {$tie_y + 0.2}]
via 1 -2.5 $tie_y 0.2 0.2 0.42
rect metal2 -2.6 $tie_y -2.4 [track vss]
stack -2.5 [track vss] 2 3 0.42 0.42
touch vss -2.5

# UPPER ROW
# pmos in one nwell, gates contacted towards the channel, clear of the lower row's stubs
set row2_bot 92.2
set x 85.0
set row2_start $x
foreach {name w l d g s} {
    xmeqc1 1.0 0.45 colp pre_en coln
    xmeqc2 1.0 0.45 colp run coln
    xmeq1 1.0 0.45 outp pre_en outn
    xmeq2 1.0 0.45 outp run outn
    xminvp 1.0 0.45 done_b done vdda
    xmrp1 1.0 0.45 ramp pre_en vdda
    xmrp2 1.0 0.45 ramp done_b vdda
    xmrip 0.5 2.0 run ramp vdda
    xmrbp 1.0 0.45 run_b run vdda
} {
    set x [expr {[mos $name sg13_hv_pmos $w $l 1 $x $row2_bot down [dict create d $d g $g s $s]] + 1.0}]
}
set row2_end $x
set well_top 96.5
rect nwell [expr {$row2_start - 0.5}] [expr {$row2_bot - 0.3}] [expr {$row2_end + 0.5}] $well_top
rect nsd $row2_start [expr {$well_top - 1.6}] $row2_end [expr {$well_top - 0.6}]
rect nsc [expr {$row2_start + 0.2}] [expr {$well_top - 1.25}] [expr {$row2_end - 0.2}] [expr {$well_top - 0.95}]
rect metal1 [expr {$row2_start + 0.1}] [expr {$well_top - 1.35}] [expr {$row2_end - 0.1}] [expr {$well_top - 0.85}]
set tap_x [expr {$row2_end - 0.5}]
via 1 $tap_x [expr {$well_top - 1.1}] 0.2 0.2 0.42
rect metal2 [expr {$tap_x - 0.1}] [track vdda] [expr {$tap_x + 0.1}] [expr {$well_top - 1.1}]
stack $tap_x [track vdda] 2 3 0.42 0.42
touch vdda $tap_x

# ARRAY INTO THE CHANNEL
set bus_y [expr {[lindex $array_box 3] - 0.3}]
rect metal4 [expr {$px - 0.25}] [expr {$bus_y - 0.3}] [expr {($nq - 2) * $px + 0.25}] [expr {$bus_y + 0.3}]
foreach x $emit_cols {via 3 $x $bus_y 0.3 0.3 0.5}
set mid [expr {($nq - 1) * $px / 2.0}]
via 4 $mid $bus_y 0.3 0.3 0.6
riser $mid $bus_y emit
foreach net {colp coln} {
    set x [dict get $strap_x $net]
    stack $x [expr {[lindex $array_box 3] - 0.3}] 3 5 0.5 0.6
    riser $x [expr {[lindex $array_box 3] - 0.3}] $net
}
foreach net {inp inn} {
    set x [dict get $strap_x $net]
    rect metal3 [expr {$x - 0.25}] -18.5 [expr {$x + 0.25}] -4.0
    port_label $net metal3 $x -18.3
}

# LOAD RESISTORS, matched pair under the array
set res_x 95.0
foreach {name y load} {xrlp -11.0 outn xrln -17.0 outp} {
    box values ${res_x}um ${y}um ${res_x}um ${y}um
    getcell rppd_load child 0 0 parent ${res_x}um ${y}um 270
    # Terminal pads sit at the right end after the turn
    foreach {ty net rx} [list [expr {$y + 0.5}] $load [expr {$load eq "outn" ? $res_x + 1.5 : $res_x + 6.5}] \
                             [expr {$y + 4.04}] vdda [expr {$res_x + 4.0}]] {
        rect metal1 [expr {$res_x + 0.15}] [expr {$ty - 0.2}] [expr {$rx + 0.25}] [expr {$ty + 0.2}]
        stack $rx $ty 1 5 0.42 0.6
        riser $rx $ty $net
    }
}

# LOAD AND TIMER CAPACITORS
# Bottom plates to vss on metal5, top plates lifted on TopMetal1 and dropped to metal5.
foreach {name size cx cy top} {xclp 9.2 65.5 45.0 outn xcln 9.2 78.5 45.0 outp xcr 3.0 90.0 45.0 ramp} {
    set half [expr {$size / 2.0 + 0.6}]
    box values [expr {$cx - $half}]um [expr {$cy - $half}]um [expr {$cx - $half}]um [expr {$cy - $half}]um
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    rect metal6 [expr {$cx - 0.9}] [expr {$cy}] [expr {$cx + 0.9}] [expr {$cy + $half + 3.0}]
    pad via5 $cx [expr {$cy + $half + 2.0}] 0.9 0.9
    pad metal5 $cx [expr {$cy + $half + 2.0}] 1.4 1.4
    riser $cx [expr {$cy + $half + 2.0}] $top 1.0
    set vx [expr {$cx - $half + 0.35}]
    riser $vx [expr {$cy + $half - 0.5}] vss 0.7
}

# PORTS
# outp, outn and done leave at the top for the latch, mirrored about the array's axis
set top_y 97.9
foreach {net x} [list outn [expr {$mid - 4.0}] outp [expr {$mid + 4.0}] done 10.0] {
    riser $x $top_y $net
    port_label $net metal5 $x [expr {$top_y - 0.3}]
}
foreach net {pre_en pre_en_b nbias vcasc vdda vss} {
    port_label $net metal3 [expr {$xmin + 0.2}] [track $net]
    touch $net $xmin
}

# Each pair of tracks gets the same length, so that both sides carry the same wiring load
foreach {one two} {colp coln outp outn} {
    lassign [dict get $spans $one] a b
    lassign [dict get $spans $two] c d
    foreach net [list $one $two] {dict set spans $net [list [expr {min($a, $c)}] [expr {max($b, $d)}]]}
}
foreach net $tracks {
    set y [track $net]
    lassign [dict get $spans $net] a b
    rect metal3 [expr {$a - 0.35}] [expr {$y - 0.2}] [expr {$b + 0.35}] [expr {$y + 0.2}]
}

finish preamp
quit -noprompt
