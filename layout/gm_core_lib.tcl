# While ::mirror is 1, every x is reflected about ::axis, so one piece of code draws the left
# side of the core and, mirrored, the right side.

set mirror 0

proc X {x} { expr {$::mirror ? $::axis - $x : $x} }

# Set the box to a rectangle, mirrored where ::mirror asks.
proc area {x1 y1 x2 y2} {
    set a [X $x1]
    set b [X $x2]
    if {$a > $b} { lassign [list $b $a] a b }
    box ${a}um ${y1}um ${b}um ${y2}um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# A Via1 centred on x y, with its Metal1 and Metal2 landings.
proc via1 {x y} {
    foreach layer {m1 m2} { rect $layer [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}] }
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A generated device centred on x, its bottom (or its top, with top 1) at y. flip turns it left
# to right (drain on the right); a mirrored side flips it once more. Returns its width and height.
proc dev {name cell flip x y params {top 0}} {
    box 0 0 0 0
    magic::gencell sg13g2::$cell $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    if {$top} { set y [expr {$y - $h}] }
    set x [expr {$::mirror ? $::axis - $x - $w / 2 : $x - $w / 2}]
    if {$::mirror} { set flip [expr {!$flip}] }
    move to ${x}um ${y}um
    if {$flip} { sideways }
    select clear
    return [list $w $h]
}

# A label on a small piece of the pin's metal, centred on x y.
proc pin {name layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box [X $x]um ${y}um [X $x]um ${y}um
    label $name c $layer
    port make
}

# Point-symmetric placement of the banks. Rows r with r % 4 in {0, 3} hold banks a and c (node 1
# p and the replica p), the others b and d; in a row the two banks alternate column by column.
# Each left-bank unit (a, b) at (r, c) has its point image at (R-1-r, C-1-c), and the right bank
# (c, d) is the left bank mirrored, (r, c) -> (r, C-1-c). Point pairs are filled from the centre
# out, so every item of even count has its centroid on the array's centre. The lone LSB unit
# takes the pair nearest the centre, beside a C0 unit when C0 is odd, else beside an MSB unit;
# an odd spare takes the outermost pair beside an MSB unit, and spares sit at the array's edge,
# next to the dummy ring. Fills ::slot(r,c) with {bank item}, item c0, b0 to b5 or sp (spare).
proc rowtype {r} { expr {$r % 4 == 0 || $r % 4 == 3 ? 0 : 1} }
proc rowphase {r} { expr {$r % 4 >= 2} }

proc place_banks {rows cols c0} {
    global slot
    set units [expr {$c0 + 63}]
    foreach type {0 1} {
        set pairs {}
        for {set r 0} {$r < $rows / 2} {incr r} {
            if {[rowtype $r] != $type} continue
            for {set c 0} {$c < $cols} {incr c} {
                if {($c + [rowphase $r]) % 2} continue
                lappend pairs [list [expr {abs($r - ($rows - 1) / 2.0)}] [expr {abs($c - ($cols - 1) / 2.0)}] $c $r]
            }
        }
        set pairs [lsort -real -index 0 [lsort -real -index 1 [lsort -integer -index 2 $pairs]]]
        set count [dict create c0 $c0 b0 1 b1 2 b2 4 b3 8 b4 16 b5 32]
        set spare [expr {2 * [llength $pairs] - $units}]
        set mate [expr {$c0 % 2 ? "c0" : "b5"}]
        set fill [list [list b0 $mate]]
        dict incr count b0 -1
        dict incr count $mate -1
        set tail {}
        if {$spare % 2} {
            set tail [list {b5 sp}]
            dict incr count b5 -1
            incr spare -1
        }
        foreach item {c0 b1 b2 b3 b4 b5} {
            for {set n 0} {$n < [dict get $count $item]} {incr n 2} { lappend fill [list $item $item] }
        }
        for {set n 0} {$n < $spare} {incr n 2} { lappend fill {sp sp} }
        lappend fill {*}$tail
        if {[llength $fill] != [llength $pairs]} { error "bank placement: [llength $fill] fills for [llength $pairs] pairs" }
        lassign [lindex {{a c} {b d}} $type] left right
        foreach pair $pairs items $fill {
            lassign $pair - - c r
            lassign $items one two
            set r2 [expr {$rows - 1 - $r}]
            set c2 [expr {$cols - 1 - $c}]
            set slot($r,$c) [list $left $one]
            set slot($r2,$c2) [list $left $two]
            set slot($r,$c2) [list $right $one]
            set slot($r2,$c) [list $right $two]
        }
    }
}
