# Every coordinate passes through the current frame, x' = ox + fx x and y' = oy + fy y, so one
# piece of code draws a part of the core and, in another frame, its mirror or point image.

set ox 0
set fx 1
set oy 0
set fy 1

proc frame {{x0 0} {sx 1} {y0 0} {sy 1}} {
    lassign [list $x0 $sx $y0 $sy] ::ox ::fx ::oy ::fy
}

proc X {x} { expr {$::ox + $::fx * $x} }
proc Y {y} { expr {$::oy + $::fy * $y} }

proc area {x1 y1 x2 y2} {
    set xs [lsort -real [list [X $x1] [X $x2]]]
    set ys [lsort -real [list [Y $y1] [Y $y2]]]
    box [lindex $xs 0]um [lindex $ys 0]um [lindex $xs 1]um [lindex $ys 1]um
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

# Via stack from layer index lo up to hi (1 = Metal1 ... 5 = Metal5) on a square of side s.
proc stack {x y lo hi {s 0.4}} {
    set h [expr {$s / 2}]
    for {set n $lo} {$n <= $hi} {incr n} {
        rect m$n [expr {$x - $h - 0.1}] [expr {$y - $h - 0.1}] [expr {$x + $h + 0.1}] [expr {$y + $h + 0.1}]
        if {$n < $hi} { rect via$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
    }
}

# A generated device centred on x, its bottom (or its top, with top 1) at y. flip turns it left
# to right (drain on the right); a frame with fx -1 flips it once more. Frames with fy -1 are
# not used for devices. Returns its width and height.
proc dev {name cell flip x y params {top 0}} {
    if {$::fy < 0} { error "device $name in a frame turned upside down" }
    box 0 0 0 0
    magic::gencell sg13g2::$cell $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    if {$top} { set y [expr {$y - $h}] }
    if {$::fx < 0} { set flip [expr {!$flip}] }
    move to [expr {[X $x] - $w / 2}]um [Y $y]um
    if {$flip} { sideways }
    select clear
    return [list $w $h]
}

# A bank unit (or a smaller cap_cmim of side w) centred on x y.
proc unit {name x y {w 0}} {
    if {$w == 0} { set w $::UNIT }
    set half [expr {($w + 1.2) / 2}]
    box [expr {[X $x] - $half}]um [expr {[Y $y] - $half}]um [expr {[X $x] - $half}]um [expr {[Y $y] - $half}]um
    magic::gencell sg13g2::cap_cmim $name w $w l $w
    lappend ::placed [list $name [X $x] [Y $y]]
}

# A label on a small piece of the pin's metal, centred on x y.
proc pin {name layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box [X $x]um [Y $y]um [X $x]um [Y $y]um
    label $name c $layer
    port make
}

# BANK ROWS
# A bank fills three rows on each side of the street. Counted from the street outward, a row holds
# an inner bit (whose bottom plate the street reaches directly), an outer bit (reached by a link
# along the channel), then C0 and spare units up to the ring. Both b5 strips lie in the rows of
# types R1 and R2, which are neighbours, and are strapped across their channel.
set row_bits {R1 {b1 1 b5 8} R2 {b2 2 b5 8} R3 {b3 4 b4 8}}

proc row_width {c0} {
    set upper [expr {($c0 + 1) / 2}]
    set inner 0
    dict for {type bits} $::row_bits { incr inner [expr {[lindex $bits 1] + [lindex $bits 3]}] }
    expr {max(12, int(ceil(($inner + $upper) / 3.0)))}
}

# Items of one row from the street outward: b<k>, c0 or sp. C0 fills R3 first, then R2, then R1.
proc row_items {type c0 width} {
    set left $c0
    foreach t {R3 R2 R1} {
        lassign [dict get $::row_bits $t] inner ni outer no
        set room [expr {$width - $ni - $no}]
        set take [expr {min($room, $left)}]
        set left [expr {$left - $take}]
        if {$t eq $type} {
            set items [concat [lrepeat $ni $inner] [lrepeat $no $outer] [lrepeat $take c0]]
            return [concat $items [lrepeat [expr {$room - $take}] sp]]
        }
    }
}

# FINGERS
# Every unit has its own 0.28 um NMOS finger under the lower edge of its plate; bits add a 0.25 um
# PMOS finger in a well of their own. They are drawn upright in real y, yb being the row's plate
# bottom. The row's lines run in the channel below: the gates and vss on Metal2, vdd on Metal1 at
# the bottom. Short Metal1 drops reach them, so little wiring lies under the plate.
set FINGER "w 0.28 l 0.13 nf 1 m 1 viasrc 0 viadrn 0 viagate 0"
set FINGER_P "w 0.25 l 0.13 nf 1 m 1 viasrc 0 viadrn 0 viagate 0"
set channel_lines {g0 -0.35 g1 -0.85 g2 -1.35 g3 -1.85 vss -2.35 vdd -2.9}

proc line_y {yb name} { expr {$yb + [dict get $::channel_lines $name]} }

# A Metal1 drop at x from y down to a channel line: via1 onto a Metal2 line, or onto vdd itself.
proc drop {x y yb line {half 0.13}} {
    set yl [line_y $yb $line]
    rect m1 [expr {$x - $half}] [expr {$yl - 0.11}] [expr {$x + $half}] $y
    if {$line ne "vdd"} { via1 $x $yl }
}

# One unit's fingers at local x xu; gate lines gn (NMOS) and gp (PMOS) name channel slots, or
# vdd for a C0 unit's NMOS. Names must be unique.
proc fingers {name xu yb gn {gp ""}} {
    set un [expr {$xu + 1.0}]
    set up [expr {$xu - 1.6}]
    set xt [expr {$xu + 2.5}]
    set y [expr {$yb + 0.3}]
    lassign [dev fn$name sg13_lv_nmos 0 $un $y $::FINGER] - hn
    set yd [expr {$y + $hn / 2}]
    set tn [expr {$y + $hn}]

    # NMOS: gate down from the bottom pad, source to its tap, the tap down to vss
    rect m1 [expr {$un - 0.13}] [expr {$tn - 0.23}] [expr {$un + 0.13}] [expr {$tn + 0.15}]
    drop $un [expr {$y + 0.23}] $yb $gn
    rect m1 [expr {$un + 0.255}] [expr {$yd - 0.11}] [expr {$xt + 0.15}] [expr {$yd + 0.11}]
    area $xt [expr {$yb + 0.3}] [expr {$xt + 0.3}] [expr {$yb + 1.3}]
    sg13g2::subconn_draw
    drop [expr {$xt + 0.15}] [expr {$yb + 0.3}] $yb vss 0.15
    rect m1 [expr {$un - 0.7}] [expr {$yd - 0.11}] [expr {$un - 0.255}] [expr {$yd + 0.11}]
    via1 [expr {$un - 0.55}] $yd
    set xs [expr {$un - 0.55}]

    if {$gp ne ""} {
        # PMOS in its own well: gate down, source down to vss, drain to the NMOS drain
        lassign [dev fp$name sg13_lv_pmos 0 $up $y $::FINGER_P] - hp
        set ye [expr {$y + $hp / 2}]
        set tp [expr {$y + $hp}]
        rect nwell [expr {$up - 1.0}] [expr {$yb - 0.1}] [expr {$up + 1.0}] [expr {$yb + 2.4}]
        rect m1 [expr {$up - 0.13}] [expr {$tp - 0.23}] [expr {$up + 0.13}] [expr {$tp + 0.15}]
        drop $up [expr {$y + 0.23}] $yb $gp
        rect m1 [expr {$up + 0.255}] [expr {$ye - 0.11}] [expr {$up + 0.7}] [expr {$ye + 0.11}]
        drop [expr {$up + 0.55}] $ye $yb vss 0.15
        rect m1 [expr {$up - 0.7}] [expr {$ye - 0.11}] [expr {$up - 0.255}] [expr {$ye + 0.11}]
        via1 [expr {$up - 0.55}] $ye
        rect m2 [expr {$up - 0.7}] [expr {$ye - 0.11}] [expr {$un - 0.4}] [expr {$ye + 0.11}]
        rect m2 [expr {$un - 0.7}] [expr {min($yd, $ye) - 0.11}] [expr {$un - 0.4}] [expr {max($yd, $ye) + 0.11}]
        set xs [expr {$xu - 0.3}]

        # well tie above the PMOS, to vdd beside it
        set yw [expr {$yb + 1.9}]
        area [expr {$up - 0.15}] [expr {$yw - 0.15}] [expr {$up + 0.15}] [expr {$yw + 0.15}]
        paint nsc
        area [expr {$up - 0.22}] [expr {$yw - 0.22}] [expr {$up + 0.22}] [expr {$yw + 0.22}]
        paint nsd
        rect m1 [expr {$up - 1.45}] [expr {$yw - 0.15}] [expr {$up + 0.15}] [expr {$yw + 0.15}]
        drop [expr {$up - 1.3}] [expr {$yw + 0.15}] $yb vdd 0.15
    }
    stack $xs [expr {$yd + ($gp ne "" ? 0.0 : 0.0)}] 2 5 0.3
}
