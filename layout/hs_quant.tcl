# hs_quant layout

drc off
snap internal

# Fix the generator's cell names, so the GDS repeats
random seed 1
load hs_quant -silent
box values 0 0 0 0

# Round to the 5 nm grid
set grid 0.005
proc snapped {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

# Paint one rectangle
proc rect {layer x0 y0 x1 y1} {
    box values [snapped $x0] [snapped $y0] [snapped $x1] [snapped $y1]
    paint $layer
}

# Draw a via with its two metal pads
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw a vertical line 0.2 um wide
proc vline {layer x y0 y1} {
    if {$y0 > $y1} {lassign [list $y0 $y1] y1 y0}
    rect $layer [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
}

# Devices, left to right: name, generator, w (a finger), l, fingers, drain, gate, source
set nmos_row {
    MCN sg13_lv_nmos 0.5 0.13 1 reset clk_q VSS
    MRP sg13_lv_nmos 0.5 0.5  1 dp    reset VSS
    MLP sg13_lv_nmos 4   1    1 dp    dn    VSS
    MLN sg13_lv_nmos 4   1    1 dn    dp    VSS
    MRN sg13_lv_nmos 0.5 0.5  1 dn    reset VSS
    MSP sg13_lv_nmos 0.3 2    1 sp    dp    VSS
    MSN sg13_lv_nmos 0.3 2    1 sn    dn    VSS
    MBN sg13_lv_nmos 0.5 0.13 1 qb    sp    VSS
    MAN sg13_lv_nmos 0.5 0.13 1 qa    sn    VSS
}
# The input halves sit A B B A about a common centroid.
set input_row {
    MIP1 sg13_lv_pmos 2.5 1 2 dp VSS tail inp
    MIN1 sg13_lv_pmos 2.5 1 2 dn VSS tail inn
    MIN2 sg13_lv_pmos 2.5 1 2 dn VSS tail inn
    MIP2 sg13_lv_pmos 2.5 1 2 dp VSS tail inp
}
set pmos_row {
    MT1 sg13_lv_pmos 4   2    1 tail  vbp   VDD
    MT2 sg13_lv_pmos 4   2    1 tail  vbp   VDD
    MT3 sg13_lv_pmos 4   2    1 tail  vbp   VDD
    MCP sg13_lv_pmos 1   0.13 1 reset clk_q VDD
    MPP sg13_lv_pmos 0.5 0.13 1 sp    clk_q VDD
    MKP sg13_lv_pmos 0.3 2    1 sp    sn    VDD
    MKN sg13_lv_pmos 0.3 2    1 sn    sp    VDD
    MPN sg13_lv_pmos 0.5 0.13 1 sn    clk_q VDD
    MBP sg13_lv_pmos 1   0.13 1 qb    sp    VDD
    MAP sg13_lv_pmos 1   0.13 1 qa    sn    VDD
}

# Routing channels: m3 tracks, gates above the row, drains, sources and wells
# below. The latch nodes dp and dn run side by side between quiet tracks, so
# their coupling matches. A few femtofarads more on one side is already an
# input offset of several millivolts, as the body-driven pair is weak.
set top_nets {clk_q reset sp sn vbp VSS dp dn}
set bottom_nets {reset qb sp sn qa tail VSS dp dn VDD inp inn}
set track_pitch 0.8
set index 0
foreach net $top_nets {
    set top_track($net) [expr {3.2 + $track_pitch * $index}]
    incr index
}
set index 0
foreach net $bottom_nets {
    set bottom_track($net) [expr {-3.6 - $track_pitch * $index}]
    incr index
}

# Place one device with its source and drain centres on y = 0. The kit's
# generator puts its gate vias and, at w = 0.3 um, its gate contact too close
# to the drain and source metal, so gates are contacted here instead.
proc place {name generator w l fingers edge {origin_x ""}} {
    set top_contact [expr {$w >= 0.5 ? 1 : 0}]
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name w $w l $l nf $fingers guard 0 \
        topc $top_contact botc 0 viagate 0 conn_gates 1
    set child [instance list celldef $name]
    load $child
    select top cell
    set own [box values]
    load hs_quant
    select cell $name
    if {$origin_x eq ""} {
        set origin_x [snapped [expr {$edge - [lindex $own 0]}]]
    }
    move to [snapped [expr {$origin_x + [lindex $own 0]}]] [snapped [expr {0.095 + [lindex $own 1]}]]
    return [list $origin_x [expr {$origin_x + [lindex $own 2]}] [expr {0.095 + [lindex $own 1]}] [expr {0.095 + [lindex $own 3]}]]
}

# Record a terminal that must reach a track
set drops {}
proc drop {channel net x y} {
    global drops
    lappend drops [list $channel $net $x $y]
}

# Contact one gate finger and raise it to a via clear of the device
proc gate_via {x w} {
    set contact_y [expr {$w / 2.0 + 0.22}]
    set strip_y $contact_y
    if {$w < 0.5} {
        set contact_y [expr {$w / 2.0 + 0.45}]
        set strip_y [expr {$contact_y - 0.13}]
        rect poly [expr {$x - 0.15}] [expr {$w / 2.0}] [expr {$x + 0.15}] [expr {$contact_y + 0.15}]
        rect polycont [expr {$x - 0.08}] [expr {$contact_y - 0.08}] [expr {$x + 0.08}] [expr {$contact_y + 0.08}]
    }
    set via_y [expr {$contact_y + 0.45}]
    rect metal1 [expr {$x - 0.13}] $strip_y [expr {$x + 0.13}] $via_y
    via via1 metal1 metal2 $x $via_y
    return $via_y
}

# Record the drains, sources and gates of one device
proc terminals {origin_x w l fingers drain gate source} {
    set pitch [expr {$l + 0.38}]
    if {$fingers == 1} {
        set columns [list [expr {$origin_x - $pitch / 2}] $drain [expr {$origin_x + $pitch / 2}] $source]
        set gates [list $origin_x]
    } else {
        set columns [list [expr {$origin_x - $pitch}] $drain $origin_x $source [expr {$origin_x + $pitch}] $drain]
        set gates [list [expr {$origin_x - $pitch / 2}] [expr {$origin_x + $pitch / 2}]]
    }
    foreach {column_x net} $columns {
        # Lengthen narrow drain and source metal to the minimum area
        if {$w < 0.5} {
            rect metal1 [expr {$column_x - 0.15}] -0.45 [expr {$column_x + 0.15}] 0
        }
        drop bottom $net $column_x 0
    }
    foreach gate_x $gates {
        drop top $gate $gate_x [gate_via $gate_x $w]
    }
}

# Draw an n-well tap strip with its metal
proc well_tap {x0 x1 y} {
    rect nsubdiff $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect nsubdiffcont [expr {$x0 + 0.1}] [expr {$y - 0.08}] [expr {$x1 - 0.1}] [expr {$y + 0.08}]
    rect metal1 [expr {$x0 + 0.05}] [expr {$y - 0.15}] [expr {$x1 - 0.05}] [expr {$y + 0.15}]
}

# Leave room on the left for the columns that join the two channels
set cross_nets {reset sp sn VSS dp dn VSS}
set cross_x0 0.0
set x [expr {$cross_x0 + $track_pitch * [llength $cross_nets] + 0.6}]

# Place the NMOS row
puts "hs_quant: placing devices"
foreach {name generator w l fingers drain gate source} $nmos_row {
    lassign [place $name $generator $w $l $fingers $x] origin_x right
    terminals $origin_x $w $l $fingers $drain $gate $source
    set x [expr {$right + 0.5}]
}

# Place the input halves, each in its own n-well with a tap below it.
# Wells on different nets need 1.8 um of p-well between them.
set x [expr {$x + 2.0}]
foreach {name generator w l fingers drain gate source well} $input_row {
    set origin_x [snapped [expr {$x + 2.7}]]
    place $name $generator $w $l $fingers 0 $origin_x
    terminals $origin_x $w $l $fingers $drain $gate $source
    rect nwell $x -2.75 [expr {$origin_x + 2.2}] [expr {$w / 2.0 + 0.5}]
    well_tap [expr {$origin_x - 2.3}] [expr {$origin_x + 1.8}] -2.2
    via via1 metal1 metal2 [expr {$origin_x - 2.05}] -2.2
    drop bottom $well [expr {$origin_x - 2.05}] -2.2
    set x [expr {$origin_x + 2.2 + 2.0}]
}

# Place the PMOS row in one n-well tied to VDD
set well_left $x
set well_top 0
foreach {name generator w l fingers drain gate source} $pmos_row {
    lassign [place $name $generator $w $l $fingers $x] origin_x right bottom top
    terminals $origin_x $w $l $fingers $drain $gate $source
    if {$top > $well_top} {set well_top $top}
    set x [expr {$right + 0.5}]
}
set well_right [expr {$x - 0.5}]
rect nwell $well_left -3.4 $well_right $well_top
well_tap [expr {$well_left + 0.4}] [expr {$well_right - 0.4}] -2.9

# Tie the well tap to every VDD source that crosses it
foreach item $drops {
    lassign $item channel net drop_x
    if {$channel eq "bottom" && $net eq "VDD"} {
        via via1 metal1 metal2 $drop_x -2.9
    }
}

# Run each terminal to its track. A dp line runs on to the dn track, as far
# as a dn line runs past the dp track, so the two latch nodes load alike.
puts "hs_quant: routing [llength $drops] terminals"
foreach item $drops {
    lassign $item channel net drop_x drop_y
    if {$channel eq "top"} {
        set track_y $top_track($net)
        set end_y $top_track(dn)
    } else {
        set track_y $bottom_track($net)
        set end_y $bottom_track(dn)
    }
    if {$net ne "dp"} {set end_y $track_y}
    vline metal2 $drop_x $drop_y $end_y
    via via2 metal2 metal3 $drop_x $track_y
    lappend reach($channel,$net) $drop_x
}

# Join the two channels on the left, taking VSS up to a shield above dn
set shield_y [expr {$top_track(dn) + $track_pitch}]
set column_x $cross_x0
foreach net $cross_nets {
    set column_x [expr {$column_x + $track_pitch}]
    set low $bottom_track($net)
    set high $top_track($net)
    if {$net eq "dp"} {
        set low $bottom_track(dn)
        set high $top_track(dn)
    }
    if {$net eq "VSS"} {
        set high $shield_y
        via via2 metal2 metal3 $column_x $shield_y
    }
    vline metal2 $column_x $low $high
    via via2 metal2 metal3 $column_x $bottom_track($net)
    via via2 metal2 metal3 $column_x $top_track($net)
    lappend reach(top,$net) $column_x
    lappend reach(bottom,$net) $column_x
    set column($net) $column_x
}

# Give dp and dn tracks the same span, and run the quiet tracks beside them
# the whole length of the cell
foreach channel {top bottom} {
    set reach($channel,dp) [concat $reach($channel,dp) $reach($channel,dn)]
    set reach($channel,dn) $reach($channel,dp)
}
set cell_right [expr {$well_right - 0.2}]
foreach key {top,VSS bottom,VSS bottom,VDD} {
    lappend reach($key) $cross_x0 $cell_right
}
rect metal3 [expr {$cross_x0 - 0.15}] [expr {$shield_y - 0.15}] \
    [expr {$cell_right + 0.15}] [expr {$shield_y + 0.15}]

# Draw the tracks
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set xs [lsort -real $reach($key)]
    if {$channel eq "top"} {
        set track_y $top_track($net)
    } else {
        set track_y $bottom_track($net)
    }
    rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$track_y - 0.15}] \
        [expr {[lindex $xs end] + 0.15}] [expr {$track_y + 0.15}]
    set track_left($channel,$net) [lindex $xs 0]
}

# Draw the substrate-tie ring
set ring_left [expr {$cross_x0 - 1.0}]
set ring_right [expr {$well_right + 1.5}]
set ring_bottom [expr {$bottom_track(inn) - 1.2}]
set ring_top [expr {$shield_y + 1.2}]
foreach {x0 y0 x1 y1} [list \
        $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.5}] \
        $ring_left [expr {$ring_top - 0.5}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 0.5}] $ring_top \
        [expr {$ring_right - 0.5}] $ring_bottom $ring_right $ring_top] {
    rect psubdiff $x0 $y0 $x1 $y1
    rect metal1 [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}
foreach {x0 y0 x1 y1} [list \
        [expr {$ring_left + 0.17}] [expr {$ring_bottom + 0.17}] [expr {$ring_right - 0.17}] [expr {$ring_bottom + 0.33}] \
        [expr {$ring_left + 0.17}] [expr {$ring_top - 0.33}] [expr {$ring_right - 0.17}] [expr {$ring_top - 0.17}] \
        [expr {$ring_left + 0.17}] [expr {$ring_bottom + 0.17}] [expr {$ring_left + 0.33}] [expr {$ring_top - 0.17}] \
        [expr {$ring_right - 0.33}] [expr {$ring_bottom + 0.17}] [expr {$ring_right - 0.17}] [expr {$ring_top - 0.17}]] {
    rect psubdiffcont $x0 $y0 $x1 $y1
}

# Tie the ring to VSS down its column
set ring_y [expr {$ring_bottom + 0.25}]
vline metal2 $column(VSS) $ring_y $bottom_track(VSS)
via via1 metal1 metal2 $column(VSS) $ring_y

# Label the ports and the probed nets on their tracks
set labels {
    VDD bottom 1 VSS bottom 1 vbp top 1 inp bottom 1 inn bottom 1 clk_q top 1 qa bottom 1 qb bottom 1
    tail bottom 0 dp bottom 0 dn bottom 0
}
set port_index 0
foreach {net channel is_port} $labels {
    if {$channel eq "top"} {
        set track_y $top_track($net)
    } else {
        set track_y $bottom_track($net)
    }
    set label_x $track_left($channel,$net)
    box values [snapped [expr {$label_x - 0.1}]] [snapped [expr {$track_y - 0.1}]] \
        [snapped [expr {$label_x + 0.1}]] [snapped [expr {$track_y + 0.1}]]
    label $net FreeSans 0.2 0 0 0 c metal3
    if {$is_port} {
        incr port_index
        port make $port_index
        port use [expr {$net in {VDD VSS} ? ($net eq "VDD" ? "power" : "ground") : "signal"}]
    }
}

# Write the cell
select top cell
puts "hs_quant: [box values]"
file mkdir build/layout
gds write build/layout/hs_quant.gds
quit -noprompt
