# hs_ota layout
#
# Devices sit in two rows around one routing channel of Metal3 tracks, one a
# net. Straps run from each terminal to its net's track, in Metal2 from the
# upper row and in Metal4 from the lower one, so straps of the two rows can
# cross at any x.

set out $env(LAYOUT_GDS)
drc off
load hs_ota -silent

proc um {v} { return "${v}um" }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Draw a generator cell with its origin at (x, y). magic::gencell places the
# new instance by its corner, not its origin, so the instance is replaced. The
# generator reuses one cell for equal parameters, so cells are remembered.
set generated [dict create]
proc gen {x y device params} {
    global generated
    set key [list $device $params]
    if {![dict exists $generated $key]} {
        set before [cellname list children hs_ota]
        box 0 0 0 0
        magic::gencell $device placed {*}$params
        set cell ""
        foreach child [cellname list children hs_ota] {
            if {[lsearch -exact $before $child] < 0} { set cell $child }
        }
        if {$cell eq ""} {
            puts stderr "hs_ota.tcl: no new cell from $device $params"
            exit 1
        }
        select cell placed
        delete
        dict set generated $key $cell
    }
    getcell [dict get $generated $key] child 0 0 parent [um $x] [um $y]
}

# Draw a substrate tie, with contacts held 0.2 um inside its diffusion
proc tie {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# Channel geometry
set nets {vinv VSS vint vbn mirror vcp fold1 vcn fold2 VDD tail vg sink1 s10 s11 s12 s13
          sink2 s20 s21 s22 s23 lift shift vbp}
set pitch 1.0
set track_y [dict create]
set i 0
foreach net $nets {
    dict set track_y $net [expr {1.0 + $i * $pitch}]
    incr i
}
set y_top [expr {1.0 + [llength $nets] * $pitch + 0.5}]
set y_bot 0.0
set terms {}

# Record a strap from (x, y) to the track of net
proc term {net x y row} {
    global terms
    lappend terms [list $net $x $y $row]
}

# Place one MOS device and record its terminals
proc mos {name type w l x row nets} {
    global y_top y_bot
    lassign $nets d g s
    # Take the gate from the contact next to the channel, so no gate strap
    # runs over the device
    if {$row eq "top"} {
        set y [expr {$y_top + 3.5 + $w / 2.0}]
        set contacts {topc 0 botc 1}
        set gy [expr {$y - $w / 2.0 - 0.2}]
    } else {
        set y [expr {$y_bot - 2.5 - $w / 2.0}]
        set contacts {topc 1 botc 0}
        set gy [expr {$y + $w / 2.0 + 0.2}]
    }
    # A PMOS gets its n-well ring, and gate contacts at both ends, since with
    # one the ring comes too close for the pSD enclosure of the gate
    set guard 0
    if {$type eq "pmos"} {
        set guard 1
        set contacts {topc 1 botc 1}
    }
    gen $x $y sg13g2::sg13_lv_$type [list w $w l $l nf 1 guard $guard {*}$contacts]
    # Metal2 straps of the upper row pass the gate contact, so they sit
    # 0.05 um out from the middle of the drain and source contacts
    set dx [expr {$l / 2.0 + ($row eq "top" ? 0.24 : 0.19)}]
    term $d [expr {$x - $dx}] $y $row
    term $g $x $gy $row
    term $s [expr {$x + $dx}] $y $row

    # Tie the n-well ring of a PMOS to VDD from its left side
    if {$type eq "pmos"} {
        set bx [expr {$x - $l / 2.0 - 0.70}]
        rect via1 [expr {$bx - 0.15}] [expr {$y - 0.15}] [expr {$bx + 0.15}] [expr {$y + 0.15}]
        term VDD $bx $y $row
    }
    return [expr {$type eq "pmos" ? $l + 2.32 : $l + 0.68}]
}

# Place one rppd as an even number of straight segments in series, joined in
# Metal2 at alternate ends, so both ends come out at the bottom. Straight
# segments keep the extracted length that of the schematic.
proc rppd {nx l x nets} {
    global y_top
    set y [expr {$y_top + 2.5 + $l / 2.0}]
    set top [expr {$y + $l / 2.0 + 0.28}]
    set bottom [expr {$y - $l / 2.0 - 0.28}]
    for {set i 0} {$i < $nx} {incr i} {
        set xi [expr {$x + 2.0 * $i}]
        gen $xi $y sg13g2::rppd [list w 0.5 l $l nx 1 snake 0 guard 0 bar 0]
        if {$i < $nx - 1} {
            set py [expr {$i % 2 == 0 ? $top : $bottom}]
            rect metal2 [expr {$xi - 0.15}] [expr {$py - 0.15}] [expr {$xi + 2.15}] [expr {$py + 0.15}]
        }
    }
    term [lindex $nets 0] $x $bottom top
    term [lindex $nets 1] [expr {$x + 2.0 * ($nx - 1)}] $bottom top
    return [expr {2.0 * ($nx - 1)}]
}

# Top row: folding mirror A B B A, cascodes A B B A, biases, tail, resistors
set x 4.0
proc step {width gap} {
    global x
    set x [expr {$x + $width + $gap}]
}
proc place {name type w l row nets gap} {
    global x
    set width [expr {$type eq "pmos" ? $l + 2.32 : $l + 0.68}]
    set x [expr {$x + $width / 2.0}]
    mos $name $type $w $l $x $row $nets
    set x [expr {$x + $width / 2.0 + $gap}]
}
place MS1a pmos 4 2 top {fold1 mirror VDD} 1.0
place MS2a pmos 4 2 top {fold2 mirror VDD} 1.0
place MS2b pmos 4 2 top {fold2 mirror VDD} 1.0
place MS1b pmos 4 2 top {fold1 mirror VDD} 1.0
place MCP1a pmos 8 1 top {vint vcp fold1} 1.0
place MCP2a pmos 8 1 top {mirror vcp fold2} 1.0
place MCP2b pmos 8 1 top {mirror vcp fold2} 1.0
place MCP1b pmos 8 1 top {vint vcp fold1} 1.0
place MBP pmos 8 1 top {vcp vcp lift} 1.0
place MBNS pmos 4 2 top {vcn vbp VDD} 2.5
foreach n {1 2 3 4 5 6} {
    place MT$n nmos 2 2 top {tail vbn VSS} 1.6
}
place MBPS nmos 2 2 top {vcp vbn VSS} 1.6
place MBN nmos 4 2 top {vcn vcn shift} 3.0
set x [expr {$x + 2.0}]
set x [expr {$x + [rppd 18 20 $x {VDD lift}] + 4.0}]
set x [expr {$x + [rppd 20 17 $x {shift VSS}] + 4.0}]

# Compensation array, sixteen 50 fF units. The generator joins the plates of
# each column only, so bars in TopMetal1 and Metal5 join the columns.
set ny 4
set half [expr {3.785 * $ny - 0.3}]
set cx [expr {$x + 17.0}]
set cy [expr {$y_top + 10.0 + $half}]
gen $cx $cy sg13g2::cap_cmim [list w 5.77 l 5.77 nx 4 ny $ny]
set edge [expr {$cy - $half - 0.3}]
foreach column {-11.355 -3.785 3.785 11.355} {
    set tx [expr {$cx + $column}]
    rect metal6 [expr {$tx - 0.82}] [expr {$edge - 2.36}] [expr {$tx + 0.82}] $edge
    rect metal6 [expr {$tx - 1.45}] [expr {$edge - 5.26}] [expr {$tx + 1.45}] [expr {$edge - 2.36}]
    rect via5 [expr {$tx - 1.0}] [expr {$edge - 4.81}] [expr {$tx + 1.0}] [expr {$edge - 2.81}]
    rect via4 [expr {$tx - 0.5}] [expr {$edge - 4.31}] [expr {$tx + 0.5}] [expr {$edge - 3.31}]
}
rect metal4 [expr {$cx - 11.855}] [expr {$edge - 4.31}] [expr {$cx + 11.855}] [expr {$edge - 3.31}]
set tx [expr {$cx - 11.355}]
rect via3 [expr {$tx - 0.5}] [expr {$edge - 4.31}] [expr {$tx + 0.5}] [expr {$edge - 3.31}]
rect via2 [expr {$tx - 0.5}] [expr {$edge - 4.31}] [expr {$tx + 0.5}] [expr {$edge - 3.31}]
term vint $tx [expr {$edge - 3.81}] top
rect metal5 [expr {$cx - 14.84}] [expr {$cy + $half}] [expr {$cx + 14.84}] [expr {$cy + $half + 1.66}]
set bx [expr {$cx + 17.0}]
rect metal5 [expr {$cx + 14.84}] [expr {$cy - 1.0}] [expr {$bx + 0.5}] [expr {$cy + 1.0}]
rect via4 [expr {$bx - 0.5}] [expr {$cy - 0.5}] [expr {$bx + 0.5}] [expr {$cy + 0.5}]
rect via3 [expr {$bx - 0.5}] [expr {$cy - 0.5}] [expr {$bx + 0.5}] [expr {$cy + 0.5}]
rect via2 [expr {$bx - 0.5}] [expr {$cy - 0.5}] [expr {$bx + 0.5}] [expr {$cy + 0.5}]
term VSS $bx $cy top
set x_end [expr {$bx + 4.0}]

# Bottom row: cascodes around the input pair A B B A, each half of an input
# device in two 24 um pieces, then the sinks in A B B A order
set bottom {
    {MCN1 nmos 8 2 {vint vcn sink1} 2.0}
    {MI1A1 nmos 24 2 {fold1 vinv tail} 1.6}
    {MI1A2 nmos 24 2 {fold1 vinv tail} 1.6}
    {MI2A1 nmos 24 2 {fold2 vg tail} 1.6}
    {MI2A2 nmos 24 2 {fold2 vg tail} 1.6}
    {MI2B1 nmos 24 2 {fold2 vg tail} 1.6}
    {MI2B2 nmos 24 2 {fold2 vg tail} 1.6}
    {MI1B1 nmos 24 2 {fold1 vinv tail} 1.6}
    {MI1B2 nmos 24 2 {fold1 vinv tail} 1.6}
    {MCN2 nmos 8 2 {mirror vcn sink2} 2.0}
}
set k 1
foreach {side stack} {1 0 2 0 2 1 1 1 1 2 2 2 2 3 1 3} {
    lappend bottom [list MK$k nmos 2 2 [list sink$side vbn s$side$stack] 1.6]
    incr k
    lappend bottom [list MK$k nmos 2 2 [list s$side$stack vbn VSS] 1.6]
    incr k
}

set x 6.0
foreach spec $bottom {
    lassign $spec name type w l nets gap
    place $name $type $w $l bot $nets $gap
}

# Substrate-tie ring around everything
set rx1 -2.0
set rx2 [expr {max($x, $x_end) + 2.0}]
set ry1 [expr {$y_bot - 2.5 - 24 - 6.0}]
set ry2 [expr {$cy + $half + 4.0}]
tie $rx1 $ry1 $rx2 [expr {$ry1 + 1.0}]
tie $rx1 [expr {$ry2 - 1.0}] $rx2 $ry2
tie $rx1 $ry1 [expr {$rx1 + 1.0}] $ry2
tie [expr {$rx2 - 1.0}] $ry1 $rx2 $ry2
set vx 1.0
rect metal1 [expr {$vx - 0.3}] $ry1 [expr {$vx + 0.3}] [expr {$ry1 + 1.6}]
rect via1 [expr {$vx - 0.2}] [expr {$ry1 + 1.0}] [expr {$vx + 0.2}] [expr {$ry1 + 1.4}]
term VSS $vx [expr {$ry1 + 1.2}] bot

# Ties along both edges of the channel and under the lower row keep every
# NMOS within 20 um of a substrate tie (LU.b)
tie 0.0 [expr {$y_bot - 1.4}] [expr {$rx2 - 2.0}] [expr {$y_bot - 0.6}]
tie 0.0 [expr {$y_top + 0.4}] [expr {$rx2 - 2.0}] [expr {$y_top + 1.2}]
tie 0.0 [expr {$y_bot - 2.5 - 24 - 3.0}] [expr {$x - 1.0}] [expr {$y_bot - 2.5 - 24 - 2.2}]

# Draw the straps, the vias and the tracks
set span [dict create]
foreach t $terms {
    lassign $t net tx ty row
    set yt [dict get $track_y $net]
    set y1 [expr {min($ty, $yt)}]
    set y2 [expr {max($ty, $yt)}]
    if {$row eq "top"} {
        rect metal2 [expr {$tx - 0.1}] $y1 [expr {$tx + 0.1}] $y2
        rect via2 [expr {$tx - 0.15}] [expr {$yt - 0.15}] [expr {$tx + 0.15}] [expr {$yt + 0.15}]
    } else {
        rect via2 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
        rect via3 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {$tx + 0.2}] [expr {$ty + 0.2}]
        rect metal4 [expr {$tx - 0.1}] $y1 [expr {$tx + 0.1}] $y2
        rect via3 [expr {$tx - 0.15}] [expr {$yt - 0.15}] [expr {$tx + 0.15}] [expr {$yt + 0.15}]
    }
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] lo hi
        dict set span $net [list [expr {min($lo, $tx)}] [expr {max($hi, $tx)}]]
    } else {
        dict set span $net [list $tx $tx]
    }
}
dict for {net range} $span {
    lassign $range lo hi
    set yt [dict get $track_y $net]
    # Keep a track with one strap above the Metal3 minimum area
    set hi [expr {max($hi, $lo + 0.5)}]
    rect metal3 [expr {$lo - 0.15}] [expr {$yt - 0.15}] [expr {$hi + 0.15}] [expr {$yt + 0.15}]
}

# Label the ports on their tracks
set index 1
foreach port {VDD VSS vbp vbn vinv vg vint} {
    lassign [dict get $span $port] lo hi
    set yt [dict get $track_y $port]
    box [um [expr {$lo - 0.15}]] [um [expr {$yt - 0.15}]] [um [expr {$lo + 0.15}]] [um [expr {$yt + 0.15}]]
    label $port c metal3
    port make $index
    incr index
}

select top cell
gds write $out
puts "hs_ota.tcl: wrote $out"
quit -noprompt
