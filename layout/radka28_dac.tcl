# radka28 trim DAC layout

set gds_dir [file normalize [expr {[info exists env(RADKA28_GDS)] ? $env(RADKA28_GDS) : "build/gds"}]]
set cell radka28_dac

# Geometry and device helpers shared with the core's script
source [file join [file dirname [info script]] magic_helpers.tcl]

# Substrate and well taps under a Metal1 rail 0.6 um high
proc rail {diffusion x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect ${diffusion}cont [expr {$x1 + 0.3}] [expr {$y - 0.15}] [expr {$x2 - 0.3}] [expr {$y + 0.15}]
}

# Devices

# Width of a generator device's outline, from a copy drawn once in a scratch cell
proc width_of {gencell parameters} {
    set key "$gencell $parameters"
    if {![info exists ::width($key)]} {
        load radka28_dac_scratch -force
        box values 0um 0um 0um 0um
        set probe probe[array size ::width]
        magic::gencell sg13g2::$gencell $probe {*}$parameters
        lassign [instance list abutment $probe] x1 y1 x2
        set ::width($key) [expr {$x2 - $x1}]
        load $::cell
    }
    return $::width($key)
}

# Place a generator device centred on x with its lower edge at y
proc fet {name gencell x y parameters} {
    device $name $gencell [expr {$x - [width_of $gencell $parameters] / 2.0}] $y {*}$parameters
}

# Channels: each level is a Metal3 track 1 um above the one below; nets that share a level
# must not overlap along it. Metal2 stubs run up or down from the devices to their tracks.

proc channel {name y0 levels} {
    set y $y0
    foreach level $levels {
        foreach net $level {
            set ::track($name,$net) $y
            set ::span($name,$net) {}
        }
        set y [expr {$y + 1.0}]
    }
    set ::levels($name) $levels
    return [expr {$y - 1.0}]
}

proc track_y {channel net} {
    if {![info exists ::track($channel,$net)]} {
        error "channel $channel has no track for $net"
    }
    return $::track($channel,$net)
}

# Keep a Metal2 run for the check that runs of different nets never meet
proc keep_run {net x low high} {
    foreach run $::runs {
        lassign $run other ox olow ohigh
        if {$other ne $net && abs($ox - $x) < 0.42 && $low < $ohigh + 0.21 && $olow < $high + 0.21} {
            error "the run of $net at x = $x meets the run of $other at x = $ox"
        }
    }
    lappend ::runs [list $net $x $low $high]
}

# Run a stub from a Metal1 point to its net's track
proc stub {channel net x y} {
    set ytrack [track_y $channel $net]
    keep_run $net $x [expr {min($y, $ytrack) - 0.21}] [expr {max($y, $ytrack) + 0.21}]
    lappend ::span($channel,$net) $x
    narrow_via via1 $x $y
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ytrack
    narrow_via via2 $x $ytrack
}

# Join a net's tracks in several channels with a Metal2 strap
proc strap {net x channels} {
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        lappend ys $y
        lappend ::span($channel,$net) $x
        narrow_via via2 $x $y
    }
    set ys [lsort -real $ys]
    keep_run $net $x [expr {[lindex $ys 0] - 0.21}] [expr {[lindex $ys end] + 0.21}]
    rect metal2 [expr {$x - 0.1}] [lindex $ys 0] [expr {$x + 0.1}] [lindex $ys end]
}

# Bring a track to x, for a pin at the cell's edge
proc reach {channel net x} {
    track_y $channel $net
    lappend ::span($channel,$net) $x
}

# Raise a net from its track to the cell's upper edge on Metal4, and label it there
proc riser {channel net x ytop} {
    set y [track_y $channel $net]
    lappend ::span($channel,$net) $x
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.22}] [expr {$x + 0.2}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.22}] [expr {$x + 0.2}] $ytop
    label_port $net metal4 [expr {$x - 0.2}] [expr {$ytop - 1.0}] [expr {$x + 0.2}] $ytop
}

# Draw each net's track over the span of its stubs
proc draw_channel {name} {
    foreach level $::levels($name) {
        set spans {}
        foreach net $level {
            if {[llength $::span($name,$net)] == 0} {
                error "track $net in channel $name serves nothing"
            }
            set xs [lsort -real $::span($name,$net)]
            set x1 [expr {[lindex $xs 0] - 0.3}]
            set x2 [expr {[lindex $xs end] + 0.3}]
            foreach other $spans {
                lassign $other onet ox1 ox2
                if {$x1 < $ox2 + 0.3 && $ox1 < $x2 + 0.3} {
                    error "tracks $net and $onet share a level of channel $name and overlap"
                }
            }
            lappend spans [list $net $x1 $x2]
            set y $::track($name,$net)
            rect metal3 $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}]
        }
    }
}

# Wiring at the devices

# Metal1 from a stripe to a supply rail
proc to_rail {x y yrail} {
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $yrail
}

# A Metal1 tab from a gate contact strip toward the channel, and the point of its via
proc gate_tab {x y side} {
    set sign [expr {$side eq "up" ? 1 : -1}]
    set end [expr {$y + $sign * 0.58}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - $sign * 0.08}] [expr {$x + 0.16}] $end
    return [expr {$end - $sign * 0.21}]
}

# Tie a gate contact strip to the stripe beside it with a Metal1 L, on the gate's side. The
# strip ends 0.2 um inside the stripe's outer edge.
proc gate_tie {xstripe ystripe xstrip ystrip} {
    set sign [expr {$ystrip > $ystripe ? 1 : -1}]
    rect metal1 [expr {$xstripe - 0.13}] $ystripe [expr {$xstripe + 0.13}] [expr {$ystrip + $sign * 0.08}]
    rect metal1 $xstripe [expr {$ystrip - 0.08}] $xstrip [expr {$ystrip + 0.08}]
}

# Unit array

# Units of 1 um by 10 um, each its own device. Rows face each other in pairs across a channel,
# the lower one with its gates up; they are shifted 0.5 um apart so that their stubs never
# share an x. Both ends of every row hold a dummy.
set unit_pitch 10.9
set unit {w 1 l 10 nf 1 guard 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0}

# Bottom row first. R is the reference diode, A and B the fixed legs of itrim1 and itrim2,
# A4 to A0 and B4 to B0 their binary legs and d a spare dummy. The units of the series legs
# (A1, B1, A0 and B0) are joined in reading order, so that A0 and B0 each run from one row
# into the other across the channel.
set pattern {
    {d  R  A  B  R  A  B  R  A  B  R  A  R  B  A  R}
    {A  B  R  A  B  R  A  B  R  A  B  R  A  B  R  R}
    {R  A  A3 B4 A4 A0 A0 B2 B1 B1 B0 B0 A4 B4 B3 B}
    {B  B3 B4 A4 B0 B0 A1 A1 A2 A0 A0 A4 B4 A3 A  R}
    {R  R  B  A  R  B  A  d  B  A  R  B  A  R  B  A}
    {R  A  B  R  A  R  B  B  R  B  A  R  B  A  R  d}
}

# Gate and drain of each kind, and the names of a series leg's inner nodes
array set leg {
    R  {IREF  IREF}
    A  {nbias s1}   B  {nbias s2}
    A4 {g4 s1}      B4 {g4 s2}
    A3 {g3 s1}      B3 {g3 s2}
    A2 {g2 s1}      B2 {g2 s2}
    A1 {g1 s1 s1b1} B1 {g1 s2 s2b1}
    A0 {g0 s1 s1b0} B0 {g0 s2 s2b0}
}
set unit_counts {R 25 A 21 B 21 A4 4 B4 4 A3 2 B3 2 A2 1 B2 1 A1 2 B1 2 A0 4 B0 4}

proc check_pattern {} {
    foreach row $::pattern {
        if {[llength $row] != 16} {
            error "a row of the unit array holds [llength $row] units, not 16"
        }
        foreach kind $row {
            if {$kind ne "d" && ![info exists ::leg($kind)]} {
                error "unknown unit $kind in the array"
            }
            incr count($kind)
        }
    }
    foreach {kind units} $::unit_counts {
        if {![info exists count($kind)] || $count($kind) != $units} {
            error "the array holds [expr {[info exists count($kind)] ? $count($kind) : 0}] units $kind, not $units"
        }
    }
}

# Place the rows, and keep each unit's kind, row, column, x and side
proc place_array {x0 rows_y} {
    set ::array_units {}
    for {set row 0} {$row < 6} {incr row} {
        set side [expr {$row % 2 ? "down" : "up"}]
        set shift [expr {$row % 2 ? 0.5 : -0.5}]
        set contacts [expr {$side eq "up" ? {topc 1 botc 0} : {topc 0 botc 1}}]
        set kinds [concat d [lindex $::pattern $row] d]
        for {set column 0} {$column < 18} {incr column} {
            set name U${row}_$column
            set x [expr {$x0 + ($column + 0.5) * $::unit_pitch + $shift}]
            fet $name sg13_lv_nmos $x [lindex $rows_y $row] [concat $::unit $contacts]
            lappend ::array_units [list $name [lindex $kinds $column] $row $column $x $side]
        }
    }
}

proc mean {points} {
    set sx 0.0
    set sy 0.0
    foreach point $points {
        set sx [expr {$sx + [lindex $point 0]}]
        set sy [expr {$sy + [lindex $point 1]}]
    }
    return [list [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}]]
}

# Print the centroid of each kind and of each output against the centre of the 96 inner slots
proc report_centroids {} {
    foreach entry $::array_units {
        lassign $entry name kind row column x
        if {$column == 0 || $column == 17} {
            continue
        }
        set point [list $x [lindex [pin $name D] 1]]
        lappend points(slots) $point
        if {$kind eq "d"} {
            continue
        }
        lappend points($kind) $point
        if {$kind ne "R"} {
            lappend points(itrim[expr {[string index $kind 0] eq "A" ? 1 : 2}]) $point
        }
    }
    lassign [mean $points(slots)] cx cy
    set report "centroids against the array's centre, um:"
    foreach group [lsort [array names points]] {
        if {$group ne "slots"} {
            lassign [mean $points($group)] x y
            append report [format " %s %+.2f %+.2f," $group [expr {$x - $cx}] [expr {$y - $cy}]]
        }
    }
    puts [string trimright $report ,]
}

# Wire every unit: drains and gates by stubs to their channel, sources to the rail, series
# legs unit to unit, dummies and the diode by a gate tie
proc wire_array {rails} {

    # Gather each series leg's units in reading order
    foreach entry $::array_units {
        lassign $entry name kind
        if {[info exists ::leg($kind)] && [llength $::leg($kind)] == 3} {
            lappend chain($kind) $entry
        }
    }

    foreach entry $::array_units {
        lassign $entry name kind row column x side
        set channel array[expr {$row / 2}]
        set yrail [lindex $rails [expr {($row + 1) / 2}]]
        lassign [pin $name D] xd yd
        lassign [pin $name S] xs ys
        lassign [pin $name G] xg yg
        set tab [expr {$side eq "up" ? $x - 2.5 : $x + 2.5}]

        # Tie the dummies off: both stripes to the rail, the gate to its right stripe
        if {$kind eq "d"} {
            to_rail $xd $yd $yrail
            to_rail $xs $ys $yrail
            gate_tie $xs $ys [expr {$x + 4.8}] $yg
            continue
        }

        # Tie a diode's gate to its drain, and run every other gate to its track
        lassign $::leg($kind) gate drain stem
        if {$gate eq $drain} {
            gate_tie $xd $yd [expr {$x - 4.8}] $yg
        } else {
            stub $channel $gate $tab [gate_tab $tab $yg $side]
        }

        # Single legs: drain to its track, source to the rail
        if {$stem eq ""} {
            stub $channel $drain $xd $yd
            to_rail $xs $ys $yrail
            continue
        }

        # Series legs: the first unit's drain is the output, the last unit's source is VSS,
        # and each inner node joins the next unit by a jumper in the row or across the channel
        set units $chain($kind)
        set index [lsearch -index 0 $units $name]
        if {$index == 0} {
            stub $channel $drain $xd $yd
        }
        if {$index == [llength $units] - 1} {
            to_rail $xs $ys $yrail
            continue
        }
        lassign [lindex $units [expr {$index + 1}]] next - next_row next_column
        lassign [pin $next D] xn yn
        if {$next_row == $row && $next_column == $column + 1} {
            rect metal1 [expr {$xs - 0.13}] [expr {$ys - 0.43}] [expr {$xn + 0.13}] [expr {$yn + 0.43}]
        } else {
            set node ${stem}_[expr {$index + 1}]
            stub $channel $node $xs $ys
            stub $channel $node $xn $yn
        }
    }
}

# Switches and inverters

# A switch transistor of 0.13 um length. Its contacts leave no room for a gate via between
# them, so the gate leaves on Metal1 to a via beside the left stripe.
set switch_nmos {w 0.5 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
set switch_pmos {w 1 l 0.13 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}

proc switch_fet {name type x nets} {
    lassign $nets left right gate
    if {$type eq "n"} {
        fet $name sg13_lv_nmos $x $::nmos_row $::switch_nmos
        set supply VSS
        set yrail $::vss_rail
        set shift -0.03
    } else {
        fet $name sg13_lv_pmos $x $::pmos_row $::switch_pmos
        set supply VDD
        set yrail $::vdd_rail
        set shift 0.03
    }

    # Stripes to the rail or the channel; the via keeps clear of the gate contact
    foreach label {D S} net [list $left $right] {
        lassign [pin $name $label] xp yp
        if {$net eq $supply} {
            to_rail $xp $yp $yrail
        } else {
            stub band $net $xp [expr {$yp + $shift}]
        }
    }

    # Gate out beside the left stripe
    lassign [pin $name G] xg yg
    set xvia [expr {$xg - 0.9}]
    rect metal1 $xvia [expr {$yg - 0.08}] $xg [expr {$yg + 0.08}]
    stub band $gate $xvia $yg
}

# An enable or bit cell: the inverter of its input, the transmission gate from source to
# output, and the pull-down that holds the output at VSS while the input is low. Names are
# the schematic's: inverter, pass NMOS, pass PMOS, pull-down.
proc switch_cell {x names input inverted source output} {
    lassign $names inverter_n inverter_p pass_n pass_p pull_down
    switch_fet $inverter_n n $x [list $inverted VSS $input]
    switch_fet $inverter_p p [expr {$x + 1.6}] [list $inverted VDD $input]
    switch_fet $pass_n n [expr {$x + 3.2}] [list $output $source $input]
    switch_fet $pass_p p [expr {$x + 4.8}] [list $output $source $inverted]
    switch_fet $pull_down n [expr {$x + 6.4}] [list $output VSS $inverted]
}

# Cascodes and their bias

# MVN and MVD1: two fingers of the unit, sources at both ends, drain in the middle
proc pair_of_units {name x drain gate} {
    fet $name sg13_lv_nmos $x $::nmos_row \
        {w 1 l 10 nf 2 guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
    lassign [pin $name D0] x0 y0
    lassign [pin $name S1] x1 y1
    to_rail $x0 $y0 $::vss_rail
    to_rail [expr {2 * $x1 - $x0}] $y0 $::vss_rail
    stub band $drain $x1 $y1
    lassign [pin $name G] xg yg
    set tab [expr {($x0 + $x1) / 2.0}]
    stub band $gate $tab [gate_tab $tab $yg up]
}

# A cascode of 12 fingers: drains on the even stripes, sources on the odd ones, and the
# gate strip carried past the right end to its via
proc cascode {name x drain source} {
    fet $name sg13_lv_nmos $x $::nmos_row \
        {w 1 l 0.5 nf 12 guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0}
    lassign [pin $name D0] x0 y0
    lassign [pin $name S1] x1 y1
    set pitch [expr {$x1 - $x0}]
    for {set stripe 0} {$stripe <= 12} {incr stripe} {
        stub band [expr {$stripe % 2 ? $source : $drain}] [expr {$x0 + $stripe * $pitch}] $y0
    }
    lassign [pin $name G] xg yg
    set xvia [expr {$x0 + 12 * $pitch + 0.62}]
    rect metal1 $xg [expr {$yg - 0.08}] $xvia [expr {$yg + 0.08}]
    stub band vcasc $xvia $yg
}

# Build the cell

proc draw_dac {} {
    check_pattern

    # Rows of the array from the bottom edge: rail, row, channel, row, rail and so on, with
    # 0.45 um between a row's poly end and its rail's tap
    set x0 7.0
    set rail_y 0.35
    set rails [list $rail_y]
    set rows_y {}
    foreach channel {array0 array1 array2} levels {
        {s1 IREF nbias s2}
        {s1 IREF nbias s2 g4 g3 g2 g1 g0 s1b0_2 s2b0_2}
        {s1 IREF nbias s2}} {
        set lower [expr {$rail_y + 0.75}]
        lappend rows_y $lower
        set last [channel $channel [expr {$lower + 1.55 + 1.2}] $levels]
        set upper [expr {$last + 1.2}]
        lappend rows_y $upper
        set rail_y [expr {$upper + 1.55 + 0.75}]
        lappend rails $rail_y
    }
    place_array $x0 $rows_y
    set array_right [expr {$x0 + 18 * $::unit_pitch + 1.0}]

    # The band above the array: switch NMOS row on the array's top rail, a channel, and the
    # PMOS row under the VDD rail
    set ::vss_rail $rail_y
    set ::nmos_row [expr {$rail_y + 0.75}]
    set last [channel band [expr {$::nmos_row + 1.55 + 1.2}] {
        {enb trim4_n trim3_n trim2_n trim1_n trim0_n vcasc}
        {pcas vmid itrim1 itrim2}
        s1 s2 g4 g3 g2 g1 g0 nbias IREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0}]
    set ::pmos_row [expr {$last + 1.2}]
    set ::vdd_rail [expr {$::pmos_row + 4.55 + 0.75}]
    set top [expr {$::vdd_rail + 0.9}]

    # Wire the array, and report its centroids
    wire_array $rails
    report_centroids

    # Place the enable cell and the bit cells, 9.6 um apart
    set x 9.0
    switch_cell $x {MENN MENP MENTN MENTP MENPD} EN enb IREF nbias
    foreach bit {4 3 2 1 0} {
        set x [expr {$x + 9.6}]
        switch_cell $x [list MI${bit}N MI${bit}P MS${bit}N MS${bit}P MS${bit}D] \
            TRIM$bit trim${bit}_n nbias g$bit
    }
    set xg [expr {$x + 9.6 - 1.0}]

    # Place the cascode bias: MVN and MVD1 in the NMOS row with MVD2 after them, MVP1 and
    # MVP2 above MVN's right finger
    pair_of_units MVN [expr {$xg + 10.53}] pcas nbias
    pair_of_units MVD1 [expr {$xg + 32.59}] vmid vmid
    fet MVD2 sg13_lv_nmos [expr {$xg + 45.12}] $::nmos_row \
        {w 1 l 0.5 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
    lassign [pin MVD2 D] xd yd
    lassign [pin MVD2 S] xs ys
    lassign [pin MVD2 G] xgate ygate
    gate_tie $xd $yd [expr {$xgate - 0.1}] $ygate
    stub band vcasc $xd $yd
    stub band vmid $xs $ys

    set pmos {w 4 l 2 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
    foreach name {MVP1 MVP2} xc [list [expr {$xg + 16.0}] [expr {$xg + 21.0}]] drain {pcas vcasc} {
        fet $name sg13_lv_pmos $xc $::pmos_row $pmos
        lassign [pin $name D] xd yd
        lassign [pin $name S] xs ys
        lassign [pin $name G] xgate ygate
        to_rail $xs $ys $::vdd_rail
        stub band $drain $xd [expr {$yd + 0.5}]
        if {$name eq "MVP1"} {
            gate_tie $xd $yd [expr {$xgate - 0.8}] $ygate
        } else {
            stub band pcas $xgate [gate_tab $xgate $ygate down]
        }
    }

    # Place the cascodes either side of the output pins
    set xpins [expr {$xg + 61.0}]
    cascode MC1 [expr {$xg + 53.55}] itrim1 s1
    cascode MC2 [expr {$xg + 70.93}] itrim2 s2

    # Strap the array's channels to the band in the left margin
    set x 1.0
    foreach net {s1 s2 nbias IREF} {
        strap $net $x {array0 array1 array2 band}
        set x [expr {$x + 0.6}]
    }
    foreach net {g4 g3 g2 g1 g0} {
        strap $net $x {array1 band}
        set x [expr {$x + 0.6}]
    }

    # Draw the rails: VSS under and over every pair of rows, joined by a bar at the right,
    # and VDD in the well over the PMOS row
    foreach y $rails {
        rail psubdiff [expr {$x0 - 0.5}] $array_right $y
    }
    rect metal1 $array_right [expr {[lindex $rails 0] - 0.3}] [expr {$array_right + 1.5}] \
        [expr {[lindex $rails end] + 0.3}]
    set well_right [expr {$xg + 25.0}]
    rect nwell 0 [expr {$::pmos_row - 0.3}] $well_right $top
    rail nsubdiff 0.3 [expr {$well_right - 0.5}] $::vdd_rail
    rect metal1 0 [expr {$::vdd_rail - 0.3}] 0.3 [expr {$::vdd_rail + 0.3}]

    # Label the ports: the outputs and the enable on Metal4 at the upper edge, in the order of
    # the core's pins above them; the inputs at the left edge and the supplies at the corners
    foreach net {itrim1 itrim2 nbias EN} {
        riser band $net $xpins $top
        set xpins [expr {$xpins + 1.0}]
    }
    foreach net {IREF EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0} {
        reach band $net 0.3
        set y [track_y band $net]
        label_port $net metal3 0.0 [expr {$y - 0.22}] 0.4 [expr {$y + 0.22}]
    }
    label_port VDD metal1 0.0 [expr {$::vdd_rail - 0.3}] 1.0 [expr {$::vdd_rail + 0.3}]
    label_port VSS metal1 [expr {$x0 - 0.5}] [expr {[lindex $rails 0] - 0.3}] [expr {$x0 + 0.5}] \
        [expr {[lindex $rails 0] + 0.3}]

    # Draw the tracks over what they serve
    foreach channel {array0 array1 array2 band} {
        draw_channel $channel
    }
}

# Draw the cell, and stop with a trace on the first fault
set runs {}
if {[catch {
    load $cell -force
    draw_dac
    select top cell
    puts "radka28_dac: [box values] um"
    gds write $gds_dir/radka28_dac.gds
}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
