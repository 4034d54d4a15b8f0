# BANK SIZES, read by xschem/make_schematics.py for every bank
set C0   12         ;# fixed units; with node 1's parasitics the span stays over 3:1 at ff
set UNIT 8.89       ;# about 120 fF, so ss 85C trims near code 8 with its step under 3%
set HALF 6.25       ;# node 1's half unit, half a unit's capacitance with the perimeter

source [file join [file dirname [info script]] gm_core_lib.tcl]

# The transconductor row, left to right: i, f, r for Gm_in, Gm_fb and the replica, p and n for
# the side (input and output nets below). Each transconductor is symmetric about the row's
# centre, and each side's centroid lies a tenth of a unit from it.
set gm_order {ip fn in fp ip rn in rp fp rp in fn rn fn rn rp fp rp fp ip rn fn rn ip rp in fn ip fp in}
set gm_nets  {ip {inp n1p} in {inn n1n} fp {fbp n1p} fn {fbn n1n} rp {rip rop} rn {rin ron}}
set buses    {inp inn fbp fbn rip rin rop ron - n1n n1p}  ;# Metal3 buses, bottom up; a track left free

units microns
drc off
load gm_core -silent

# GEOMETRY
# A street at x = 0 splits the array. Node 1's banks (a, b) take the upper rows left of it and,
# point-mirrored, the lower rows right of it; the replica's banks (c, d) are node 1's mirror
# image about the street. Rows are 12 and a bank has three on each side.
set PLATE  [expr {$UNIT + 1.2}]     ;# Metal5 bottom plate
set XGAP   0.6
set YGAP   3.4                      ;# channel under each row: its finger lines and the links
set PX     [expr {$PLATE + $XGAP}]
set PY     [expr {$PLATE + $YGAP}]
set ROWS   12
set W      [row_width $C0]          ;# units from the street to the ring
set SH     24.2                     ;# street half width
set TRACK0 13.6                     ;# innermost bottom-plate track
set H      [expr {$ROWS * $PY - $YGAP}]
set YC     [expr {$H / 2}]
set XO     [expr {-$SH - $W * $PX - $PLATE}]  ;# outer edge of the ring

proc colx {k} { expr {-$::SH - $k * $::PX - $::PLATE / 2} }
proc rowy {r} { expr {$r * $::PY + $::PLATE / 2} }

set upper_rows {6 {a R1} 7 {a R2} 8 {b R1} 9 {b R2} 10 {a R3} 11 {b R3}}
set families [list \
    node    [dict create banks {a a b b} upper {0 1 0 1} lower [list 0 -1 $H -1] street {0 1} \
                 top {a n1p b n1n} exit {outer 0.6 inner 2.6 row -2.5}] \
    replica [dict create banks {a c b d} upper {0 -1 0 1} lower [list 0 1 $H -1] street {0 -1} \
                 top {c rbp d rbn} exit {outer 1.6 inner 3.6 row 2.5}]]

# Beside the ring (left frame, from its outer edge): the C0 lines on Metal4, then the collectors,
# upper rows' outermost since theirs run down past the lower rows' to the buses.
set collector {upper {p -16.5 n -21.0} lower {p -5.2 n -9.7}}
set c0_line   {a -0.6 c -1.3 b -2.0 d -2.7}
proc side_of {bank} { expr {$bank in {a c} ? "p" : "n"} }

# Buses under the ring column (offsets from its centre): the bits' gates on Metal3, vss on
# Metal1 nearest the array, vdd on Metal4 outermost.
set side_gates {b1 b2 b3 b4 b5 bb1 bb2 bb3 bb4 bb5}
proc gate_bus {line} { expr {[colx $::W] - 3.6 + 0.8 * [lsearch $::side_gates $line]} }
set VSS_BUS 4.6
set VDD_BUS -4.4

# Lines under the bottom ring row, all on Metal2, joining both sides
set bottom_nets {b0 bb0 b1 bb1 b2 bb2 b3 bb3 b4 bb4 b5 bb5 bpfa bpfb bpfc bpfd}
proc bottom_y {net} { expr {-4.75 - 0.6 * [lsearch $::bottom_nets $net]} }

# RING
# Dummy units around each side, both plates on vss
set placed {}
foreach side {0 1} {
    frame 0 [expr {$side ? -1 : 1}]
    set ring {}
    for {set r -1} {$r <= $ROWS} {incr r} { lappend ring [list $r $W] }
    for {set k 0} {$k < $W} {incr k} { lappend ring [list -1 $k] [list $ROWS $k] }
    foreach spot $ring {
        lassign $spot r k
        unit ring${side}_[expr {$r + 1}]_$k [colx $k] [rowy $r]
    }
    for {set r -1} {$r < $ROWS} {incr r} {
        set x [colx $W]
        rect m5 [expr {$x - $PLATE / 2}] [expr {$r * $PY + $PLATE}] [expr {$x + $PLATE / 2}] [expr {($r + 1) * $PY}]
        rect m6 [expr {$x - 1}] [rowy $r] [expr {$x + 1}] [rowy [expr {$r + 1}]]
        if {$r % 4 == 0} {
            rect via5 [expr {$x - 0.5}] [expr {$r * $PY + $PLATE + 1.2}] [expr {$x + 0.5}] [expr {$r * $PY + $PLATE + 2.2}]
        }
    }
    foreach r [list -1 $ROWS] {
        for {set k 0} {$k < $W} {incr k} {
            set x [colx $k]
            rect m5 [expr {$x - $PLATE / 2 - $XGAP}] [expr {$r * $PY}] [expr {$x - $PLATE / 2}] [expr {$r * $PY + $PLATE}]
            rect m6 [colx [expr {$k + 1}]] [expr {[rowy $r] - 1}] $x [expr {[rowy $r] + 1}]
        }
    }
}

# BANK ROWS
# Each family draws its upper rows in one frame and their point image in another. Per row:
# units and their fingers, Metal5 straps between units of one bit (or of C0, or spares), the
# channel lines, the outer bit's link, C0's link to its line, the TopMetal2 track and collector.
proc strap {r k} {
    set x [colx $k]
    rect m5 [expr {$x - $::PLATE / 2 - $::XGAP}] [expr {$r * $::PY}] [expr {$x - $::PLATE / 2}] [expr {$r * $::PY + $::PLATE}]
}

set joins {}
foreach {family spec} $families {
    set bankmap [dict get $spec banks]
    foreach half {upper lower} {
        set fr [dict get $spec $half]
        frame {*}$fr
        set count [expr {$half eq "upper" ? ($C0 + 1) / 2 : $C0 / 2}]
        set b5 {}
        foreach {r row} $upper_rows {
            lassign $row bank type
            set bank [dict get $bankmap $bank]
            set items [row_items $type $count $W]
            lappend items ring
            lassign [dict get $::row_bits $type] inner ni outer no
            set real_row [expr {$half eq "upper" ? $r : $ROWS - 1 - $r}]
            set yb [expr {$real_row * $PY}]
            for {set k 0} {$k < $W} {incr k} {
                set item [lindex $items $k]
                set next [lindex $items [expr {$k + 1}]]
                if {$item eq "sp"} {
                    unit sp$bank${half}_${r}_$k [colx $k] [rowy $r]
                    rect m6 [colx [expr {$k + 1}]] [expr {[rowy $r] - 1}] [colx $k] [expr {[rowy $r] + 1}]
                } else {
                    unit $bank${item}${half}_${r}_$k [colx $k] [rowy $r]
                    lappend members($bank,$item) [list [X [colx $k]] [Y [rowy $r]]]
                }
                if {$item eq $next || ($item eq "sp" && $next in {sp ring})} { strap $r $k }
                if {$item eq "b5"} { lappend b5 $r $k }
            }

            # fingers and channel lines, upright in real y
            frame [lindex $fr 0] [lindex $fr 1]
            set gates [list g0 b[string index $inner 1] g1 bb[string index $inner 1] \
                            g2 b[string index $outer 1] g3 bb[string index $outer 1]]
            set kc -1
            for {set k 0} {$k < $W} {incr k} {
                set item [lindex $items $k]
                set name $bank$half${r}_$k
                if {$item eq $inner} { fingers $name [colx $k] $yb g0 g1 }
                if {$item eq $outer} { fingers $name [colx $k] $yb g2 g3 }
                if {$item eq "c0"} { fingers $name [colx $k] $yb vdd; set kc $k }
            }
            set xr [colx $W]
            set x1 [expr {[colx 0] + 3.0}]
            set y [line_y $yb vss]
            rect m2 [expr {$xr + $VSS_BUS - 0.15}] [expr {$y - 0.14}] $x1 [expr {$y + 0.14}]
            via1 [expr {$xr + $VSS_BUS}] $y
            foreach {slot net} $gates {
                set y [line_y $yb $slot]
                set xb [gate_bus $net]
                rect m2 [expr {$xb - 0.2}] [expr {$y - 0.14}] $x1 [expr {$y + 0.14}]
                rect via2 [expr {$xb - 0.14}] [expr {$y - 0.14}] [expr {$xb + 0.14}] [expr {$y + 0.14}]
            }
            set y [line_y $yb vdd]
            set xv [expr {$xr + 5.6}]
            rect m1 $xv [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
            stack $xv $y 1 4 0.2
            rect m4 [expr {$xr + $VDD_BUS - 0.2}] [expr {$y - 0.2}] $xv [expr {$y + 0.2}]
            lappend side_top([lindex $fr 1]) [expr {$yb - 0.2}]

            # C0's link on Metal2, from its outermost unit to its line beside the ring
            if {$kc >= 0} {
                set xc [expr {[colx $kc] - 3.8}]
                set yl [expr {$yb + 6.5}]
                set xl [expr {$XO + [dict get $c0_line $bank]}]
                stack $xc $yl 2 5 0.3
                rect m2 $xl [expr {$yl - 0.2}] $xc [expr {$yl + 0.2}]
                stack $xl $yl 2 4 0.2
                lappend c0_top([lindex $fr 1],$bank) $yl
            }
            frame {*}$fr

            # TopMetal2 track and collector
            set xc [expr {$XO + [dict get $collector $half [side_of $bank]]}]
            set y [rowy $r]
            rect m7 [expr {$xc - 1.5}] [expr {$y - 1}] [expr {[colx 0] + 1}] [expr {$y + 1}]
            foreach x [concat $xc [lmap k [lsearch -all -not -regexp $items {^(sp|ring)$}] {colx $k}]] {
                rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
            }
            lappend rows_of($family,$half,$bank) $y

            # street ends: the inner bit is reached under its first unit, the outer by a link
            if {$half eq "upper"} {
                set ly [expr {($r + 1) * $PY - $YGAP / 2}]
            } else {
                set ly [expr {($r + 1) * $PY - [dict get $spec exit outer]}]
            }
            if {$type ne "R2"} {
                set xin [expr {[colx $ni] + $PLATE / 2}]
                set yt [expr {$r * $PY + $PLATE}]
                rect via4 [expr {$xin - 1.0}] [expr {$yt - 0.6}] [expr {$xin - 0.6}] [expr {$yt - 0.2}]
                rect m4 [expr {$xin - 1.05}] [expr {$yt - 0.65}] [expr {$xin - 0.55}] [expr {$ly + 0.2}]
                rect m4 [expr {$xin - 1.05}] [expr {$ly - 0.2}] [expr {-$SH}] [expr {$ly + 0.2}]
                dict set joins $family $bank $outer $half [list [Y $ly] outer $real_row]
            }
            dict set joins $family $bank $inner $half [list [Y [rowy $r]] inner $real_row]
        }

        # both b5 strips of a bank across their channel
        foreach {r row} $upper_rows {
            lassign $row bank type
            if {$type ne "R1"} continue
            set ks1 [lmap {rr kk} $b5 {if {$rr != $r} continue; set kk}]
            set ks2 [lmap {rr kk} $b5 {if {$rr != $r + 1} continue; set kk}]
            set k1 [expr {max([tcl::mathfunc::min {*}$ks1], [tcl::mathfunc::min {*}$ks2])}]
            set k2 [expr {min([tcl::mathfunc::max {*}$ks1], [tcl::mathfunc::max {*}$ks2])}]
            rect m5 [expr {[colx $k2] - $PLATE / 2}] [expr {$r * $PY + $PLATE}] [expr {[colx $k1] + $PLATE / 2}] [expr {($r + 1) * $PY}]
        }
    }
}

# COLLECTORS
# TopMetal1 beside the ring over each bank's rows; node 1's run down to its buses and the
# replica's to its links below the transconductors.
foreach {family spec} $families {
    foreach half {upper lower} {
        frame {*}[dict get $spec $half]
        foreach {bank net} [dict get $spec top] {
            set xc [expr {$XO + [dict get $collector $half [side_of $bank]]}]
            set ys $rows_of($family,$half,$bank)
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 1.25}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 1.25}]
            rect m6 [expr {$xc - 1.2}] $y1 [expr {$xc + 1.2}] $y2
            set bottom($net,$half) [list [X $xc] [expr {min([Y $y1], [Y $y2])}]]
        }
    }
}

# STREET
# For each bit a Metal3 track from the upper rows' end (entry) down to the lower rows' end (exit),
# where it crosses the street on Metal4. Shorter spans lie nearer the centre.
set XN -25.5   ;# NMOS centre, bit 0 switch frame
set XP -28.2   ;# PMOS centre, in a well with its tap ring 1.4 um either side
set XJ -26.8   ;# drain jumper
set XT -24.0   ;# substrate tap strip
set XV -30.8   ;# vss line of the PMOS sources
proc gate_x {line} { expr {$line eq "b0" ? -0.4 : 0.4} }

# Bit 0 of each bank: a 2 x 2 block at the array's centre, its switches just under it
set BX [expr {($PLATE + $XGAP) / 2}]
set b0_top [expr {$YC - $XGAP / 2 - $PLATE - 0.3}]

# One bit 0 switch band at y in the switch frame: returns the drain's y.
proc band {bank y} {
    global XN XP XJ XT XV FINGER FINGER_P
    lassign [dev sn${bank}0 sg13_lv_nmos 0 $XN $y $FINGER] - hn
    set tn [expr {$y + $hn}]
    lassign [dev sp${bank}0 sg13_lv_pmos 1 $XP [expr {$tn + 0.35}] $FINGER_P 1] - hp
    set tp [expr {$tn + 0.35}]
    set yd [expr {$y + $hn / 2}]
    set ye [expr {$tp - $hp / 2}]
    lappend ::pmos_span [expr {$tp - $hp}] $tp

    # gate pads, their Metal1 grown away from the device, and the gate lines to the buses
    rect m1 [expr {$XN - 0.13}] [expr {$y - 0.28}] [expr {$XN + 0.13}] [expr {$y + 0.23}]
    rect via1 [expr {$XN - 0.1}] [expr {$y - 0.23}] [expr {$XN + 0.1}] [expr {$y - 0.03}]
    rect m1 [expr {$XN - 0.13}] [expr {$tn - 0.23}] [expr {$XN + 0.13}] [expr {$tn + 0.15}]
    rect m1 [expr {$XP - 0.13}] [expr {$tp - 0.23}] [expr {$XP + 0.13}] [expr {$tp + 0.28}]
    rect via1 [expr {$XP - 0.1}] [expr {$tp + 0.03}] [expr {$XP + 0.1}] [expr {$tp + 0.23}]
    rect m1 [expr {$XP - 0.13}] [expr {$tp - $hp - 0.15}] [expr {$XP + 0.13}] [expr {$tp - $hp + 0.23}]
    foreach line {b0 bb0} yl [list [expr {$y - 0.25}] [expr {$tn + 0.25}]] x0 [list $XN $XP] {
        set xb [expr {([gate_x $line] - $::ox) / $::fx}]
        rect m2 [expr {$xb - 0.2}] $yl [expr {$x0 + 0.3}] [expr {$yl + 0.35}]
        rect via2 [expr {$xb - 0.2}] $yl [expr {$xb + 0.2}] [expr {$yl + 0.35}]
        lappend ::gate_span($line) $yl
    }

    # contacts beside the strips, clear of the gate pads
    rect m1 [expr {$XN - 0.7}] [expr {$yd - 0.11}] [expr {$XN - 0.255}] [expr {$yd + 0.11}]
    rect m1 [expr {$XP + 0.255}] [expr {$ye - 0.11}] [expr {$XP + 0.7}] [expr {$ye + 0.11}]
    rect m1 [expr {$XP - 0.7}] [expr {$ye - 0.11}] [expr {$XP - 0.255}] [expr {$ye + 0.11}]
    via1 [expr {$XN - 0.55}] $yd
    via1 [expr {$XP + 0.55}] $ye
    via1 [expr {$XP - 0.55}] $ye
    # NMOS source to the tap strip, PMOS source to the vss line
    rect m1 [expr {$XN + 0.255}] [expr {$yd - 0.11}] [expr {$XT + 0.15}] [expr {$yd + 0.11}]
    rect m2 [expr {$XV - 0.2}] [expr {$ye - 0.11}] [expr {$XP - 0.4}] [expr {$ye + 0.11}]
    rect via2 [expr {$XV - 0.2}] [expr {$ye - 0.2}] [expr {$XV + 0.2}] [expr {$ye + 0.2}]
    rect m2 [expr {$XV - 0.2}] [expr {$ye - 0.2}] [expr {$XV + 0.2}] [expr {$ye + 0.2}]
    # drains meet on Metal2 and rise to Metal3 over the NMOS
    rect m2 [expr {$XJ - 0.2}] [expr {$yd - 0.11}] [expr {$XN - 0.4}] [expr {$yd + 0.11}]
    rect m2 [expr {$XP + 0.4}] [expr {$ye - 0.11}] [expr {$XJ + 0.2}] [expr {$ye + 0.11}]
    rect m2 [expr {$XJ - 0.2}] [expr {min($yd, $ye) - 0.2}] [expr {$XJ + 0.2}] [expr {max($yd, $ye) + 0.2}]
    rect via2 [expr {$XJ - 0.2}] [expr {$yd - 0.2}] [expr {$XJ + 0.2}] [expr {$yd + 0.2}]
    rect m3 [expr {$XJ - 0.2}] [expr {$yd - 0.2}] [expr {$XT + 0.3}] [expr {$yd + 0.2}]
    rect via2 [expr {$XT - 0.1}] [expr {$yd - 0.2}] [expr {$XT + 0.3}] [expr {$yd + 0.2}]
    return $yd
}

foreach {family spec} $families {
    set bankmap [dict get $spec banks]
    set pmos_span {}

    # join list, nearest the centre first
    set order {}
    foreach {r row} $upper_rows {
        lassign $row bank type
        lassign [dict get $::row_bits $type] inner - outer -
        lappend order [dict get $bankmap $bank] $inner
        if {$type ne "R2"} { lappend order [dict get $bankmap $bank] $outer }
    }

    # bit 0 switches under the block, with their column's tap strip, well and vss line
    lassign [dict get $spec street] - sx
    set cx [expr {-35.5 * $sx}]
    frame $cx [expr {-$sx}]
    set a [dict get $bankmap a]
    set b [dict get $bankmap b]
    set y [expr {$b0_top - 0.85 - 1.02}]
    set yd_b0 [band $b $y]
    set y [expr {$y - 1.1 - 1.02}]
    set yd_a0 [band $a $y]
    set y_vss [expr {$y - 0.85}]
    area $XT [expr {$y_vss - 0.2}] [expr {$XT + 0.3}] $b0_top
    sg13g2::subconn_draw
    set pbot [tcl::mathfunc::min {*}$pmos_span]
    area [expr {$XP - 1.4}] [expr {$pbot - 0.8}] [expr {$XP + 1.4}] [expr {[tcl::mathfunc::max {*}$pmos_span] + 0.8}]
    sg13g2::nwell_draw
    rect m3 [expr {$XV - 0.2}] [expr {$y_vss - 0.2}] [expr {$XV + 0.2}] $b0_top
    rect m3 [expr {$XV - 0.2}] [expr {$y_vss - 0.2}] [expr {$XT + 0.3}] [expr {$y_vss + 0.2}]
    stack [expr {$XT + 0.1}] $y_vss 1 3 0.2
    set pbot_of($family) $pbot
    set yvss_of($family) $y_vss

    # bit 0 units: b's under a's, each over its own switch
    frame 0 $sx
    foreach bank [list $a $b] dy [list 1 -1] {
        set x [expr {-$BX}]
        set y [expr {$YC + $dy * $BX}]
        unit $bank${bank}b0 $x $y
        lappend members($bank,b0) [list [X $x] [Y $y]]
    }
    frame $cx [expr {-$sx}]
    set yb [expr {$YC - $BX - $PLATE / 2 + 0.4}]
    rect m3 [expr {$XJ - 0.2}] $yd_b0 [expr {$XJ + 0.2}] [expr {$yb + 0.25}]
    stack $XJ $yb 3 5 0.4
    set xl [expr {-35.5 + 12.4}]
    set yu [expr {$YC + $BX}]
    rect m2 [expr {$XT - 0.1}] [expr {$yd_a0 - 0.2}] [expr {$xl + 0.2}] [expr {$yd_a0 + 0.2}]
    rect via2 [expr {$xl - 0.2}] [expr {$yd_a0 - 0.2}] [expr {$xl + 0.2}] [expr {$yd_a0 + 0.2}]
    rect m3 [expr {$xl - 0.2}] [expr {$yd_a0 - 0.2}] [expr {$xl + 0.2}] [expr {$yu + 0.2}]
    rect via3 [expr {$xl - 0.2}] [expr {$yu - 0.2}] [expr {$xl + 0.2}] [expr {$yu + 0.2}]
    rect m4 [expr {$XJ - 0.1}] [expr {$yu - 0.2}] [expr {$xl + 0.25}] [expr {$yu + 0.2}]
    rect via4 [expr {$XJ - 0.1}] [expr {$yu - 0.2}] [expr {$XJ + 0.3}] [expr {$yu + 0.2}]

    # column supplies: vss down to the ring at the street's edge, vdd up from the rail
    frame 0 $sx
    set xt [expr {-35.5 - $XT - 0.1}]
    rect m1 [expr {$xt - 0.15}] -4.15 [expr {$xt + 0.15}] $y_vss
    rect m1 [expr {-$SH - 1.15}] -4.15 [expr {$xt + 0.15}] -3.85
    stack [expr {-$SH - 1.0}] -4.0 1 5 0.2

    # tracks, entries and exits in the street frame
    set j 0
    foreach {bank bit} $order {
        set xt [expr {-$TRACK0 - $j}]
        incr j
        lassign [dict get $joins $family $bank $bit upper] ye kind_e row_e
        lassign [dict get $joins $family $bank $bit lower] yx kind_x row_x
        if {$kind_x eq "inner"} {
            if {$row_x < $ROWS / 2 - 1} {
                set yx [expr {[rowy $row_x] + [dict get $spec exit row]}]
            } else {
                set yx [expr {$row_x * $PY - $YGAP + [dict get $spec exit inner]}]
            }
        }
        set layer [expr {$j % 2 ? "m3" : "m2"}]
        rect $layer [expr {$xt - 0.2}] [expr {$yx - 0.2}] [expr {$xt + 0.2}] [expr {$ye + 0.2}]
        foreach yy [list $ye $yx] {
            rect via3 [expr {$xt - 0.2}] [expr {$yy - 0.2}] [expr {$xt + 0.2}] [expr {$yy + 0.2}]
            if {$layer eq "m2"} { stack $xt $yy 2 3 0.2 }
        }

        # entry: under the first unit of the row, or from the link at the street's edge
        set x1 [expr {$kind_e eq "inner" ? -$SH - 1.0 : -$SH}]
        rect m4 $x1 [expr {$ye - 0.2}] [expr {$xt + 0.2}] [expr {$ye + 0.2}]
        if {$kind_e eq "inner"} { rect via4 [expr {-$SH - 0.9}] [expr {$ye - 0.2}] [expr {-$SH - 0.5}] [expr {$ye + 0.2}] }

        # exit: the inner bit's line runs in the channel under its row and rises into the unit
        if {$kind_x eq "inner"} {
            set yv [expr {max($yx, $row_x * $PY + 0.35)}]
            rect m4 [expr {$xt - 0.2}] [expr {$yx - 0.2}] [expr {$SH + 1.0}] [expr {$yx + 0.2}]
            rect m4 [expr {$SH + 0.4}] [expr {$yx - 0.2}] [expr {$SH + 1.0}] [expr {$yv + 0.25}]
            rect via4 [expr {$SH + 0.5}] [expr {$yv - 0.2}] [expr {$SH + 0.9}] [expr {$yv + 0.2}]
        } else {
            rect m4 [expr {$xt - 0.2}] [expr {$yx - 0.2}] $SH [expr {$yx + 0.2}]
        }
    }

    # bit 0 top plates: a's unit by TopMetal1 to its bank's first row, b's by TopMetal2
    set xa [expr {-$BX}]
    set r_b [lindex [lsort -integer [lmap {r row} $upper_rows {if {[lindex $row 0] ne "b"} continue; set r}]] 0]
    rect m6 [colx 0] [expr {$YC + $BX - 1}] $xa [expr {$YC + $BX + 1}]
    set yb0 [expr {$YC - $BX}]
    rect via6 [expr {$xa - 0.95}] [expr {$yb0 - 0.95}] [expr {$xa + 0.95}] [expr {$yb0 + 0.95}]
    rect m7 -13 [expr {$yb0 - 1}] [expr {$xa + 1}] [expr {$yb0 + 1}]
    rect m7 -13 [expr {$yb0 - 1}] -11 [expr {[rowy $r_b] + 1}]
    rect m7 [expr {[colx 0] + 0.5}] [expr {[rowy $r_b] - 1}] -11 [expr {[rowy $r_b] + 1}]
}

# SIDE BUSES
# Under each ring column: the bits' gates (Metal3), vss (Metal1) and vdd (Metal4); beside it
# each bank's C0 line (Metal4). All come down to the lines under the bottom ring row, the
# supplies to the transconductors' rails. A stack ties the ring's Metal5 to vss.
set TT [expr {-$PY - 1.15}]                      ;# top side of the transconductors' well: the vdd rail
set TY [expr {$TT - 21.84}]                      ;# bottom of their tap strip: the vss rail
foreach sx {1 -1} {
    frame 0 $sx
    set xr [colx $W]
    set top [expr {[tcl::mathfunc::max {*}$side_top($sx)] + 0.1}]
    foreach line $side_gates {
        set x [gate_bus $line]
        set y [bottom_y $line]
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $top
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    rect m1 [expr {$xr + $VSS_BUS - 0.15}] [expr {$TY - 0.3}] [expr {$xr + $VSS_BUS + 0.15}] $top
    stack [expr {$xr + $VSS_BUS}] [rowy 0] 1 5 0.2
    rect m4 [expr {$xr + $VDD_BUS - 0.2}] [expr {$TT - 0.2}] [expr {$xr + $VDD_BUS + 0.2}] $top
    stack [expr {$xr + $VDD_BUS}] $TT 2 4 0.2
    foreach {bank off} $c0_line {
        set x [expr {$XO + $off}]
        set y [bottom_y bpf$bank]
        rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$c0_top($sx,$bank)]
        stack $x $y 2 4 0.2
    }
}

# BOTTOM LINES
frame
foreach net $bottom_nets {
    set y [bottom_y $net]
    if {$net in {b0 bb0}} {
        set x1 -3.0
        set x2 [expr {[gate_x $net] + 0.2}]
        set x [gate_x $net]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$gate_span($net)] + 0.35}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    } elseif {[string match bpf* $net]} {
        set x1 [expr {$XO + [dict get $c0_line [string index $net 3]] - 0.3}]
        set x2 [expr {-$x1}]
    } else {
        set x1 [expr {[gate_bus $net] - 0.3}]
        set x2 [expr {-$x1}]
    }
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    if {$net ni {bpfa bpfb bpfc bpfd}} { pin $net m2 [expr {$x1 + 0.3}] $y 0.15 }
}

# TRANSCONDUCTORS
# One row of unit inverters (NMOS under PMOS) with a dummy at each end,
# a row of dummy NMOS under it on the substrate tap strip and a row of dummy PMOS over it under
# the well's tap ring. Each unit's drains and gates rise on Metal2 straps to Metal3 buses between
# the NMOS and the PMOS; sources fall to the tap strip (vss) and rise to the ring (vdd).
frame
set GP 3.5                                        ;# unit pitch
set NU [expr {[llength $gm_order] + 2}]
set TX [expr {-$NU * $GP / 2}]                    ;# left edge
proc bus {net} { expr {$::TY + 5.2 + 0.7 * [lsearch $::buses $net]} }
area $TX $TY [expr {$TX + $NU * $GP}] [expr {$TY + 0.3}]
sg13g2::subconn_draw
area [expr {$TX - 0.4}] [expr {$TY + 12.6}] [expr {$TX + $NU * $GP + 0.4}] $TT
sg13g2::nwell_draw
for {set u 0} {$u < $NU} {incr u} {
    set x [expr {$TX + $GP / 2 + $u * $GP}]
    set role [expr {$u == 0 || $u == $NU - 1 ? "dummy" : [lindex $gm_order [expr {$u - 1}]]}]
    dev gnd$u sg13_lv_nmos 0 $x [expr {$TY + 0.9}] "w 1 l 2 nf 1 m 1"
    dev gn$u sg13_lv_nmos 0 $x [expr {$TY + 3.0}] "w 1 l 2 nf 1 m 1"
    dev gp$u sg13_lv_pmos 0 $x [expr {$TY + 13.4}] "w 3 l 2 nf 1 m 1"
    dev gpd$u sg13_lv_pmos 0 $x [expr {$TY + 17.4}] "w 3 l 2 nf 1 m 1"
    # dummy rows: drain down to the tap strip, gate pad on it; drain up to the ring, gate pad on it
    rect m2 [expr {$x - 1.6}] $TY [expr {$x - 1.2}] [expr {$TY + 1.9}]
    rect m1 [expr {$x - 0.2}] [expr {$TY + 0.2}] [expr {$x + 0.2}] [expr {$TY + 1.0}]
    rect m2 [expr {$x - 1.6}] [expr {$TY + 17.9}] [expr {$x - 1.2}] [expr {$TT + 0.15}]
    rect m1 [expr {$x - 0.2}] [expr {$TY + 20.9}] [expr {$x + 0.2}] $TT
    # sources
    rect m2 [expr {$x + 1.2}] $TY [expr {$x + 1.6}] [expr {$TY + 4.2}]
    rect m2 [expr {$x + 1.2}] [expr {$TY + 14.0}] [expr {$x + 1.6}] [expr {$TT + 0.15}]
    foreach dx {-1.4 1.4} {
        rect via1 [expr {$x + $dx - 0.2}] [expr {$TY + 0.05}] [expr {$x + $dx + 0.2}] [expr {$TY + 0.25}]
        rect via1 [expr {$x + $dx - 0.2}] [expr {$TT - 0.1}] [expr {$x + $dx + 0.2}] [expr {$TT + 0.1}]
    }
    if {$role eq "dummy"} {
        rect m2 [expr {$x - 1.6}] $TY [expr {$x - 1.2}] [expr {$TY + 4.2}]
        rect m1 [expr {$x - 0.2}] [expr {$TY + 2.5}] [expr {$x + 0.2}] [expr {$TY + 3.1}]
        rect m2 [expr {$x - 1.6}] [expr {$TY + 14.0}] [expr {$x - 1.2}] [expr {$TT + 0.15}]
        rect m1 [expr {$x - 0.2}] [expr {$TY + 17.0}] [expr {$x + 0.2}] [expr {$TY + 17.5}]
    } else {
        lassign [dict get $gm_nets $role] in out
        rect m2 [expr {$x - 1.6}] [expr {$TY + 3.45}] [expr {$x - 1.2}] [expr {$TY + 16.4}]
        rect m2 [expr {$x - 0.2}] [expr {$TY + 4.5}] [expr {$x + 0.2}] [expr {$TY + 13.6}]
        rect via2 [expr {$x - 1.6}] [bus $out] [expr {$x - 1.2}] [expr {[bus $out] + 0.4}]
        rect via2 [expr {$x - 0.2}] [bus $in] [expr {$x + 0.2}] [expr {[bus $in] + 0.4}]
    }
}
rect m1 [expr {$TX - 0.5}] [expr {$TT - 0.15}] [expr {$TX + $NU * $GP + 0.5}] [expr {$TT + 0.15}]
foreach net [lsearch -all -inline -not $buses -] {
    if {$net in {n1p n1n}} {
        set x1 [expr {[lindex $bottom($net,upper) 0] - 0.8}]
        set x2 [expr {[lindex $bottom($net,lower) 0] + 0.8}]
    } else {
        set x1 [expr {$TX + $GP / 2 - 2.4}]
        set x2 [expr {$TX + $NU * $GP - $GP / 2}]
        pin $net m3 [expr {$TX + 0.8}] [expr {[bus $net] + 0.2}] 0.15
    }
    rect m3 $x1 [bus $net] $x2 [expr {[bus $net] + 0.4}]
}


# DOWN-RUNS
# Each collector's TopMetal1 falls to a Metal3 line: node 1's buses, the replica's two links
# under the transconductors. A via stack joins them.
set links {rbp 1.5 rbn 2.5}
foreach net {n1p n1n rbp rbn} {
    if {$net in {n1p n1n}} {
        set yl [bus $net]
    } else {
        set yl [expr {$TY - [dict get $links $net]}]
        rect m3 [expr {[lindex $bottom($net,lower) 0] - 0.8}] $yl [expr {[lindex $bottom($net,upper) 0] + 0.8}] [expr {$yl + 0.4}]
    }
    foreach half {upper lower} {
        lassign $bottom($net,$half) x ytop
        set y1 [expr {$yl - 0.7}]
        if {$net eq "n1p" && $half eq "upper"} { set y1 [expr {$TT - 15.2}] }
        rect m6 [expr {$x - 1.2}] $y1 [expr {$x + 1.2}] $ytop
        rect m4 [expr {$x - 0.8}] [expr {$yl - 0.3}] [expr {$x + 0.8}] [expr {$yl + 0.7}]
        rect m5 [expr {$x - 0.8}] [expr {$yl - 0.3}] [expr {$x + 0.8}] [expr {$yl + 0.7}]
        rect via3 [expr {$x - 0.3}] $yl [expr {$x + 0.3}] [expr {$yl + 0.4}]
        rect via4 [expr {$x - 0.3}] $yl [expr {$x + 0.3}] [expr {$yl + 0.4}]
        rect via5 [expr {$x - 0.4}] [expr {$yl - 0.2}] [expr {$x + 0.4}] [expr {$yl + 0.6}]
    }
}

# HALF UNITS
# Outside node 1's collectors, each strapped to its collector on TopMetal1. Under each, two
# fingers in series to vss, their gates on vdd: gates and vss fall and rise to the rails.
set xh [expr {$XO - 27.5}]
foreach {net yc} [list n1n [expr {$TT - 5.0}] n1p [expr {$TT - 14.0}]] {
    unit half$net $xh $yc $HALF
    set xc [lindex $bottom($net,upper) 0]
    rect m6 $xh [expr {$yc - 1}] $xc [expr {$yc + 1}]
    set yb [expr {$yc - ($HALF + 1.2) / 2}]
    set y [expr {$yb + 0.6}]
    set x1 [expr {$xh - 1.0}]
    set x2 [expr {$xh + 1.0}]
    lassign [dev fh1$net sg13_lv_nmos 0 $x1 $y $FINGER] - hn
    dev fh2$net sg13_lv_nmos 0 $x2 $y $FINGER
    set yd [expr {$y + $hn / 2}]
    set tn [expr {$y + $hn}]
    foreach x [list $x1 $x2] {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y + 0.23}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.23}] [expr {$x + 0.1}] [expr {$y - 0.03}]
        rect m1 [expr {$x - 0.13}] [expr {$tn - 0.23}] [expr {$x + 0.13}] [expr {$tn + 0.15}]
    }
    rect m2 [expr {$xh - 2.7}] [expr {$y - 0.3}] [expr {$x2 + 0.15}] [expr {$y + 0.05}]
    rect m2 [expr {$xh - 2.7}] [expr {$y - 0.3}] [expr {$xh - 2.3}] $TT
    # drain up to the plate, the two fingers joined, source to a tap and down to the vss rail
    rect m1 [expr {$x1 - 0.7}] [expr {$yd - 0.11}] [expr {$x1 - 0.255}] [expr {$yd + 0.11}]
    via1 [expr {$x1 - 0.55}] $yd
    stack [expr {$x1 - 0.55}] [expr {$yd + 0.3}] 2 5 0.3
    rect m1 [expr {$x1 + 0.255}] [expr {$yd - 0.11}] [expr {$x2 - 0.255}] [expr {$yd + 0.11}]
    set xt [expr {$xh + 2.2}]
    rect m1 [expr {$x2 + 0.255}] [expr {$yd - 0.11}] [expr {$xt + 0.15}] [expr {$yd + 0.11}]
    area $xt [expr {$yb + 0.5}] [expr {$xt + 0.3}] [expr {$yb + 1.7}]
    sg13g2::subconn_draw
    rect m1 $xt $TY [expr {$xt + 0.3}] [expr {$yb + 0.5}]
}

# SUPPLIES
# The transconductors' vss (tap strip) and vdd (well ring) rails run out to both side buses and
# under the half units.
set xe [expr {$XO - 32.0}]
rect m1 $xe [expr {$TY - 0.35}] [expr {-$XO}] [expr {$TY + 0.3}]
rect m2 $xe [expr {$TT - 0.3}] [expr {-$XO}] [expr {$TT + 0.3}]
foreach {family spec} $families {
    lassign [dict get $spec street] - sx
    frame 0 $sx
    set xp [expr {-35.5 - $XP}]
    rect m1 [expr {$xp - 0.15}] [expr {$TT - 0.15}] [expr {$xp + 0.15}] [expr {$pbot_of($family) - 0.7}]
    rect via1 [expr {$xp - 0.1}] [expr {$TT - 0.1}] [expr {$xp + 0.1}] [expr {$TT + 0.1}]
}

# PORTS
frame
pin vss m1 [expr {$TX + 1}] [expr {$TY - 0.025}]
pin vdd m2 [expr {$TX + 1}] $TT
foreach net {n1p n1n rbp rbn} {
    lassign $bottom($net,upper) x y
    pin $net m6 $x [expr {$y + 2}] 0.82
}

# COMMON CENTROID
# Every bank and bit must have its centroid within half a unit pitch of the array's centre.
foreach name [lsort [array names members]] {
    lassign [split $name ,] bank item
    set n [llength $members($name)]
    set want [dict get {c0 -1 b0 1 b1 2 b2 4 b3 8 b4 16 b5 32} $item]
    if {$want > 0 && $n != $want} { error "bank $bank has $n units of $item, not $want" }
    if {$item eq "c0" && $n != $C0} { error "bank $bank has $n C0 units, not $C0" }
    dict lappend bank_units $bank {*}$members($name)
    if {$item ne "c0"} { lappend check $name $members($name) }
}
dict for {bank units} $bank_units { lappend check $bank $units }
foreach {name units} $check {
    set cx 0.0
    set cy 0.0
    foreach u $units {
        set cx [expr {$cx + [lindex $u 0] / [llength $units]}]
        set cy [expr {$cy + [lindex $u 1] / [llength $units]}]
    }
    if {abs($cx) > $PX / 2 + 1e-6 || abs($cy - $YC) > $PX / 2 + 1e-6} {
        error "centroid of $name off the centre by [format {%.2f %.2f} $cx [expr {$cy - $YC}]] um"
    }
}

select top cell
writeall force
gds write gm_core
quit -noprompt
