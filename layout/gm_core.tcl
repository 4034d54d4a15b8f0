set C0   20         ;# C0 units in each bank (m of XC0A to XC0D)
set UNIT 8.75       ;# side of a bank unit
set HALF 6.15       ;# side of node 1's half unit
set ROWS 12         ;# rows of the bank array, a multiple of 4

source [file join [file dirname [info script]] gm_core_lib.tcl]

# The transconductor row, left to right: i, f, r for Gm_in, Gm_fb and the replica, p and n for
# the side (input and output nets below). Each transconductor is symmetric about the row's
# centre, and each side's centroid lies a tenth of a unit from it.
set gm_order {ip fn in fp ip rn in rp fp rp in fn rn fn rn rp fp rp fp ip rn fn rn ip rp in fn ip fp in}
set gm_nets  {ip {inp n1p} in {inn n1n} fp {fbp n1p} fn {fbn n1n} rp {rip rop} rn {rin ron}}
set buses    {inp inn fbp fbn rip rin rop ron - n1n n1p}  ;# Metal3 buses, bottom up; a track left free
set top_net  {a n1p b n1n c rbp d rbn}
set banks    {{a c} {b d}}  ;# by row type: the left bank (switched on the left) and the right bank

units microns
drc off
load gm_core -silent

# BANK ARRAY
# Units at (c P, r P), 0 <= r < ROWS, 0 <= c < COLS, a ring of dummies around
set COLS  [expr {2 * int(ceil(($C0 + 63) / ($ROWS / 2.0)))}]
set PLATE [expr {$UNIT + 1.2}]      ;# Metal5 bottom plate
set P     [expr {$PLATE + 0.6}]     ;# pitch
set MID   [expr {$PLATE / 2}]       ;# a unit's centre from its corner
set axis  [expr {$COLS * $P - 0.6}] ;# the right side is the left side mirrored about axis / 2
set TOP   [expr {($ROWS + 1) * $P - 0.6}]
place_banks $ROWS $COLS $C0

for {set r -1} {$r <= $ROWS} {incr r} {
    for {set c -1} {$c <= $COLS} {incr c} {
        box [expr {$c * $P}]um [expr {$r * $P}]um [expr {$c * $P}]um [expr {$r * $P}]um
        magic::gencell sg13g2::cap_cmim u[expr {$r + 1}]_[expr {$c + 1}] w $UNIT l $UNIT
    }
}

# TopMetal1 and Metal5 from unit (r, c) to its neighbour (r + dr, c + dc): a dummy's plates on vss
proc bridge {r c dr dc} {
    global P MID
    set x [expr {$c * $P + $MID}]
    set y [expr {$r * $P + $MID}]
    set x2 [expr {$x + $dc * $P}]
    set y2 [expr {$y + $dr * $P}]
    rect m6 [expr {min($x, $x2) - 1}] [expr {min($y, $y2) - 1}] [expr {max($x, $x2) + 1}] [expr {max($y, $y2) + 1}]
    set w [expr {$MID - 1}]
    rect m5 [expr {min($x, $x2) - $w * abs($dr)}] [expr {min($y, $y2) - $w * abs($dc)}] \
        [expr {max($x, $x2) + $w * abs($dr)}] [expr {max($y, $y2) + $w * abs($dc)}]
}

# The ring: bottom plates joined on Metal5 (with a 2 um vss strip outside each side), top plates
# joined on TopMetal1 and tied down to Metal5 at the two upper corners.
rect m5 [expr {-$P}] [expr {-$P}] [expr {$axis + $P}] -0.6
rect m5 [expr {-$P}] [expr {$ROWS * $P}] [expr {$axis + $P}] $TOP
foreach mirror {0 1} {
    rect m5 [expr {-$P - 2}] [expr {-$P}] -0.6 $TOP
    set x [expr {$MID - $P}]
    rect m6 [expr {$x - 1}] [expr {$TOP - 2}] [expr {$x + 1}] [expr {$TOP + 2}]
    rect m5 [expr {$x - 1}] [expr {$TOP - 1}] [expr {$x + 1}] [expr {$TOP + 2}]
    rect via5 [expr {$x - 0.5}] [expr {$TOP + 0.6}] [expr {$x + 0.5}] [expr {$TOP + 1.6}]
}
set mirror 0
for {set c -1} {$c < $COLS} {incr c} { bridge -1 $c 0 1 ; bridge $ROWS $c 0 1 }
for {set r -1} {$r < $ROWS} {incr r} { bridge $r -1 1 0 ; bridge $r $COLS 1 0 }

# UNIT WIRING
# Row by row, in the left side's frame: the right bank's units are
# the left bank's mirrored, and its wires the left bank's wires mirrored.
# TopMetal2 tracks (2 um) over each row carry the top plates to TopMetal1 collectors beside the
# array; Metal4 tracks (0.4 um, 1 um apart) under it carry the bottom plates to Metal3 spines,
# which the switches reach. The left bank's tracks lie below the row's middle and the right
# bank's above it in mirrored order, C0's vss track between, so each bank's tracks have the same
# neighbours.
set COLX {-15.0 -19.7}              ;# collectors of banks a/c and b/d
set SX   -11.5                      ;# right edge of the innermost spine
proc spine {type bit} { expr {$::SX - 2 * (5 - $bit) - $type} }
proc track {r side} { expr {$r * $::P + $::MID + ($side ? 2.25 : -2.25)} }

for {set r 0} {$r < $ROWS} {incr r} {
    set type [rowtype $r]
    set y0 [expr {$r * $P}]
    set byitem [dict create]
    for {set c 0} {$c < $COLS} {incr c} {
        lassign $slot($r,$c) bank item
        if {$item eq "sp"} {
            # a spare is a dummy, its plates tied to the neighbouring ring unit
            set mirror 0
            if {$c == 0} { bridge $r $c 0 -1 } elseif {$c == $COLS - 1} { bridge $r $c 0 1 } \
                elseif {$r == 0} { bridge $r $c -1 0 } elseif {$r == $ROWS - 1} { bridge $r $c 1 0 } \
                else { error "spare unit ($r, $c) is not at the array's edge" }
        } elseif {$bank in {a b}} {
            dict lappend byitem $item [expr {$c * $P + $MID}]
        }
    }
    set bits [lsort [lsearch -all -inline [dict keys $byitem] b*]]
    foreach side {0 1} {
        set mirror $side
        set ty [track $r $side]
        set xc [lindex $COLX $type]
        set xs [concat {*}[dict values $byitem]]
        rect m7 [expr {$xc - 1.5}] [expr {$ty - 1}] [expr {[tcl::mathfunc::max {*}$xs] + 1}] [expr {$ty + 1}]
        foreach x [concat $xc $xs] { rect via6 [expr {$x - 0.95}] [expr {$ty - 0.95}] [expr {$x + 0.95}] [expr {$ty + 0.95}] }
        foreach item $bits {
            set bit [string index $item 1]
            set my [expr {$y0 + $MID - 0.2 + ($side ? [llength $bits] - [lsearch $bits $item] : [lsearch $bits $item] - [llength $bits])}]
            set sx [spine $type $bit]
            set xs [dict get $byitem $item]
            rect m4 [expr {$sx - 0.4}] $my [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] [expr {$my + 0.4}]
            rect via3 [expr {$sx - 0.4}] $my $sx [expr {$my + 0.4}]
            foreach x $xs { rect via4 [expr {$x - 0.5}] $my [expr {$x + 0.5}] [expr {$my + 0.4}] }
            lappend spy($type,$bit) $my
        }
    }
    if {[dict exists $byitem c0]} {
        # C0's bottom plates: one vss track from ring to ring
        set mirror 0
        set my [expr {$y0 + $MID - 0.2}]
        rect m4 [expr {$MID - $P - 0.5}] $my [expr {$axis - $MID + $P + 0.5}] [expr {$my + 0.4}]
        foreach x [concat [expr {$MID - $P}] [dict get $byitem c0]] {
            foreach mirror {0 1} { rect via4 [expr {$x - 0.5}] $my [expr {$x + 0.5}] [expr {$my + 0.4}] }
        }
    }
}

# SWITCHES
# A band for each bank and bit, stacked beside the array, in the left frame.
# In a band the PMOS (drain on the right, in the well) faces the NMOS; their drains meet on
# Metal2, rise to Metal3 over the NMOS and go on Metal2 to the bit's spine. Gate line b<k> runs
# under the band on the NMOS's lower gate pad, bb<k> over it on the PMOS's upper pad; both cross
# under the array to the mirrored band and are joined to the other bank's at the outer edge.
set XN -25.5   ;# NMOS centre
set XP -28.2   ;# PMOS centre, in a well with its tap ring 1.4 um either side
set XJ -26.8   ;# drain jumper
set XT -24.0   ;# substrate tap strip
set XV -30.8   ;# vss line of the PMOS sources
set XB {-31.8 -32.8}  ;# joiners of the b and bb lines
set XG -33.0   ;# outer end of the gate lines
set SWITCH "nf 1 m 1 viasrc 0 viadrn 0 viagate 0"  ;# the generator's vias break the rules at these widths
set stack 0
foreach k {0 1 2 3 4 5} { set stack [expr {$stack + 2 * (0.5 * 2 ** $k + 0.74 + 1.1)}] }
set YS [expr {round(($ROWS * $P - 0.6 - $stack) / 2)}]

foreach side {0 1} {
    set mirror $side
    set y $YS
    foreach k {0 1 2 3 4 5} {
        foreach type {0 1} {
            set bank [lindex $banks $type $side]
            set w [expr {0.5 * 2 ** $k}]
            lassign [dev sn$bank$k sg13_lv_nmos 0 $XN $y "w $w l 0.13 $SWITCH"] - hn
            set tn [expr {$y + $hn}]
            lassign [dev sp$bank$k sg13_lv_pmos 1 $XP [expr {$tn + 0.35}] "w [expr {$w / 2}] l 0.13 $SWITCH" 1] - hp
            set tp [expr {$tn + 0.35}]
            set yd [expr {$y + $hn / 2}]
            set ye [expr {$tp - $hp / 2}]
            if {$k == 0 && $type == 0} { set pbot [expr {$tp - $hp}] }
            # gate pads, their Metal1 grown away from the device; the used ones reach their lines
            rect m1 [expr {$XN - 0.13}] [expr {$y - 0.28}] [expr {$XN + 0.13}] [expr {$y + 0.23}]
            rect via1 [expr {$XN - 0.1}] [expr {$y - 0.23}] [expr {$XN + 0.1}] [expr {$y - 0.03}]
            rect m1 [expr {$XN - 0.13}] [expr {$tn - 0.23}] [expr {$XN + 0.13}] [expr {$tn + 0.15}]
            rect m1 [expr {$XP - 0.13}] [expr {$tp - 0.23}] [expr {$XP + 0.13}] [expr {$tp + 0.28}]
            rect via1 [expr {$XP - 0.1}] [expr {$tp + 0.03}] [expr {$XP + 0.1}] [expr {$tp + 0.23}]
            rect m1 [expr {$XP - 0.13}] [expr {$tp - $hp - 0.15}] [expr {$XP + 0.13}] [expr {$tp - $hp + 0.23}]
            # drain and source contacts up to Metal2
            foreach {x yv dx} [list $XN $yd -0.27 $XP $ye 0.27 $XP $ye -0.27] {
                via1 [expr {$x + $dx}] $yv
                rect m1 [expr {$x + $dx}] [expr {$yv - 0.11}] [expr {$x + 2.3 * $dx}] [expr {$yv + 0.11}]
            }
            set yb($type,$k) [list [expr {$y - 0.25}] [expr {$tn + 0.25}]]
            foreach yl $yb($type,$k) { rect m2 $XG $yl [expr {$axis / 2}] [expr {$yl + 0.35}] }
            # NMOS source to the tap strip, PMOS source to the vss line
            rect m1 [expr {$XN + 0.255}] [expr {$yd - 0.11}] [expr {$XT + 0.15}] [expr {$yd + 0.11}]
            rect m2 [expr {$XV - 0.2}] [expr {$ye - 0.11}] [expr {$XP - 0.27}] [expr {$ye + 0.11}]
            rect via2 [expr {$XV - 0.2}] [expr {$ye - 0.2}] [expr {$XV + 0.2}] [expr {$ye + 0.2}]
            rect m2 [expr {$XV - 0.2}] [expr {$ye - 0.2}] [expr {$XV + 0.2}] [expr {$ye + 0.2}]
            # drains
            rect m2 [expr {$XJ - 0.2}] [expr {$yd - 0.11}] [expr {$XN - 0.27}] [expr {$yd + 0.11}]
            rect m2 [expr {$XP + 0.27}] [expr {$ye - 0.11}] [expr {$XJ + 0.2}] [expr {$ye + 0.11}]
            rect m2 [expr {$XJ - 0.2}] [expr {min($yd, $ye) - 0.2}] [expr {$XJ + 0.2}] [expr {max($yd, $ye) + 0.2}]
            rect via2 [expr {$XJ - 0.2}] [expr {$yd - 0.2}] [expr {$XJ + 0.2}] [expr {$yd + 0.2}]
            rect m3 [expr {$XJ - 0.2}] [expr {$yd - 0.2}] [expr {$XT + 0.3}] [expr {$yd + 0.2}]
            rect via2 [expr {$XT - 0.1}] [expr {$yd - 0.2}] [expr {$XT + 0.3}] [expr {$yd + 0.2}]
            set sx [spine $type $k]
            rect m2 [expr {$XT - 0.1}] [expr {$yd - 0.2}] $sx [expr {$yd + 0.2}]
            rect via2 [expr {$sx - 0.4}] [expr {$yd - 0.2}] $sx [expr {$yd + 0.2}]
            lappend spy($type,$k) [expr {$yd - 0.2}]
            set y [expr {$tn + 1.1}]
        }
        foreach line {0 1} {
            set x [lindex $XB $line]
            set y1 [lindex $yb(0,$k) $line]
            set y2 [lindex $yb(1,$k) $line]
            rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y2 + 0.35}]
            foreach yl [list $y1 $y2] { rect via2 [expr {$x - 0.2}] $yl [expr {$x + 0.2}] [expr {$yl + 0.35}] }
        }
    }
    set ptop [expr {$y - 1.1 + 0.35}]
    area [expr {$XP - 1.4}] [expr {$pbot - 0.8}] [expr {$XP + 1.4}] [expr {$ptop + 0.8}]
    sg13g2::nwell_draw
    area $XT [expr {$YS - 0.6}] [expr {$XT + 0.3}] [expr {$y - 0.5}]
    sg13g2::subconn_draw
    rect m3 [expr {$XV - 0.2}] 0 [expr {$XV + 0.2}] [expr {$y - 0.5}]
}

# SPINES
foreach mirror {0 1} {
    foreach name [array names spy] {
        lassign [split $name ,] type bit
        set sx [spine $type $bit]
        rect m3 [expr {$sx - 0.4}] [tcl::mathfunc::min {*}$spy($name)] $sx [expr {[tcl::mathfunc::max {*}$spy($name)] + 0.4}]
    }
}

# TRANSCONDUCTORS
# One row of unit inverters (NMOS under PMOS) with a dummy at each end,
# a row of dummy NMOS under it on the substrate tap strip and a row of dummy PMOS over it under
# the well's tap ring. Each unit's drains and gates rise on Metal2 straps to Metal3 buses between
# the NMOS and the PMOS; sources fall to the tap strip (vss) and rise to the ring (vdd).
set mirror 0
set GP 3.5                                        ;# unit pitch
set NU [expr {[llength $gm_order] + 2}]
set GX [expr {$axis / 2 - $NU * $GP / 2}]         ;# left edge
set YT [expr {-$P - 2.4}]                         ;# top side of the well's ring: the vdd rail
set GY [expr {$YT - 21.84}]                       ;# bottom of the tap strip: the vss rail
proc bus {net} { expr {$::GY + 5.2 + 0.7 * [lsearch $::buses $net]} }
area $GX $GY [expr {$GX + $NU * $GP}] [expr {$GY + 0.3}]
sg13g2::subconn_draw
area [expr {$GX - 0.4}] [expr {$GY + 12.6}] [expr {$GX + $NU * $GP + 0.4}] $YT
sg13g2::nwell_draw
for {set u 0} {$u < $NU} {incr u} {
    set x [expr {$GX + $GP / 2 + $u * $GP}]
    set role [expr {$u == 0 || $u == $NU - 1 ? "dummy" : [lindex $gm_order [expr {$u - 1}]]}]
    dev gnd$u sg13_lv_nmos 0 $x [expr {$GY + 0.9}] "w 1 l 2 nf 1 m 1"
    dev gn$u sg13_lv_nmos 0 $x [expr {$GY + 3.0}] "w 1 l 2 nf 1 m 1"
    dev gp$u sg13_lv_pmos 0 $x [expr {$GY + 13.4}] "w 3 l 2 nf 1 m 1"
    dev gpd$u sg13_lv_pmos 0 $x [expr {$GY + 17.4}] "w 3 l 2 nf 1 m 1"
    # dummy rows: drain down to the tap strip, gate pad on it; drain up to the ring, gate pad on it
    rect m2 [expr {$x - 1.6}] $GY [expr {$x - 1.2}] [expr {$GY + 1.9}]
    rect m1 [expr {$x - 0.2}] [expr {$GY + 0.2}] [expr {$x + 0.2}] [expr {$GY + 1.0}]
    rect m2 [expr {$x - 1.6}] [expr {$GY + 17.9}] [expr {$x - 1.2}] [expr {$YT + 0.15}]
    rect m1 [expr {$x - 0.2}] [expr {$GY + 20.9}] [expr {$x + 0.2}] $YT
    # sources
    rect m2 [expr {$x + 1.2}] $GY [expr {$x + 1.6}] [expr {$GY + 4.2}]
    rect m2 [expr {$x + 1.2}] [expr {$GY + 14.0}] [expr {$x + 1.6}] [expr {$YT + 0.15}]
    foreach dx {-1.4 1.4} {
        rect via1 [expr {$x + $dx - 0.2}] [expr {$GY + 0.05}] [expr {$x + $dx + 0.2}] [expr {$GY + 0.25}]
        rect via1 [expr {$x + $dx - 0.2}] [expr {$YT - 0.1}] [expr {$x + $dx + 0.2}] [expr {$YT + 0.1}]
    }
    if {$role eq "dummy"} {
        rect m2 [expr {$x - 1.6}] $GY [expr {$x - 1.2}] [expr {$GY + 4.2}]
        rect m1 [expr {$x - 0.2}] [expr {$GY + 2.5}] [expr {$x + 0.2}] [expr {$GY + 3.1}]
        rect m2 [expr {$x - 1.6}] [expr {$GY + 14.0}] [expr {$x - 1.2}] [expr {$YT + 0.15}]
        rect m1 [expr {$x - 0.2}] [expr {$GY + 17.0}] [expr {$x + 0.2}] [expr {$GY + 17.5}]
    } else {
        lassign [dict get $gm_nets $role] in out
        rect m2 [expr {$x - 1.6}] [expr {$GY + 3.45}] [expr {$x - 1.2}] [expr {$GY + 16.4}]
        rect m2 [expr {$x - 0.2}] [expr {$GY + 4.5}] [expr {$x + 0.2}] [expr {$GY + 13.6}]
        rect via2 [expr {$x - 1.6}] [bus $out] [expr {$x - 1.2}] [expr {[bus $out] + 0.4}]
        rect via2 [expr {$x - 0.2}] [bus $in] [expr {$x + 0.2}] [expr {[bus $in] + 0.4}]
    }
}
rect m1 [expr {$GX - 0.5}] [expr {$YT - 0.15}] [expr {$GX + $NU * $GP + 0.5}] [expr {$YT + 0.15}]
foreach net [lsearch -all -inline -not $buses -] {
    set x1 [expr {$net eq "n1p" ? [lindex $COLX 0] : $net eq "n1n" ? [lindex $COLX 1] : $GX + $GP / 2 - 1.6}]
    rect m3 [expr {$x1 - 0.8}] [bus $net] [expr {$GX + $NU * $GP - $GP / 2}] [expr {[bus $net] + 0.4}]
    if {$net ni {n1p n1n}} { pin $net m3 [expr {$GX + 0.8}] [expr {[bus $net] + 0.2}] 0.15 }
}

# COLLECTORS
# TopMetal1 beside the array; node 1's run down to their buses
foreach side {0 1} {
    set mirror $side
    foreach type {0 1} {
        set bank [lindex $banks $type $side]
        set x [lindex $COLX $type]
        set ys {}
        for {set r 0} {$r < $ROWS} {incr r} { if {[rowtype $r] == $type} { lappend ys [track $r $side] } }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 1.25}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 1.25}]
        if {$side == 0} {
            set net [dict get $top_net $bank]
            set ybus [bus $net]
            set y1 [expr {$ybus - 0.7}]
            rect m4 [expr {$x - 0.8}] [expr {$ybus - 0.3}] [expr {$x + 0.8}] [expr {$ybus + 0.7}]
            rect m5 [expr {$x - 0.8}] [expr {$ybus - 0.3}] [expr {$x + 0.8}] [expr {$ybus + 0.7}]
            rect via3 [expr {$x - 0.3}] $ybus [expr {$x + 0.3}] [expr {$ybus + 0.4}]
            rect via4 [expr {$x - 0.3}] $ybus [expr {$x + 0.3}] [expr {$ybus + 0.4}]
            rect via5 [expr {$x - 0.4}] [expr {$ybus - 0.2}] [expr {$x + 0.4}] [expr {$ybus + 0.6}]
        }
        rect m6 [expr {$x - 1.5}] $y1 [expr {$x + 1.5}] $y2
        pin [dict get $top_net $bank] m6 $x [expr {$y2 - 2}] 0.82
    }
}

# HALF UNITS
# Below the array: bottom plates on the vss Metal5, top plates strapped
# to their collectors (n1p's from the inner side, n1n's from the outer side)
set mirror 0
foreach type {0 1} x {-12.6 -29.7} {
    box ${x}um -19.5um ${x}um -19.5um
    magic::gencell sg13g2::cap_cmim half[lindex {a b} $type] w $HALF l $HALF
    set xc [lindex $COLX $type]
    set xh [expr {$x + ($HALF + 1.2) / 2}]
    rect m6 [expr {min($xc, $xh)}] -16.8 [expr {max($xc, $xh)}] -14.8
}

# SUPPLIES
# Vss: the transconductors' tap strip, widened, runs to both sides' tap strips
# and vss lines; the ring's Metal5 comes down beside the array to a via stack on the tap strip.
# vdd: a Metal2 rail on the transconductors' ring runs to both sides' well rings.
rect m1 [expr {$XV - 0.4}] [expr {$GY - 0.35}] [expr {$axis - $XV + 0.4}] [expr {$GY + 0.3}]
rect m2 [expr {$XP - 0.3}] [expr {$YT - 0.3}] [expr {$axis - $XP + 0.3}] [expr {$YT + 0.3}]
foreach mirror {0 1} {
    rect m1 $XT [expr {$GY - 0.35}] [expr {$XT + 0.3}] $YS
    rect m3 [expr {$XV - 0.2}] [expr {$GY - 0.35}] [expr {$XV + 0.2}] 1
    rect m2 [expr {$XV - 0.2}] [expr {$GY - 0.35}] [expr {$XV + 0.2}] [expr {$GY + 0.3}]
    rect via2 [expr {$XV - 0.2}] [expr {$GY - 0.3}] [expr {$XV + 0.2}] [expr {$GY + 0.25}]
    rect via1 [expr {$XV - 0.2}] [expr {$GY - 0.3}] [expr {$XV + 0.2}] [expr {$GY + 0.25}]
    rect m1 [expr {$XP - 0.15}] [expr {$YT - 0.15}] [expr {$XP + 0.15}] [expr {$pbot - 0.7}]
    rect via1 [expr {$XP - 0.1}] [expr {$YT - 0.1}] [expr {$XP + 0.1}] [expr {$YT + 0.1}]
    rect m5 [expr {$XT - 0.2}] -16.5 [expr {-$P}] -15
    rect m5 [expr {-$P - 2}] -16.5 [expr {-$P}] [expr {-$P}]
    foreach layer {m1 m2 m3 m4} { rect $layer [expr {$XT - 0.2}] -16.5 -21.0 -15 }
    foreach layer {via1 via2 via3 via4} { rect $layer -21.8 -16.5 -21.3 -15 }
}

# PORTS
set mirror 0
pin vss m1 [expr {$XV + 1}] [expr {$GY - 0.025}]
pin vdd m2 [expr {$XP + 1}] $YT
foreach k {0 1 2 3 4 5} {
    foreach line {0 1} name {b bb} {
        pin $name$k m3 [lindex $XB $line] [expr {[lindex $yb(0,$k) $line] + 0.175}] 0.15
    }
}

select top cell
writeall force
gds write gm_core
quit -noprompt
