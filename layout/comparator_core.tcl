set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
path search [concat $out [path search]]

source [file join $out preamp_pins.tcl]
source [file join $out latch_pins.tcl]

drc off
snap internal

# HELPERS
proc snap {v} {
    format %.3f [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc hbar {layer x1 x2 y {w 0.3}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}

proc vbar {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}

# Via stack from metal 'from' up to metal 'to', with 0.42 um pads
proc stack {x y from to} {
    set metals {x metal1 metal2 metal3 metal4 metal5}
    for {set n $from} {$n <= $to} {incr n} {
        rect [lindex $metals $n] [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    }
    for {set n $from} {$n < $to} {incr n} {
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

set port_order {inp inn pre_en lat dec_p dec_n nb_tail nb_keep nb_ramp nb_latch vpark vcasc vdd vdda vss}
proc pin {name layer x1 y1 x2 y2} {
    global port_order
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $port_order $name] + 1}]
}

# PLACEMENT
# The latch sits above the preamp on the axis between its outn and outp pins,
# mirrored so that outn (amp_n) meets inn on the left without a crossing. The
# down shifter is mirrored the same way, 3 um above the latch, so that its
# sg13_lv devices stay well clear of the latch's thick-oxide marker.
lassign [dict get $preamp_pins outn] pre_outn pre_top
set pre_outp [lindex [dict get $preamp_pins outp] 0]
set pre_done [lindex [dict get $preamp_pins done] 0]
set axis [expr {($pre_outn + $pre_outp) / 2.0}]
set latch_y [expr {$pre_top + 3.9}]
set latch_top [expr {$latch_y + [dict get $cell_heights latch]}]
set shifter_y [expr {$latch_top + 3.02}]
set shifter_top [expr {$shifter_y + [dict get $cell_heights down_shifter]}]

# A saved cell would bring back its old instances, which erase leaves in place.
file delete [file join $out comparator_core.mag]
load comparator_core -silent

box values 0 0 0 0
getcell preamp child 0 0 parent 0 0
getcell latch child 7.3um 0 parent ${axis}um ${latch_y}um h
getcell down_shifter child 3.6um 0 parent ${axis}um ${shifter_y}um h

# Pins of the placed cells (x in top-cell um)
set latch_inn [expr {$axis - 0.4}]
set latch_inp [expr {$axis + 0.4}]
set latch_outn [expr {$axis - 2.0}]
set latch_outp [expr {$axis + 2.0}]
set latch_done [expr {$axis - 0.9}]
set latch_rail_x [expr {$axis - 6.2}]  ;# vss below, vdda above
set latch_edge [expr {$axis + 7.0}]    ;# nbias and lat pins on metal2
set shifter_inn [expr {$axis - 0.9}]
set shifter_inp [expr {$axis + 0.9}]
set shifter_outn [expr {$axis - 1.1}]
set shifter_outp [expr {$axis + 1.1}]
set shifter_rail_x [expr {$axis - 3.0}] ;# vss below, vdd above

# PREAMP TO LATCH
# amp_n and amp_p are mirror images about the axis: metal5 up from the preamp,
# metal5 across to the axis, then a stack down to the latch's metal3 inputs.
set turn_y [expr {$pre_top + 3.1}]
foreach {from to} [list $pre_outn $latch_inn $pre_outp $latch_inp] {
    vbar metal5 $from $pre_top [expr {$turn_y + 0.2}] 0.6
    hbar metal5 $from $to $turn_y 0.4
    stack $to $turn_y 3 5
    vbar metal3 $to $turn_y [expr {$latch_y + 0.3}]
}

# DONE BACK TO THE PREAMP
# Over the latch top on metal5 and down its left side to the preamp's pin.
set done_y [expr {$latch_top + 0.5}]
vbar metal3 $latch_done [expr {$latch_top - 0.3}] $done_y
stack $latch_done $done_y 3 5
hbar metal5 $pre_done $latch_done $done_y 0.4
vbar metal5 $pre_done $pre_top [expr {$done_y + 0.2}] 0.6

# LATCH TO SHIFTER
# latch_n and latch_p each jog 1.1 um towards the axis on metal4.
set jog_y [expr {$latch_top + 1.3}]
foreach {from to} [list $latch_outn $shifter_inn $latch_outp $shifter_inp] {
    vbar metal3 $from [expr {$latch_top - 0.3}] $jog_y
    stack $from $jog_y 3 4
    hbar metal4 $from $to $jog_y
    stack $to $jog_y 3 4
    vbar metal3 $to $jog_y [expr {$shifter_y + 0.3}]
}

# SUPPLY AND CONTROL TRUNKS
# Port stubs run on metal3 from the left edge, trunks rise on metal4 left of the
# preamp, and branches leave them on metal3. A trunk that reaches higher sits
# further out, so the metal4 branches at the shifter cross no other trunk.
set edge -13.4
set trunk_x [dict create vdda -12.8 vdd -12.0 vss -11.2 lat -10.4 nb_latch -9.6]
set new_pins [dict create lat 84 nb_latch 86 vdd 88]

foreach net {vcasc nb_tail nb_keep pre_en nb_ramp vpark vdda vss} {
    lassign [dict get $preamp_pins $net] x y
    hbar metal3 $edge [expr {$x - 0.35}] $y 0.4
    pin $net metal3 $edge [expr {$y - 0.2}] [expr {$edge + 0.4}] [expr {$y + 0.2}]
}
set vdda_pin [lindex [dict get $preamp_pins vdda] 1]
set vss_pin [lindex [dict get $preamp_pins vss] 1]
dict for {net y} $new_pins {
    dict for {other place} $preamp_pins {
        if {abs([lindex $place 1] - $y) < 1.0} {error "$net pin at $y meets the preamp's $other"}
    }
    hbar metal3 $edge [dict get $trunk_x $net] $y 0.4
    pin $net metal3 $edge [expr {$y - 0.2}] [expr {$edge + 0.4}] [expr {$y + 0.2}]
}

proc trunk {net y1 y2} {
    global trunk_x
    set x [dict get $trunk_x $net]
    vbar metal4 $x $y1 $y2 0.4
    stack $x $y1 3 4
    stack $x $y2 3 4
}

# Branches under the latch: lat and nb_latch round its right side to the
# latch's edge pins, vss up into the latch's vss spine.
set lat_y [expr {$pre_top + 1.1}]
set nbias_y [expr {$pre_top + 1.7}]
set vss_y [expr {$pre_top + 2.3}]
foreach {net y2 xr pin_y} [list lat $lat_y [expr {$axis + 8.9}] [expr {$latch_y + [dict get $cell_heights latch_lat]}] \
                               nb_latch $nbias_y [expr {$axis + 8.2}] [expr {$latch_y + [dict get $cell_heights latch_nbias]}]] {
    trunk $net [dict get $new_pins $net] $y2
    hbar metal3 [dict get $trunk_x $net] $xr $y2
    vbar metal3 $xr [expr {$y2 - 0.15}] $pin_y
    stack $xr $pin_y 2 3
    hbar metal2 $latch_edge $xr $pin_y
}

# lat goes on past the latch's branch to the preamp's pin
set pre_lat [lindex [dict get $preamp_pins lat] 0]
hbar metal3 [expr {$axis + 8.9}] $pre_lat $lat_y
stack $pre_lat $lat_y 3 5
vbar metal5 $pre_lat $pre_top [expr {$lat_y + 0.21}] 0.6

trunk vss $vss_pin $vss_y
hbar metal3 [dict get $trunk_x vss] $latch_rail_x $vss_y
vbar metal3 $latch_rail_x [expr {$vss_y - 0.15}] [expr {$latch_y + 0.6}]

# vss on to the shifter's spine from below
set vss_top [expr {$shifter_y - 0.8}]
trunk vss $vss_y $vss_top
hbar metal4 [dict get $trunk_x vss] $shifter_rail_x $vss_top
stack $shifter_rail_x $vss_top 3 4
vbar metal3 $shifter_rail_x $vss_top [expr {$shifter_y + 0.6}]

# vdda into the latch's vdda spine from above, then to the shifter's bare pin
set vdda_latch_y [expr {$latch_top + 0.8}]
trunk vdda $vdda_pin $vdda_latch_y
hbar metal3 [dict get $trunk_x vdda] $latch_rail_x $vdda_latch_y
vbar metal3 $latch_rail_x [expr {$latch_top - 1.2}] [expr {$vdda_latch_y + 0.15}]

set vdda_top [expr {$shifter_top + 0.5}]
trunk vdda $vdda_latch_y $vdda_top
hbar metal4 [dict get $trunk_x vdda] $axis $vdda_top
stack $axis $vdda_top 3 4
vbar metal3 $axis [expr {$shifter_top - 0.6}] $vdda_top

# vdd into the shifter's vdd spine from above
set vdd_top [expr {$shifter_top - 0.3}]
trunk vdd [dict get $new_pins vdd] $vdd_top
hbar metal4 [dict get $trunk_x vdd] $shifter_rail_x $vdd_top
stack $shifter_rail_x $vdd_top 3 4
vbar metal3 $shifter_rail_x [expr {$shifter_top - 0.8}] $vdd_top

# PORTS ON THE OTHER EDGES
# inp and inn where the preamp's input straps reach its bottom edge
foreach net {inp inn} {
    lassign [dict get $preamp_pins $net] x y
    pin $net metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 0.4}]
}

# dec_p and dec_n leave the shifter at the top edge
set dec_y [expr {$shifter_top + 1.2}]
foreach {net x} [list dec_n $shifter_outn dec_p $shifter_outp] {
    vbar metal3 $x [expr {$shifter_top - 0.3}] $dec_y
    pin $net metal3 [expr {$x - 0.15}] [expr {$dec_y - 0.3}] [expr {$x + 0.15}] $dec_y
}

# SAVE
# Saved from inside the output folder, since a path given to save becomes the cell's name.
select top cell
puts "comparator_core: [box values]"
set here [pwd]
cd $out
save comparator_core
gds write comparator_core.gds
cd $here
quit -noprompt
