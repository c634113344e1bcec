# radka28 core layout

set pdk $env(PDK_ROOT)/ihp-sg13g2
set gds_dir [file normalize [expr {[info exists env(RADKA28_GDS)] ? $env(RADKA28_GDS) : "build/gds"}]]

set npn_gds [expr {[info exists env(RADKA28_NPN)] ? $env(RADKA28_NPN) : \
    [file join [file dirname $gds_dir] layout npn13g2_nx8.gds]}]

# Read the kit's npn13G2 cells and the Nx = 8 device from its PCell as fixed GDS
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read [file normalize $npn_gds]

# Geometry helpers, and the device helpers shared with the DAC's script

source [file join [file dirname [info script]] magic_helpers.tcl]

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias of 0.32 um hold one cut with the end-cap enclosure on every side
proc via {layer x y} {
    square $layer $x $y 0.32
}

# Stack from Metal3 up to Metal5, and on to TopMetal1 when asked. Metal4 appears only in
# these stacks, so its pad, and Metal3's off a track, are drawn up to the minimum area.
proc stack {x y {top metal5}} {
    square metal3 $x $y 0.4
    via via3 $x $y
    square metal4 $x $y 0.4
    via via4 $x $y
    if {$top eq "metal6"} {
        square via5 $x $y 1.0
        square metal6 $x $y 2.0
    }
}

# Multilevel helpers, which take their coordinates as expressions in the caller's variables

set metals {- metal1 metal2 metal3 metal4 metal5 metal6 metal7}

proc evaluate {expressions} {
    set values {}
    foreach expression $expressions {
        lappend values [uplevel 2 [list expr $expression]]
    }
    return $values
}

proc draw {layer args} {
    rect $layer {*}[evaluate $args]
}

# Fill a rectangle with vias from one metal level to another. TopVia1 is inset so that
# TopMetal1 encloses its cuts by 0.42 um; TopVia2's own border already gives 0.5 um.
proc via_stack {from to args} {
    lassign [evaluate $args] x1 y1 x2 y2
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $::metals $level] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [lindex {- 0.06 0.06 0.06 0.06 0.4 0.0} $level]
        rect via$level [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# Remember a pad for the top cell's labels
proc keep {name args} {
    set ::pad($name) [evaluate $args]
}

# The rectangle over a resistor head, reaching out from the body
proc head {name label width reach} {
    lassign [pin $name $label] x y
    lassign $::outline($name) x1 y1 x2 y2
    set half [expr {max($width / 2.0 - 0.3, 0.25)}]
    if {$y > ($y1 + $y2) / 2.0} {
        return [list [expr {$x - $half}] [expr {$y - 0.21}] [expr {$x + $half}] [expr {$y + $reach}]]
    }
    return [list [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + 0.21}]]
}

proc head_stack {name label width reach from to} {
    set rectangle [head $name $label $width $reach]
    via_stack $from $to {*}$rectangle
    return $rectangle
}

# Devices

proc kit_cell {name cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell
    identify $name
    load $cell
    select top cell
    set bounds [box values]
    load $::cell
    set ::origin($name) [list [expr {$x - [lindex $bounds 0]}] [expr {$y - [lindex $bounds 1]}]]
    set ::outline($name) [list $x $y [expr {$x + [lindex $bounds 2] - [lindex $bounds 0]}] \
        [expr {$y + [lindex $bounds 3] - [lindex $bounds 1]}]]
}

proc top {name} { return [lindex $::outline($name) 3] }
proc bottom {name} { return [lindex $::outline($name) 1] }
proc left {name} { return [lindex $::outline($name) 0] }
proc right {name} { return [lindex $::outline($name) 2] }

# Channel wiring: Metal3 tracks and Metal2 stubs down or up to them. A net used by both rows
# gets a low and a high track, so that stubs from below and above never share an x.

proc tracks {y0 nets} {
    array unset ::track
    set y $y0
    foreach net $nets {
        if {$net ne "-"} {
            lappend ::track($net) $y
        }
        set y [expr {$y + 1.0}]
    }
    set ::stubs {}
}

proc track_of {net y} {
    set ys [lsort -real $::track($net)]
    if {$y < [lindex $ys 0]} {
        return [lindex $ys 0]
    }
    return [lindex $ys end]
}

# Run a stub from a Metal1 point, or a Metal2 one, to its net's track; stubs of different
# nets must not touch
proc stub {net x y {from metal1}} {
    set ytrack [track_of $net $y]
    set low [expr {min($y, $ytrack) - 0.21}]
    set high [expr {max($y, $ytrack) + 0.21}]
    foreach other $::stubs {
        lassign $other onet ox olow ohigh
        if {$onet ne $net && abs($ox - $x) < 0.42 && $low < $ohigh + 0.21 && $olow < $high + 0.21} {
            error "stub of $net at ($x, $y) meets a stub of $onet at x = $ox"
        }
    }
    lappend ::stubs [list $net $x $low $high]
    if {$from eq "metal1"} {
        narrow_via via1 $x $y
    }
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ytrack
    narrow_via via2 $x $ytrack
}

# Draw the tracks, and join the two tracks of a net with a Metal2 strap in the left margin
proc draw_tracks {x1 x2} {
    set strap [expr {$x1 + 0.3}]
    foreach net [lsort [array names ::track]] {
        foreach y $::track($net) {
            rect metal3 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
        }
        if {[llength $::track($net)] > 1} {
            set ys [lsort -real $::track($net)]
            rect metal2 [expr {$strap - 0.1}] [lindex $ys 0] [expr {$strap + 0.1}] [lindex $ys end]
            foreach y $ys {
                via via2 $strap $y
            }
            set strap [expr {$strap + 0.6}]
        }
    }
}

proc port_on_track {net x} {
    set y [lindex [lsort -real $::track($net)] end]
    label_port $net metal3 $x [expr {$y - 0.22}] [expr {$x + 0.4}] [expr {$y + 0.22}]
}

# Tie every stripe of a generator transistor to its net; stripe 0 is D0 and the pitch follows S1
proc mos_stubs {name nets gates body side} {
    if {[catch {pin $name D0} first]} {
        set first [pin $name D]
        set second [pin $name S]
    } else {
        set second [pin $name S1]
    }
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    set y [lindex $first 1]
    set index 0
    foreach net $nets {
        stub $net [expr {[lindex $first 0] + $index * $pitch}] $y
        incr index
    }

    # Gates have contacts at both ends and a label at one; the via sits on the end facing the
    # channel, overlaps its contact and reaches inward, since the ring leaves no room outside it
    set ycentre [lindex $::origin($name) 1]
    foreach {label net} $gates {
        lassign [pin $name $label] x ygate
        set reach [expr {abs($ygate - $ycentre)}]
        if {$side eq "up"} {
            set ygate [expr {$ycentre + $reach}]
            set ypad [expr {$ygate - 0.13}]
        } else {
            set ygate [expr {$ycentre - $reach}]
            set ypad [expr {$ygate + 0.13}]
        }
        stub $net $x $ypad
    }

    # Body from the left side of the guard ring
    lassign $::outline($name) x1 y1 x2 y2
    if {$side eq "up"} {
        set ybody [expr {$y2 - 0.6}]
    } else {
        set ybody [expr {$y1 + 0.6}]
    }
    stub $body [expr {$x1 - 0.08}] $ybody
}

# A straight rppd segment, standing upright with its lower edge at y. The generator would
# stretch a segment shorter than 0.5 um, so its limit is lowered and the schematic's length is
# drawn as it is, for DRC to judge.
proc resistor {name x y width length} {
    device $name rppd $x $y w $width l $length bar 0 guard 0 vias 0 snake 0 lmin [expr {min(0.5, $length)}]
}

# A straight rsil segment, drawn as the rppd one is
proc rsil_segment {name x y width length} {
    device $name rsil $x $y w $width l $length bar 0 guard 0 vias 0 snake 0 lmin [expr {min(0.5, $length)}]
}

# Join a head of one resistor to a head of another at a different height with Metal1, first
# across at the first head's height, then up or down beside the second
proc elbow {from from_head to to_head} {
    lassign [pin $from $from_head] x1 y1
    lassign [pin $to $to_head] x2 y2
    rect metal1 $x1 [expr {$y1 - 0.15}] $x2 [expr {$y1 + 0.15}]
    rect metal1 [expr {$x2 - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x2 + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Join two resistor heads with Metal1
proc jumper {from to head} {
    lassign [pin $from $head] x1 y1
    lassign [pin $to $head] x2 y2
    rect metal1 $x1 [expr {$y1 - 0.15}] $x2 [expr {$y2 + 0.15}]
}

# Capacitor plate pins: the top plate on TopMetal1, the bottom plate on Metal5
proc capacitor {name x y width length} {
    device $name cap_cmim $x $y w $width l $length wmax 0 lmax 0
}

# Feed a top plate from a Metal5 island below the bottom plate's lower edge
proc top_plate_feed {name net x} {
    set ytrack [lindex $::track($net) 0]
    lassign [pin $name C1] xc yc
    stack $x $ytrack metal6
    rect metal6 [expr {$x - 1.0}] $ytrack [expr {$x + 1.0}] $yc
}

proc bottom_plate_feed {net x} {
    stack $x [lindex [lsort -real $::track($net)] end]
}

# An Nx = 8 npn13G2 from IHP's PCell with its first emitter at (x, y), upside down when
# flip is 1. The emitter is stacked to TopMetal2 along its Metal2 strip; the collector and
# base strips get Via1 rows, and the caller joins them on Metal2.
proc hbt {name x y flip} {
    load npn13G2_nx8
    select top cell
    lassign [box values] left bottom right top
    load $::cell
    if {$flip} {
        box values [snap [expr {$x + $left}]]um [snap [expr {$y - $top}]]um \
            [snap [expr {$x + $left}]]um [snap [expr {$y - $top}]]um
        getcell npn13G2_nx8 v
    } else {
        box values [snap [expr {$x + $left}]]um [snap [expr {$y + $bottom}]]um \
            [snap [expr {$x + $left}]]um [snap [expr {$y + $bottom}]]um
        getcell npn13G2_nx8
    }
    identify $name
    set side [expr {$flip ? -1 : 1}]

    foreach layer {metal3 metal4 metal5} {
        draw $layer {$x - 0.81} {$y - 0.75} {$x + 13.76} {$y + 0.75}
    }
    draw metal6 {$x - 1.25} {$y - 0.97} {$x + 14.2} {$y + 0.97}
    draw metal7 {$x - 1.25} {$y - 1.0} {$x + 14.2} {$y + 1.0}
    foreach layer {via2 via3 via4 via5} {
        draw $layer {$x - 0.75} {$y - 0.55} {$x + 13.7} {$y + 0.55}
    }
    draw via6 {$x - 1.25} {$y - 0.97} {$x + 14.2} {$y + 0.97}
    draw via1 {$x - 0.8} {$y + $side * 1.14} {$x + 13.75} {$y + $side * 1.34}
    draw via1 {$x - 0.85} {$y - $side * 1.04} {$x + 13.8} {$y - $side * 1.24}
}

# Device sizes in um, as in the schematics
source [file join [file dirname [info script]] radka28_sizes.tcl]

# The replica bias cell
proc draw_bias {prefix x0 y0} {
    set p $prefix

    # Place the bottom row: tail source, and the replica in the corner that will face its stage
    set margin 3.0

    # Capacitor plates are 1.2 um wider than their MIM, and 2 um apart
    set plates_right [expr {$x0 + $margin + 3 * ($::cf_width + 1.2) + 41.2 + 9.2 + 4 * 2.0}]
    device ${p}MT sg13_lv_nmos [expr {$x0 + $margin}] [expr {$y0 + 0.5}] \
        w 1 l 10 nf 8 guard 1 topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    kit_cell ${p}QREP npn13G2 [expr {$plates_right - 7.0}] [expr {$y0 + 0.5}]
    set row_top [expr {max([top ${p}MT], [top ${p}QREP])}]

    # Lay out the channel: top-plate nets lie below the capacitors' lower edge, bottom-plate nets under it
    set ychannel [expr {$row_top + 1.5}]
    tracks $ychannel {nbias tail x VSS base EN tail mir itrim x VSS b vbias VDD - gate VSS base}
    set plate_edge [expr {$::track(VDD) + 1.45}]
    set yabove [expr {[lindex $::track(base) end] + 1.5}]

    # Place the upper row: comparator pair, mirror, output device and its switch
    set x [expr {$x0 + $margin}]
    device ${p}PAIR sg13_lv_nmos $x $yabove \
        w 4 l 2 nf 4 guard 1 topc 1 botc 1 conn_gates 0 viasrc 0 viadrn 0 viagate 0
    set x [expr {[right ${p}PAIR] + 2.0}]
    device ${p}MIRROR sg13_lv_pmos $x $yabove \
        w 4 l 1 nf 8 guard 1 topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    set x [expr {[right ${p}MIRROR] + 2.0}]
    device ${p}MO sg13_lv_pmos $x $yabove \
        w 5 l 0.5 nf 8 guard 1 topc 1 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0
    # The switch has no ring of its own: its well joins the output device's
    set x [expr {[right ${p}MO] + 0.3}]
    device ${p}MOFF sg13_lv_pmos $x [expr {$yabove + 1.0}] \
        w 0.5 l 0.13 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    set x [expr {[right ${p}MOFF] + 3.0}]

    # Place the resistor field: the rsil string of RZ, RZ's rppd part in two halves about RC,
    # then RF, RREP and RPD
    for {set segment 1} {$segment <= $::rzs_segments} {incr segment} {
        rsil_segment ${p}RZS$segment $x $yabove 0.5 $::rzs_length
        set x [expr {[right ${p}RZS$segment] + 0.8}]
    }
    set x [expr {$x + 0.4}]
    set half [expr {$::rzp_length / 2.0}]
    resistor ${p}RZA $x $yabove 2 $half
    set rz_top [top ${p}RZA]
    set x [expr {[right ${p}RZA] + 1.0}]
    set rc_length $::rc_length
    set rc_bottom [expr {($yabove + $rz_top) / 2.0 - $rc_length / 2.0 - 0.43}]
    resistor ${p}RC $x $rc_bottom 2 $rc_length
    set x [expr {[right ${p}RC] + 1.0}]
    resistor ${p}RZB $x $yabove 2 $half
    set x [expr {[right ${p}RZB] + 1.4}]
    resistor ${p}RF $x $yabove 0.5 $::rf_length
    set x [expr {[right ${p}RF] + 1.2}]
    foreach string {RREP RPD} length [list $::rrep_length 354.2] {
        for {set segment 1} {$segment <= 6} {incr segment} {
            resistor ${p}${string}$segment $x $yabove 0.5 [expr {$length / 6.0}]
            set x [expr {[right ${p}${string}$segment] + 0.8}]
        }
        set x [expr {$x + 0.4}]
    }
    set field_right $x

    # Join the resistor segments in series, the rsil string's last head to RZA
    jumper ${p}RZA ${p}RZB R1
    for {set segment 1} {$segment < $::rzs_segments} {incr segment} {
        jumper ${p}RZS$segment ${p}RZS[expr {$segment + 1}] [expr {$segment % 2 ? "R1" : "R2"}]
    }
    elbow ${p}RZS$::rzs_segments [expr {$::rzs_segments % 2 ? "R1" : "R2"}] ${p}RZA R2
    foreach string {RREP RPD} {
        foreach {a b head} {1 2 R1 2 3 R2 3 4 R1 4 5 R2 5 6 R1} {
            jumper ${p}${string}$a ${p}${string}$b $head
        }
    }

    # Tie the transistors to the channel
    mos_stubs ${p}MT {tail VSS tail VSS tail VSS tail VSS tail} {G nbias} VSS up
    mos_stubs ${p}PAIR {mir tail gate tail mir} {G0 itrim G1 x G2 x G3 itrim} VSS down
    mos_stubs ${p}MIRROR {mir VDD gate VDD mir VDD gate VDD mir} {G mir} VDD down
    mos_stubs ${p}MO {b VDD b VDD b VDD b VDD b} {G gate} VDD down

    # The switch is too narrow for a gate stub between its contacts, so its gate leaves below
    lassign [pin ${p}MOFF D] xd yd
    lassign [pin ${p}MOFF S] xs ys
    lassign [pin ${p}MOFF G] xg yg
    set yg [expr {[lindex $::origin(${p}MOFF) 1] - abs($yg - [lindex $::origin(${p}MOFF) 1])}]
    stub gate $xd $yd
    stub VDD $xs $ys
    set yexit [expr {[bottom ${p}MOFF] - 0.5}]
    rect metal1 [expr {$xg - 0.1}] $yg [expr {$xg + 0.1}] $yexit
    rect metal1 [expr {$xg - 0.1}] [expr {$yexit - 0.16}] [expr {$xg + 0.86}] [expr {$yexit + 0.16}]
    stub EN [expr {$xg + 0.7}] $yexit

    # Tie the replica: its emitter is already on Metal2 across the middle of the cell, so the
    # base leaves beyond that plate and the collector's via sits above its strip
    lassign $::origin(${p}QREP) qx qy
    rect metal1 [expr {$qx + 0.44}] [expr {$qy + 1.01}] [expr {$qx + 0.76}] [expr {$qy + 1.46}]
    stub x [expr {$qx + 0.6}] [expr {$qy + 1.25}]
    stub VSS $qx $qy metal2
    rect metal1 [expr {$qx - 1.46}] [expr {$qy - 1.26}] [expr {$qx - 0.5}] [expr {$qy - 1.02}]
    rect metal1 [expr {$qx - 1.46}] [expr {$qy - 1.35}] [expr {$qx - 1.14}] [expr {$qy - 1.02}]
    stub base [expr {$qx - 1.3}] [expr {$qy - 1.14}]

    # Tie the resistors: RC's upper end runs down beside its lower one
    stub VDD {*}[pin ${p}RZS1 R2]
    stub itrim {*}[pin ${p}RZB R2]
    lassign [pin ${p}RC R2] xr yr
    rect metal1 [expr {$xr - 0.66}] [expr {$yr - 0.16}] $xr [expr {$yr + 0.16}]
    stub x [expr {$xr - 0.5}] $yr
    lassign [pin ${p}RC R1] xr yr
    rect metal1 $xr [expr {$yr - 0.16}] [expr {$xr + 0.66}] [expr {$yr + 0.16}]
    stub VDD [expr {$xr + 0.5}] $yr
    stub b {*}[pin ${p}RF R2]
    lassign [pin ${p}RF R1] xr yr
    rect metal1 $xr [expr {$yr - 0.16}] [expr {$xr + 0.76}] [expr {$yr + 0.16}]
    stub vbias [expr {$xr + 0.6}] $yr
    stub b {*}[pin ${p}RREP1 R2]
    stub base {*}[pin ${p}RREP6 R2]
    stub b {*}[pin ${p}RPD1 R2]
    stub VSS {*}[pin ${p}RPD6 R2]

    # Place the capacitors along the channel, their bottom plates overhanging the top tracks
    set x [expr {$x0 + $margin}]
    set yplate $plate_edge
    capacitor ${p}CFA $x $yplate $::cf_width 81.6
    set x [expr {[right ${p}CFA] + 2.0}]
    capacitor ${p}CFB $x $yplate $::cf_width 81.6
    set x [expr {[right ${p}CFB] + 2.0}]
    capacitor ${p}CFC $x $yplate $::cf_width 81.6
    set x [expr {[right ${p}CFC] + 2.0}]
    capacitor ${p}CC $x $yplate 40 40
    set x [expr {[right ${p}CC] + 2.0}]
    capacitor ${p}CREP $x $yplate 8 8

    # Feed the plates from the channel
    foreach cap {CFA CFB CFC} {
        top_plate_feed ${p}$cap vbias [expr {[left ${p}$cap] + 4.0}]
        bottom_plate_feed VSS [expr {[left ${p}$cap] + 8.0}]
        bottom_plate_feed VSS [expr {[right ${p}$cap] - 8.0}]
    }
    top_plate_feed ${p}CC VDD [expr {[left ${p}CC] + 4.0}]
    bottom_plate_feed gate [expr {[left ${p}CC] + 8.0}]
    top_plate_feed ${p}CREP b [expr {[left ${p}CREP] + 2.0}]
    bottom_plate_feed base [expr {[left ${p}CREP] + 6.0}]

    set x_right [expr {max($field_right, [right ${p}CREP], [right ${p}QREP]) + 0.5}]
    draw_tracks $x0 $x_right
    return [list $x0 $y0 $x_right [expr {max([top ${p}CFA], [top ${p}RPD1]) + 0.5}]]
}

# The decoupling: four plates straight across the supply, twelve behind the damping resistor
set damping_width 40.54
set damping_length 0.5

proc draw_decap {prefix x0 y0} {
    set p $prefix
    set plate 61.2
    set gap 2.0
    set resistor_gap 8.0

    # Place the 4 x 4 array; row 0 is undamped, and the resistor sits in the gap above it
    set index 1
    for {set row 0} {$row < 4} {incr row} {
        set y [expr {$y0 + $row * ($plate + $gap) + ($row > 0 ? $resistor_gap - $gap : 0)}]
        set ::row_bottom($row) $y
        for {set column 0} {$column < 4} {incr column} {
            set x [expr {$x0 + $column * ($plate + $gap)}]
            capacitor ${p}C$index $x $y 60 60
            incr index
        }
    }
    set x_right [expr {$x0 + 4 * $plate + 3 * $gap}]
    set y_top [expr {$::row_bottom(3) + $plate}]

    # Keep the top row's plate spans for the bottom plates that return to them
    set ::decap_top_plates {}
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$x0 + $column * ($plate + $gap)}]
        lappend ::decap_top_plates [list $x [expr {$x + $plate}]]
    }

    # Join the top plates of each row with a TopMetal1 bar, and rows 1 to 3 with columns
    for {set row 0} {$row < 4} {incr row} {
        set yc [expr {$::row_bottom($row) + $plate / 2.0}]
        rect metal6 [expr {$x0 + 4.0}] [expr {$yc - 3.0}] [expr {$x_right - 4.0}] [expr {$yc + 3.0}]
    }
    for {set column 0} {$column < 4} {incr column} {
        set xc [expr {$x0 + $column * ($plate + $gap) + $plate / 2.0}]
        rect metal6 [expr {$xc - 3.0}] [expr {$::row_bottom(1) + $plate / 2.0}] \
            [expr {$xc + 3.0}] [expr {$::row_bottom(3) + $plate / 2.0}]
    }

    # Bridge the bottom plates in Metal5, except where the resistor's feeds cross the first gap
    for {set row 0} {$row < 4} {incr row} {
        set yc [expr {$::row_bottom($row) + $plate / 2.0}]
        for {set column 0} {$column < 3} {incr column} {
            set xg [expr {$x0 + ($column + 1) * ($plate + $gap) - $gap}]
            rect metal5 [expr {$xg - 1.0}] [expr {$yc - 5.0}] [expr {$xg + $gap + 1.0}] [expr {$yc + 5.0}]
        }
    }
    for {set row 0} {$row < 3} {incr row} {
        set yg [expr {$::row_bottom($row) + $plate}]
        for {set column 0} {$column < 4} {incr column} {
            if {$row == 0 && $column == 1} {
                continue
            }
            set xc [expr {$x0 + $column * ($plate + $gap) + $plate / 2.0}]
            rect metal5 [expr {$xc - 5.0}] [expr {$yg - 1.0}] [expr {$xc + 5.0}] [expr {$::row_bottom([expr {$row + 1}]) + 1.0}]
        }
    }

    # Place the damping resistor across the first gap under column 1, its heads to either row
    set xc [expr {$x0 + ($plate + $gap) + $plate / 2.0}]
    set yg [expr {$::row_bottom(0) + $plate + $resistor_gap / 2.0}]
    set width $::damping_width
    set length $::damping_length
    resistor ${p}R1 [expr {$xc - $width / 2.0}] [expr {$yg - $length / 2.0 - 0.43}] $width $length
    set x1 [expr {$xc - $width / 2.0 + 0.5}]
    set x2 [expr {$xc + $width / 2.0 - 0.5}]
    foreach head {R2 R1} direction {-1 1} {
        lassign [pin ${p}R1 $head] xh yh
        set yfeed [expr {$yh + $direction * 2.0}]
        rect metal1 $x1 $yh $x2 $yfeed
        rect via1 $x1 [expr {$yfeed - 0.3}] $x2 [expr {$yfeed + 0.3}]
        rect via2 $x1 [expr {$yfeed - 0.3}] $x2 [expr {$yfeed + 0.3}]
        rect via3 $x1 [expr {$yfeed - 0.3}] $x2 [expr {$yfeed + 0.3}]
        rect via4 $x1 [expr {$yfeed - 0.3}] $x2 [expr {$yfeed + 0.3}]
        rect via5 $x1 [expr {$yfeed - 0.5}] $x2 [expr {$yfeed + 0.5}]
        rect metal5 [expr {$x1 - 0.1}] [expr {$yfeed - 0.6}] [expr {$x2 + 0.1}] [expr {$yfeed + 0.6}]
        set yplate [expr {$direction < 0 ? $::row_bottom(0) + $plate / 2.0 : $::row_bottom(1) + $plate / 2.0}]
        rect metal6 [expr {$x1 - 0.5}] [expr {$yfeed - $direction * 1.0}] [expr {$x2 + 0.5}] $yplate
    }

    # Tap the substrate under a ground bridge of the same gap, for the resistor's body
    set xt [expr {$x0 + 2 * ($plate + $gap) + $plate / 2.0}]
    square psubdiff $xt $yg 1.2
    square psubdiffcont $xt $yg 0.6
    via via1 $xt $yg
    square metal2 $xt $yg 0.4
    via via2 $xt $yg
    stack $xt $yg

    return [list $x0 $y0 $x_right $y_top]
}

# Label the supply on the undamped row's bar and the ground on a bottom plate's margin
proc label_decap {x0 y0} {
    set yc [expr {$::row_bottom(0) + 30.6}]
    label_port VDD metal6 [expr {$x0 + 4.0}] [expr {$yc - 3.0}] [expr {$x0 + 6.0}] [expr {$yc + 3.0}]
    label_port VSS metal5 [expr {$x0 + 0.1}] [expr {$yc - 1.0}] [expr {$x0 + 0.5}] [expr {$yc + 1.0}]
}

# Label the bias cell's ports at the left end of their tracks
proc label_bias {x0 y0} {
    foreach net {VDD VSS itrim nbias EN vbias} {
        port_on_track $net $x0
    }
}

# Stage 1: the pair on its replica's axis a, upside down as the replica is, so that the
# collectors face down to the supply network and the bases face up toward stage 2
proc draw_stage1 {prefix x0 a} {
    set p $prefix

    # Place the pair and join its terminals
    hbt ${p}Q1A [expr {$x0 + 14.0}] $a 1
    hbt ${p}Q1B [expr {$x0 + 35.5}] $a 1
    draw metal2 {$x0 + 13.0} {$a - 6.5} {$x0 + 56.0} {$a - 1.02}
    draw metal2 {$x0 + 13.0} {$a + 1.03} {$x0 + 64.0} {$a + 3.2}
    draw metal7 {$x0 + 10.0} {$a - 3.0} {$x0 + 52.5} {$a + 2.0}
    keep emitter1 {$x0 + 10.0} {$a - 3.0} {$x0 + 14.0} {$a + 2.0}

    # Bring the base to its pad and the collector up to TopMetal1 beside the pair
    via_stack 2 7 {$x0 + 58.0} {$a + 1.03} {$x0 + 64.0} {$a + 5.5}
    keep base1 {$x0 + 58.0} {$a + 1.03} {$x0 + 64.0} {$a + 5.5}
    via_stack 2 6 {$x0 + 52.0} {$a - 6.5} {$x0 + 56.0} {$a - 2.5}
    set ::collector1 [list [expr {$x0 + 52.0}] [expr {$a - 6.5}] [expr {$x0 + 56.0}]]

    # Place the input capacitor with its bottom plate tab beside the base pad
    capacitor ${p}CIN [expr {$x0 + 66.0}] [expr {$a - 40.0}] $::cin_side $::cin_side
    set cin_top [top ${p}CIN]
    draw metal5 {$x0 + 68.0} {$cin_top - 0.5} {$x0 + 74.0} {$a + 5.5}
    via_stack 5 7 {$x0 + 68.0} {$a + 1.03} {$x0 + 74.0} {$a + 5.5}
    keep lbin1 {$x0 + 68.0} {$a + 1.03} {$x0 + 74.0} {$a + 5.5}
    lassign [pin ${p}CIN C1] xc yc
    draw via6 {$xc - 3.0} {$yc - 3.0} {$xc + 3.0} {$yc + 3.0}
    draw metal7 {$xc - 3.0} {$yc - 3.0} {$x0 + 100.0} {$yc + 3.0}
    keep rfin {$x0 + 96.0} {$yc - 3.0} {$x0 + 100.0} {$yc + 3.0}

    # Feed the bias into the tab through RB1
    resistor ${p}RB1 [expr {$x0 + 60.0}] [expr {$a - 6.8 - $::rb1_length}] 0.5 $::rb1_length
    set ::vbias1 [head_stack ${p}RB1 R2 0.5 0.9 1 4]
    lassign [head_stack ${p}RB1 R1 0.5 1.2 1 5] x1 y1 x2 y2
    draw metal5 {$x1} {$y1} {$x0 + 66.6} {$y2}

    # Place the supply network: RP1 under the collectors, CD1 and RD1 below it, and return
    # CD1's bottom plate to the spine on the column's left edge
    capacitor ${p}CD1 [expr {$x0 + 10.0}] [expr {$a - 52.0}] 36.46 36.46
    set cd_top [top ${p}CD1]
    set cd_bottom [bottom ${p}CD1]
    draw metal5 {$x0 + 1.0} {$a - 40.0} {$x0 + 10.5} {$a - 26.0}
    via_stack 5 7 {$x0 + 1.0} {$a - 40.0} {$x0 + 8.0} {$a - 26.0}
    resistor ${p}RP1 [expr {$x0 + 38.0}] [expr {$a - 9.44 - $::rp1_length}] 4 $::rp1_length
    lassign [head_stack ${p}RP1 R1 4 0.3 1 2] x1 y1 x2 y2
    draw metal2 {$x1} {$y1} {$x2} {$a - 6.4}
    lassign [head_stack ${p}RP1 R2 4 1.8 1 6] x1 y1 x2 y2
    draw metal6 {$x1} {$y2} {$x2} {$cd_top - 1.5}
    lassign [pin ${p}CD1 C1] xc yc
    draw via6 {$xc - 3.0} {$yc - 3.0} {$xc + 3.0} {$yc + 3.0}
    keep supply1 {$xc - 3.0} {$yc - 3.0} {$xc + 3.0} {$yc + 3.0}

    resistor ${p}RD1 [expr {$x0 + 12.0}] [expr {$a - 60.0}] 30 4.02
    lassign [head_stack ${p}RD1 R1 30 1.8 1 6] x1 y1 x2 y2
    draw metal6 {$x1} {$y1} {$x2} {$cd_bottom + 1.5}
    set ::vdd1 [head_stack ${p}RD1 R2 30 1.8 1 7]
}

# Stage 2: Q2 on its replica's axis a, 12 um above stage 1's, the right way up, so that its
# emitter lies in the ground block that also takes Le's foot and the output's return
proc draw_stage2 {prefix x0 a} {
    set p $prefix

    # Place Q2 and join its terminals
    hbt ${p}Q2 [expr {$x0 + 14.0}] $a 0
    draw metal2 {$x0 + 13.0} {$a + 1.02} {$x0 + 39.0} {$a + 6.5}
    draw metal2 {$x0 + 13.0} {$a - 3.2} {$x0 + 42.0} {$a - 1.03}
    via_stack 2 7 {$x0 + 36.0} {$a - 5.0} {$x0 + 42.0} {$a - 1.03}
    keep base2 {$x0 + 36.0} {$a - 5.0} {$x0 + 42.0} {$a - 1.03}
    via_stack 2 6 {$x0 + 32.0} {$a + 3.0} {$x0 + 36.0} {$a + 6.5}

    # Place the interstage capacitor right of the bases, its bottom plate joined to the base pad
    capacitor ${p}CC [expr {$x0 + 52.0}] [expr {$a - 4.0}] $::cc_side $::cc_side
    draw metal5 {$x0 + 36.0} {$a - 5.0} {$x0 + 52.5} {$a - 1.03}
    lassign [pin ${p}CC C1] xc yc
    draw via6 {$xc - 3.0} {$yc - 3.0} {$xc + 3.0} {$yc + 3.0}
    keep collector1 {$xc - 3.0} {$yc - 3.0} {$xc + 3.0} {$yc + 3.0}

    # Feed the bias to node N through RN, which stands above the base pad's tab; its upper head
    # leaves on Metal5 for the decoupled row above the core
    resistor ${p}RN [expr {$x0 + 49.0}] [expr {$a + 1.0}] 0.5 $::rn_length
    set ::vbias2 [head_stack ${p}RN R2 0.5 0.9 1 4]
    lassign [head_stack ${p}RN R1 0.5 0.9 1 5] x1 y1 x2 y2
    set ::feed2 [list $x1 $y1 $x2 $y2]

    # Place the output capacitor over the collector, its bottom plate tab down to a pad just
    # above the ground block
    capacitor ${p}COUT [expr {$x0 + 24.0}] [expr {$a + 12.0}] $::cout_side $::cout_side
    draw metal6 {$x0 + 32.0} {$a + 3.0} {$x0 + 36.0} {$a + 13.0}
    lassign [pin ${p}COUT C1] xc yc
    draw via6 {$xc - 3.0} {$yc - 3.0} {$xc + 3.0} {$yc + 3.0}
    keep collector2 {$xc - 3.0} {$yc - 3.0} {$xc + 3.0} {$yc + 3.0}
    draw metal5 {$x0 + 20.0} {$a + 5.5} {$x0 + 25.0} {$a + 12.5}
    via_stack 5 7 {$x0 + 18.0} {$a + 5.5} {$x0 + 24.0} {$a + 10.0}
    keep output2 {$x0 + 18.0} {$a + 5.5} {$x0 + 24.0} {$a + 10.0}

    # Shunt the output with ROUT to the spine
    resistor ${p}ROUT [expr {$x0 + 10.5}] [expr {$a + 11.0}] 2 2.04
    lassign [head_stack ${p}ROUT R2 2 1.2 1 5] x1 y1 x2 y2
    draw metal5 {$x1} {$y1} {$x0 + 20.6} {$y2}
    lassign [head_stack ${p}ROUT R1 2 1.8 1 5] x1 y1 x2 y2
    draw metal5 {$x0 + 1.0} {$y1} {$x2} {$y2}
    via_stack 5 7 {$x0 + 1.0} {$y1} {$x0 + 8.0} {$y2}

    # Place the supply network: RP2 beside the collector, CD2 and RD2 above, and return CD2's
    # bottom plate to the spine
    resistor ${p}RP2 [expr {$x0 + 41.5}] [expr {$a + 1.5}] 4 $::rp2_length
    lassign [head_stack ${p}RP2 R2 4 0.3 1 2] x1 y1 x2 y2
    draw metal2 {$x0 + 38.0} {$y1} {$x2} {$y2}
    lassign [head_stack ${p}RP2 R1 4 1.8 1 6] x1 y1 x2 y2
    draw metal6 {$x1} {$y1} {$x0 + 47.0} {$a + 36.5}
    capacitor ${p}CD2 [expr {$x0 + 10.0}] [expr {$a + 35.0}] 36.46 36.46
    set cd_top [top ${p}CD2]
    draw metal5 {$x0 + 1.0} {$a + 45.0} {$x0 + 10.5} {$a + 60.0}
    via_stack 5 7 {$x0 + 1.0} {$a + 45.0} {$x0 + 8.0} {$a + 60.0}
    lassign [pin ${p}CD2 C1] xc yc
    draw via6 {$xc - 3.0} {$yc - 3.0} {$xc + 3.0} {$yc + 3.0}
    keep supply2 {$xc - 3.0} {$yc - 3.0} {$xc + 3.0} {$yc + 3.0}

    resistor ${p}RD2 [expr {$x0 + 18.0}] [expr {$cd_top + 3.5}] 16 4.31
    lassign [head_stack ${p}RD2 R2 16 1.8 1 6] x1 y1 x2 y2
    draw metal6 {$x1} {$cd_top - 1.5} {$x2} {$y2}
    set ::vdd2 [head_stack ${p}RD2 R1 16 1.8 1 7]
}

# Write one block as a cell of its own
proc write_block {cell block} {
    set ::cell $cell
    load $cell -force
    draw_$block "" 0 0
    label_$block 0 0
    select top cell
    puts "$cell: [box values] um"
    gds write $::gds_dir/$cell.gds
}

# Place a copy of the unlabelled bias cell with its lower edge at y, upside down when flip is
# 1, and return the map from the cell's y to the core's as {offset sign}
proc place_bias {name x y flip} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    if {$flip} {
        getcell radka28_core_bias v
        set map [list [expr {$y + $::bias_top}] -1]
    } else {
        getcell radka28_core_bias
        set map [list [expr {$y - $::bias_bottom}] 1]
    }
    identify $name
    return $map
}

proc mapped {map y} {
    lassign $map offset sign
    return [expr {$offset + $sign * $y}]
}

# Assemble the core: decoupling, the two bias cells beside it with their replicas facing each
# other, and the stages in a column on their right around one VSS point
proc write_core {} {

    # Draw the bias cell once, without labels, and keep where its tracks and plates lie. Its
    # devices need names of their own, since generator cells are found by instance name.
    set ::cell radka28_core_bias
    load radka28_core_bias -force
    draw_bias B_ 0 0
    array set tracks [array get ::track]
    set qrep_axis [lindex $::origin(B_QREP) 1]
    set bias_cc $::outline(B_CC)
    select top cell
    lassign [box values] bias_left ::bias_bottom bias_right ::bias_top

    set ::cell radka28_core
    load radka28_core -force
    set decap [draw_decap D_ 0 0]
    set decap_right [lindex $decap 2]
    set decap_top [lindex $decap 3]

    # Bias 1 lies upside down at the bottom, so that its replica sits at its top. Bias 2 sits
    # just above it, placed so that the two replica axes, and the two stages' rows, are 12 um
    # apart and the stages' grounds can meet in one block.
    set xb [expr {$decap_right + 5.0}]
    set map1 [place_bias B1 $xb $::bias_bottom 1]
    set axis1 [mapped $map1 $qrep_axis]
    set gap_bottom [mapped $map1 $::bias_bottom]
    set gap_top [expr {$axis1 + 12.0 - $qrep_axis + $::bias_bottom}]
    if {$gap_top < $gap_bottom + 4.0} {
        error "the bias cells would be [expr {$gap_top - $gap_bottom}] um apart"
    }
    set map2 [place_bias B2 $xb $gap_top 0]
    set axis2 [mapped $map2 $qrep_axis]
    set xr [expr {$xb + $bias_right}]
    set x0 [expr {$xr + 3.0}]
    puts [format "replica axes at y = %.2f and %.2f um, stage column at x = %.2f um" \
        $axis1 $axis2 $x0]

    draw_stage1 S1_ $x0 $axis1
    draw_stage2 S2_ $x0 $axis2

    # Join stage 1's collector to the interstage capacitor's top plate
    lassign $::collector1 x1 y1 x2
    draw metal6 {$x1} {$y1} {$x2} {$axis1 + 10.0}

    # Draw the VSS point: a TopMetal2 block over Q2's emitter that reaches down to stage 1's
    # emitter plate, where Le's foot is labelled, and up to the output pad, where the
    # output's return is labelled. A spine on the column's left edge takes the decoupling
    # capacitors' returns; it widens over CD1 and beside COUT to keep those returns short.
    draw metal7 {$x0} {$axis1 + 4.5} {$x0 + 32.0} {$axis2 + 3.5}
    draw metal7 {$x0} {$axis1 - 40.0} {$x0 + 8.0} {$axis2 + 60.0}
    draw metal7 {$x0} {$axis1 - 40.0} {$x0 + 22.0} {$axis1 - 5.0}
    draw metal7 {$x0} {$axis2 + 3.5} {$x0 + 16.0} {$axis2 + 60.0}
    keep VSS_input {$x0 + 10.0} {$axis1 + 4.5} {$x0 + 14.0} {$axis1 + 7.0}
    keep VSS_output {$x0 + 18.0} {$axis2 + 1.5} {$x0 + 24.0} {$axis2 + 3.5}

    # Join the VSS point to the decoupling's bottom plates with a TopMetal2 bar over the
    # replicas' rows, which drops to a Metal5 strip in the gap between the bias cells
    draw metal7 {$decap_right + 1.2} {$axis1 - 5.5} {$x0} {$axis1 + 19.5}
    draw metal5 {$decap_right - 0.5} {$gap_bottom + 0.3} {$x0 - 0.3} {$gap_top - 0.3}
    for {set x [expr {$xb + 4.0}]} {$x < $x0 - 4.0} {set x [expr {$x + 20.0}]} {
        via_stack 5 7 {$x - 3.0} {$gap_bottom + 0.3} {$x + 3.0} {$gap_top - 0.3}
    }

    # Tie both bias cells' VSS tracks to a Metal5 rail beside the column
    set rail [list]
    foreach map [list $map1 $map2] {
        foreach y $tracks(VSS) {
            lappend rail [mapped $map $y]
        }
    }
    set rail [lsort -real $rail]
    draw metal5 {$x0 - 2.1} {[lindex $rail 0] - 0.5} {$x0 - 0.3} {[lindex $rail end] + 0.5}
    foreach y $rail {
        draw metal3 {$xr - 0.2} {$y - 0.22} {$x0 - 0.3} {$y + 0.22}
        via_stack 3 5 {$x0 - 2.1} {$y - 0.22} {$x0 - 0.3} {$y + 0.22}
    }

    # Run each bias output on Metal4 from its track's end to the feed resistor
    foreach map [list $map1 $map2] feed [list $::vbias1 $::vbias2] {
        set y [mapped $map $tracks(vbias)]
        lassign $feed x1 y1 x2 y2
        via_stack 3 4 {$xr - 0.6} {$y - 0.22} {$xr} {$y + 0.22}
        draw metal4 {$xr - 0.6} {$y - 0.2} {$x2} {$y + 0.2}
        draw metal4 {$x1} {$y - 0.2} {$x2} {($y1 + $y2) / 2.0}
    }

    # Bring itrim, nbias and EN down the gap between the decoupling and the bias cells to the
    # core's lower edge, on Metal4 lines that the tracks' Metal3 crosses
    set lines {itrim1 {1 itrim} itrim2 {2 itrim} nbias {1 nbias 2 nbias} EN {1 EN 2 EN}}
    set x [expr {$xb - 4.4}]
    foreach {port taps} $lines {
        set ytop 0
        foreach {bias net} $taps {
            set y [mapped [set map$bias] $tracks($net)]
            draw metal3 {$x - 0.2} {$y - 0.22} {$xb} {$y + 0.22}
            via_stack 3 4 {$x - 0.2} {$y - 0.22} {$x + 0.2} {$y + 0.22}
            set ytop [expr {max($ytop, $y + 0.22)}]
        }
        draw metal4 {$x - 0.2} 0.3 {$x + 0.2} {$ytop}
        keep $port {$x - 0.2} 0.3 {$x + 0.2} 1.3
        set x [expr {$x + 1.0}]
    }

    # Draw the VDD grid on TopMetal2: a bar along the top, a bar over the undamped row of the
    # decoupling, and stripes between them
    set column_right [expr {$x0 + 100.0}]
    set ybar [expr {$::row_bottom(0) + 30.6}]
    draw metal7 4.0 {$decap_top - 8.8} {$column_right} {$decap_top}
    draw metal7 4.0 {$ybar - 4.0} {$x0 + 36.0} {$ybar + 4.0}
    draw via6 6.0 {$ybar - 2.5} {$decap_right - 6.0} {$ybar + 2.5}
    for {set column 0} {$column < 4} {incr column} {
        set xc [expr {$column * 63.2 + 30.6}]
        draw metal7 {$xc - 5.0} {$ybar} {$xc + 5.0} {$decap_top}
    }

    # Land a spur on each bias cell's VDD plate. TopMetal2 wider than 30 um needs slits
    # (Slt.c), so the spurs are 20 um wide.
    lassign $bias_cc cx1 cy1 cx2 cy2
    set xs [expr {$xb + ($cx1 + $cx2) / 2.0}]
    set yc1 [mapped $map1 $cy2]
    set yc2 [mapped $map1 $cy1]
    draw metal7 {$xs - 10.0} {$ybar} {$xs + 10.0} {$yc2 - 4.0}
    draw via6 {$xs - 10.0} {$yc1 + 4.0} {$xs + 10.0} {$yc2 - 4.0}
    set yc1 [mapped $map2 $cy1]
    set yc2 [mapped $map2 $cy2]
    draw metal7 {$xs - 10.0} {$yc1 + 4.0} {$xs + 10.0} {$decap_top}
    draw via6 {$xs - 10.0} {$yc1 + 4.0} {$xs + 10.0} {$yc2 - 4.0}

    # Feed the stages' load resistors from the bars
    lassign $::vdd1 x1 y1 x2 y2
    draw metal7 {$x1} {$ybar} {$x2} {$y2}
    lassign $::vdd2 x1 y1 x2 y2
    draw metal7 {$x1} {$y1} {$x2} {$decap_top}
    keep VDD 4.0 {$decap_top - 8.8} 10.0 {$decap_top}

    # Place node N's decoupling in a row above the core, ending over the stage column, and
    # join the top plates with a TopMetal1 bar and the bottom plates with Metal5 bridges
    set pitch [expr {$::cn_side + 3.2}]
    set plate [expr {$::cn_side + 1.2}]
    set ycn [expr {$decap_top + 3.0}]
    set yc [expr {$ycn + $plate / 2.0}]
    set xcn [expr {$column_right - $::cn_count * $pitch + 2.0}]
    for {set column 0} {$column < $::cn_count} {incr column} {
        capacitor S2_CN[expr {$column + 1}] [expr {$xcn + $column * $pitch}] $ycn $::cn_side $::cn_side
    }
    draw metal6 {$xcn + 4.0} {$yc - 3.0} {$xcn + ($::cn_count - 1) * $pitch + $plate - 4.0} {$yc + 3.0}
    for {set column 1} {$column < $::cn_count} {incr column} {
        set xg [expr {$xcn + $column * $pitch - 2.0}]
        draw metal5 {$xg - 1.0} {$yc - 5.0} {$xg + 3.0} {$yc + 5.0}
    }

    # Return the bottom plates to VSS through the decoupling's bottom plates where a row plate
    # overlaps one of the top row's
    for {set column 0} {$column < $::cn_count} {incr column} {
        set a1 [expr {$xcn + $column * $pitch}]
        foreach span $::decap_top_plates {
            lassign $span b1 b2
            set left [expr {max($a1, $b1) + 6.0}]
            set right [expr {min($a1 + $plate, $b2) - 6.0}]
            if {$right - $left >= 10.0} {
                set xc [expr {($left + $right) / 2.0}]
                draw metal5 {$xc - 5.0} {$decap_top - 1.0} {$xc + 5.0} {$ycn + 1.0}
            }
        }
    }

    # Run N up from RN on Metal5 beside the stage column, and into the top plate of the row's
    # last capacitor on TopMetal1, where Lb2's far end is labelled
    lassign $::feed2 x1 y1 x2 y2
    set xf [expr {$x0 + 51.5}]
    draw metal5 {$x1} {$y1} {$xf + 2.0} {$y2}
    draw metal5 {$xf} {$y1} {$xf + 2.0} {$ycn - 2.0}
    via_stack 5 6 {$xf} {$ycn - 4.0} {$xf + 2.0} {$ycn - 2.0}
    draw metal6 {$xf} {$ycn - 4.0} {$xf + 2.0} {$yc}
    set xn [expr {$xcn + ($::cn_count - 1) * $pitch + $plate / 2.0}]
    draw via6 {$xn - 3.0} {$yc - 3.0} {$xn + 3.0} {$yc + 3.0}
    keep feed2 {$xn - 3.0} {$yc - 3.0} {$xn + 3.0} {$yc + 3.0}

    # Label the ports: the supplies and RF nodes on TopMetal2, the bias inputs at the edge
    foreach port {VDD VSS_input VSS_output rfin lbin1 base1 emitter1 collector1 supply1
            feed2 base2 collector2 supply2 output2} {
        label_port [lindex [split $port _] 0] metal7 {*}$::pad($port)
    }
    foreach port {itrim1 itrim2 nbias EN} {
        label_port $port metal4 {*}$::pad($port)
    }

    select top cell
    puts "radka28_core: [box values] um"
    gds write $::gds_dir/radka28_core.gds
}

# Build every block, and stop with a trace on the first fault
if {[catch {
    write_block radka28_bias bias
    write_block radka28_decap decap
    write_core
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
