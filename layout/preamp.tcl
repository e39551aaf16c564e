set root [pwd]
set out $root/build/layout
if {[info exists ::env(PREAMP_STAGE)]} {set stage $::env(PREAMP_STAGE)} else {set stage full}
if {[info exists ::env(PREAMP_OUT)]} {set out $::env(PREAMP_OUT)}
file mkdir $out

drc off
snap internal

# DEVICE SIZES
# w, l and fingers in um as the schematic has them. A device with m > 1 is drawn
# as that many fingers, which LVS merges back.
array set size {
    xmt {2.0 2.0 4}
    xmon1 {1.0 0.45 1}
    xmon2 {1.0 0.45 1}
    xmdump {4.0 0.45 1}
    xmkp {0.8 8.0 1}
    xmcp {4.0 0.5 1}
    xmcn {4.0 0.5 1}
    xmkn {0.8 8.0 1}
    xmke {0.5 8.0 1}
    xmhn1 {1.0 0.45 1}
    xmhn2 {1.0 0.45 1}
    xmrn1 {1.0 0.45 1}
    xmrn2 {1.0 0.45 1}
    xmrl {2.0 2.0 4}
    xmrin {0.5 0.45 1}
    xmpkn {1.0 0.45 1}
    xmeqc1 {1.0 0.45 1}
    xmeqc2 {1.0 0.45 1}
    xmeq1 {1.0 0.45 1}
    xmeq2 {1.0 0.45 1}
    xmrsp {1.0 0.45 1}
    xmrsn {1.0 0.45 1}
    xmhp1 {1.0 0.45 1}
    xmhp2 {1.0 0.45 1}
    xmrp1 {1.0 0.45 1}
    xmrp2 {1.0 0.45 1}
    xmrip {0.5 2.0 1}
    xmpkp {1.0 0.45 1}
    xclp 9.2
    xcln 9.2
    xcr 2.4
    xrl {1.0 95.6 3}
}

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

set port_order {inp inn pre_en lat done outp outn nb_tail nb_keep nb_ramp vpark vcasc vdda vss}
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
set ring_x 2.9 ;# shared substrate ring, from a unit's origin
set ring_y 3.33
# Row lines are 0.4 um wide on metal2 and the kit cell's emitter metal2 is 1.85 x 1.555 um,
# both wider than 0.39 um, so each near line keeps the 0.24 um of M2.e from the emitter:
# the near collector line is 0.28 um above it and the near base line 0.265 um below.
set col_lines {1.25 2.45} ;# near and far, above the unit, 1.2 um apart
set base_lines {1.25 2.05} ;# near and far, below it
set spine_x -7.6 ;# vss spine on metal2

# Bases are strapped on the left and collectors on the right, so that no base
# line or strap meets a collector strap. Each line runs to the outer strap of its
# kind, so both nets of a kind cross the other's strap once.
set strap_x [dict create inn -4.15 inp -5.05 \
                 colp [expr {($nq - 1) * $px + 4.15}] coln [expr {($nq - 1) * $px + 5.65}]]
set base_span [list [expr {[dict get $strap_x inp] - 0.4}] [expr {($nq - 2) * $px + 0.5}]]
set col_span [list [expr {$px - 0.5}] [expr {[dict get $strap_x coln] + 0.4}]]
set array_bottom -18.5

proc unit_side {row col} {
    global nq
    if {$row == 0 || $col == 0 || $row == $nq - 1 || $col == $nq - 1} {return d}
    expr {($row + $col) % 2 ? "n" : "p"}
}

proc draw_array {} {
    global px py nq ring_x ring_y col_lines base_lines spine_x strap_x base_span col_span
    global array_box emit_cols array_bottom
    for {set row 0} {$row < $nq} {incr row} {
        for {set col 0} {$col < $nq} {incr col} {
            set x [expr {$col * $px}]
            set y [expr {$row * $py}]
            box values ${x}um ${y}um ${x}um ${y}um
            getcell npn13G2 child 0 0 parent ${x}um ${y}um
        }
    }

    # Substrate ring contacted all round and between every pair of rows and columns
    set xa [expr {-$px + $ring_x}]
    set xb [expr {($nq - 1) * $px + $ring_x}]
    set ya [expr {-$py + $ring_y}]
    set yb [expr {($nq - 1) * $py + $ring_y}]
    for {set col -1} {$col < $nq} {incr col} {
        set x [expr {$col * $px + $ring_x}]
        rect psd [expr {$x - 0.25}] [expr {$ya - 0.25}] [expr {$x + 0.25}] [expr {$yb + 0.25}]
        rect psc [expr {$x - 0.15}] [expr {$ya - 0.15}] [expr {$x + 0.15}] [expr {$yb + 0.15}]
        rect metal1 [expr {$x - 0.2}] [expr {$ya - 0.2}] [expr {$x + 0.2}] [expr {$yb + 0.2}]
    }
    for {set row -1} {$row < $nq} {incr row} {
        set y [expr {$row * $py + $ring_y}]
        rect psd [expr {$xa - 0.25}] [expr {$y - 0.25}] [expr {$xb + 0.25}] [expr {$y + 0.25}]
        rect psc [expr {$xa - 0.15}] [expr {$y - 0.15}] [expr {$xb + 0.15}] [expr {$y + 0.15}]
        rect metal1 [expr {$xa - 0.2}] [expr {$y - 0.2}] [expr {$xb + 0.2}] [expr {$y + 0.2}]
    }

    # Shields on metal2 over the ring between rows, so that every row boundary
    # puts vss between one row's collector lines and the next row's base lines
    for {set row 0} {$row < $nq - 1} {incr row} {
        set y [expr {$row * $py + $ring_y}]
        rect metal2 [expr {$spine_x - 0.1}] [expr {$y - 0.3}] [lindex $col_span 1] [expr {$y + 0.3}]
        for {set col -1} {$col < $nq} {incr col} {
            via 1 [expr {$col * $px + $ring_x}] $y 0.2 0.2 0.34
        }
    }

    # Row lines on metal2. The near and far lines swap from row to row so that
    # both halves get the same stub lengths and the same neighbours.
    for {set row 1} {$row < $nq - 1} {incr row} {
        set y [expr {$row * $py}]
        lassign $col_lines near far
        lassign $base_lines bnear bfar
        if {$row % 2} {
            set line [dict create colp $near coln $far inp -$bnear inn -$bfar]
        } else {
            set line [dict create colp $far coln $near inp -$bfar inn -$bnear]
        }
        dict for {net offset} $line {
            set yy [expr {$y + $offset}]
            lassign [expr {[string match col* $net] ? $col_span : $base_span}] x1 x2
            rect metal2 $x1 [expr {$yy - 0.2}] $x2 [expr {$yy + 0.2}]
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

    # Dummies: collector, base and emitter shorted down to the ring
    for {set row 0} {$row < $nq} {incr row} {
        for {set col 0} {$col < $nq} {incr col} {
            if {[unit_side $row $col] ne "d"} continue
            set x [expr {$col * $px + 0.005}]
            set y [expr {$row * $py}]
            rect metal1 [expr {$x - 0.3}] [expr {$y - 3.05}] [expr {$x + 0.3}] [expr {$y + 1.25}]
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

    # Straps: bases down to the ports, collectors up to the channel
    set base_top [expr {($nq - 2) * $py - [lindex $base_lines 0] + 0.25}]
    set col_bottom [expr {$py + [lindex $col_lines 0] - 0.25}]
    dict for {net x} $strap_x {
        if {[string match col* $net]} {
            rect metal3 [expr {$x - 0.25}] $col_bottom [expr {$x + 0.25}] $ytop
        } else {
            rect metal3 [expr {$x - 0.25}] $array_bottom [expr {$x + 0.25}] $base_top
        }
    }
    set array_box [list [lindex $base_span 0] -3.33 [lindex $col_span 1] $ytop]
}

# ARRAY ALONE
if {$stage eq "array"} {
    load npn_array
    draw_array
    rect metal4 [expr {$px - 0.25}] [expr {[lindex $array_box 3] - 0.6}] [expr {($nq - 2) * $px + 0.25}] [lindex $array_box 3]
    foreach x $emit_cols {via 3 $x [expr {[lindex $array_box 3] - 0.3}] 0.3 0.3 0.5}
    port_label emit metal4 [expr {$px}] [expr {[lindex $array_box 3] - 0.3}]
    foreach net {colp coln} {port_label $net metal3 [dict get $strap_x $net] [expr {[lindex $array_box 3] - 0.2}]}
    foreach net {inp inn} {port_label $net metal3 [dict get $strap_x $net] [expr {$array_bottom + 0.2}]}
    rect metal2 [expr {$spine_x - 0.1}] [expr {$ring_y - 0.3}] [expr {$spine_x + 0.1}] [expr {$ring_y + 1.0}]
    port_label vss metal2 $spine_x [expr {$ring_y + 0.5}]
    finish npn_array
    quit -noprompt
}

# LOAD RESISTORS
# Drawn by the kit's PCell, which gives the bends and the EXTBlock that Magic's own rppd lacks
set pcell_gds $out/rppd_load.gds
lassign $size(xrl) res_w res_l res_bends
exec env KLAYOUT_PATH=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -b -r $root/layout/rppd_pcell.py \
    -rd target=$pcell_gds -rd name=rppd_load -rd width=${res_w}u -rd length=${res_l}u -rd bends=$res_bends
gds read $pcell_gds

load preamp
draw_array

# MOS HELPERS
# Each terminal gets a stub into the routing channel: gates on metal2 with a via2 on the
# net's metal3 track, diffusions through via2 and via3 and up on metal4.
# The two sides' tracks are mirrored about emit and kept apart by it, against differential
# coupling. A vss shield runs under outn over the full span of the outputs, and vcasc,
# which is quiet, over outp just as far. The settle timer's run track, which crosses
# the whole channel, has an empty track (-) on either side to keep its load down.
set tracks {shield outn colp emit coln outp vcasc on tail nb_tail nb_keep pre_en - run - lat done done_b hold_m ramp ramp_m1 ramp_m2 nb_ramp park_g vpark vdda vss}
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
proc mos {name kind x edge dir nets} {
    global m4_stubs size
    lassign $size($name) w l nf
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
# The landing moves sideways, on metal5, off any metal4 stub of the rows that crosses
# the track and off the metal5 of earlier risers.
set m5_rects {}
proc m5_clear {net x1 y1 x2 y2} {
    global m5_rects
    foreach r $m5_rects {
        lassign $r owner a b c d
        if {$owner eq $net} continue
        if {$x1 < $c + 0.25 && $x2 > $a - 0.25 && $y1 < $d + 0.25 && $y2 > $b - 0.25} {return 0}
    }
    return 1
}

proc riser {x y net {w 0.6}} {
    global m4_stubs m5_rects
    set ty [track $net]
    set upright [list [expr {$x - $w / 2.0}] [expr {min($y, $ty) - 0.3}] [expr {$x + $w / 2.0}] [expr {max($y, $ty) + 0.3}]]
    if {![m5_clear $net {*}$upright]} {error "riser for $net at $x meets another"}
    foreach step {0 0.8 -0.8 1.6 -1.6 2.4 -2.4 3.2 -3.2 4.0 -4.0 4.8 -4.8 5.6 -5.6 6.4 -6.4} {
        set lx [expr {$x + $step}]
        set landing [list [expr {min($x, $lx) - 0.3}] [expr {$ty - 0.3}] [expr {max($x, $lx) + 0.3}] [expr {$ty + 0.3}]]
        set clear [m5_clear $net {*}$landing]
        foreach stub $m4_stubs {
            lassign $stub sx y1 y2
            if {abs($sx - $lx) < 0.75 && $ty > $y1 && $ty < $y2} {set clear 0; break}
        }
        if {$clear} break
    }
    if {!$clear} {error "no landing for $net at $x"}
    rect metal5 {*}$upright
    rect metal5 {*}$landing
    lappend m5_rects [list $net {*}$upright] [list $net {*}$landing]
    stack $lx $ty 3 5 0.42 0.6
    touch $net $lx
}

# CHANNEL
# The array's vss spine rises on metal2 to the shield and vss tracks.
set xmin -8.5
rect metal2 [expr {$spine_x - 0.1}] [expr {$ring_y - 0.3}] [expr {$spine_x + 0.1}] [track vss]
touch shield $spine_x
touch vss $spine_x
stack $spine_x [track shield] 2 3 0.42 0.42
stack $spine_x [track vss] 2 3 0.42 0.42

# LOWER ROW
# nmos, gates contacted towards the channel. The cascodes sit side by side in the middle.
set row1_top 69.5
set x -1.0
foreach {name d g s} {
    xmt tail nb_tail vss
    xmon1 emit pre_en on
    xmon2 on run tail
    xmdump vdda park_g tail
    xmkp colp nb_keep vss
    xmcp outn vcasc colp
    xmcn outp vcasc coln
    xmkn coln nb_keep vss
    xmke emit nb_keep vss
    xmhn1 done_b done hold_m
    xmhn2 hold_m lat vss
    xmpkn park_g run vss
    xmrin run ramp vss
    xmrn1 ramp pre_en ramp_m1
    xmrn2 ramp_m1 done_b ramp_m2
    xmrl ramp_m2 nb_ramp vss
} {
    set x [expr {[mos $name sg13_hv_nmos $x $row1_top up [dict create d $d g $g s $s]] + 1.6}]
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
set row2_bot [expr {[track vss] + 1.2}]
set x [expr {$row1_end + 1.0}]
set row2_start $x
foreach {name d g s} {
    xmrp2 ramp done_b vdda
    xmrp1 ramp pre_en vdda
    xmrip run ramp vdda
    xmpkp park_g run vpark
    xmhp1 done_b done vdda
    xmhp2 done_b lat vdda
    xmeqc1 colp pre_en coln
    xmeqc2 colp run coln
    xmrsp vdda run outp
    xmeq1 outp pre_en outn
    xmeq2 outp run outn
    xmrsn outn run vdda
} {
    set x [expr {[mos $name sg13_hv_pmos $x $row2_bot down [dict create d $d g $g s $s]] + 1.0}]
}
set row2_end $x
set well_top [expr {$row2_bot + 4.3}]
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
foreach net {coln colp} {
    set x [dict get $strap_x $net]
    stack $x [expr {[lindex $array_box 3] - 0.3}] 3 5 0.5 0.6
    riser $x [expr {[lindex $array_box 3] - 0.3}] $net
}
foreach net {inp inn} {
    port_label $net metal3 [dict get $strap_x $net] [expr {$array_bottom + 0.2}]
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
foreach {name cx cy top} {xclp 65.5 45.0 outn xcln 78.5 45.0 outp xcr 90.0 45.0 ramp} {
    set side $size($name)
    set half [expr {$side / 2.0 + 0.6}]
    box values [expr {$cx - $half}]um [expr {$cy - $half}]um [expr {$cx - $half}]um [expr {$cy - $half}]um
    magic::gencell sg13g2::cap_cmim $name w $side l $side
    rect metal6 [expr {$cx - 0.9}] [expr {$cy}] [expr {$cx + 0.9}] [expr {$cy + $half + 3.0}]
    pad via5 $cx [expr {$cy + $half + 2.0}] 0.9 0.9
    pad metal5 $cx [expr {$cy + $half + 2.0}] 1.4 1.4
    riser $cx [expr {$cy + $half + 2.0}] $top 1.0
    set vx [expr {$cx - $half + 0.35}]
    riser $vx [expr {$cy + $half - 0.5}] vss 0.7
}

# PORTS
# outp, outn and done leave at the top for the latch, mirrored about the array's axis.
# lat comes in at the top too, straight down to where its track begins at MHN2.
set top_y [expr {$well_top + 1.4}]
set pins [dict create]
set lat_x [lindex [dict get $spans lat] 0]
foreach {net x} [list outn [expr {$mid - 4.0}] outp [expr {$mid + 4.0}] done 10.0 lat $lat_x] {
    riser $x $top_y $net
    port_label $net metal5 $x [expr {$top_y - 0.3}]
    dict set pins $net [list $x $top_y]
}
foreach net {pre_en nb_tail nb_keep nb_ramp vpark vcasc vdda vss} {
    port_label $net metal3 [expr {$xmin + 0.2}] [track $net]
    touch $net $xmin
    dict set pins $net [list $xmin [track $net]]
}
foreach net {inp inn} {dict set pins $net [list [dict get $strap_x $net] $array_bottom]}

# Each pair of tracks gets the same length, so that both sides carry the same wiring load
foreach {one two} {colp coln outp outn} {
    lassign [dict get $spans $one] a b
    lassign [dict get $spans $two] c d
    foreach net [list $one $two] {dict set spans $net [list [expr {min($a, $c)}] [expr {max($b, $d)}]]}
}
lassign [dict get $spans outn] a b
dict set spans shield [list [expr {min($a, $spine_x)}] $b]
lassign [dict get $spans vcasc] c d
dict set spans vcasc [list [expr {min($a, $c)}] [expr {max($b, $d)}]]
foreach net $tracks {
    if {$net eq "-"} continue
    set y [track $net]
    lassign [dict get $spans $net] a b
    rect metal3 [expr {$a - 0.35}] [expr {$y - 0.2}] [expr {$b + 0.35}] [expr {$y + 0.2}]
}

finish preamp

# Pin places for the level above
set file [open $out/preamp_pins.tcl w]
puts $file [list set preamp_pins $pins]
close $file
quit -noprompt
