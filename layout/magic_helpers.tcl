# radka28 Magic layout helpers

# Geometry

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# A stub's vias are 0.22 um wide and take their end caps above and below, so that a stub
# fits between two stripes of a short-channel transistor
proc narrow_via {layer x y} {
    rect $layer [expr {$x - 0.11}] [expr {$y - 0.21}] [expr {$x + 0.11}] [expr {$y + 0.21}]
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make
}

# Devices

# Place a generator device with the lower left corner of its outline at (x, y), and keep
# its origin, outline and cell for the pin lookup
proc device {name gencell x y args} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$gencell $name {*}$args
    set abutment [instance list abutment $name]
    set definition [instance list celldef $name]
    load $definition
    if {[catch {property FIXED_BBOX} fixed] || $fixed eq ""} {
        select top cell
        set fixed [box values]
    }
    load $::cell
    set ::origin($name) [list [expr {[lindex $abutment 0] - [lindex $fixed 0]}] \
        [expr {[lindex $abutment 1] - [lindex $fixed 1]}]]
    set ::outline($name) $abutment
    set ::definition($name) $definition
    return $abutment
}

# Find a label of a placed generator cell, in the parent's coordinates
proc pin {name text} {
    set definition $::definition($name)
    if {![info exists ::labels($definition,$text)]} {
        load $definition
        box values -999um -999um -999um -999um
        catch {findlabel $text}
        set found [box values]
        load $::cell
        if {[lindex $found 0] == -999} {
            error "no label $text in $name"
        }
        set ::labels($definition,$text) [lrange $found 0 1]
    }
    lassign $::labels($definition,$text) x y
    lassign $::origin($name) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}
