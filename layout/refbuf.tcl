# Reference core of guelder-sar, for Magic in batch from the project root (make layout)

drc off
snap internal
cellname rename (UNNAMED) refbuf
load refbuf

# Drawing helpers, in um on the 5 nm grid

proc q {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# A contact centred on (x, y)
proc via {layer x y width {height ""}} {
    if {$height eq ""} {set height $width}
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $name c $layer
    port make
}

# Tap rings, 0.8 um of diffusion with a contacted strip down the middle
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psubdiff
        set contact psc
    } else {
        set diff nsubdiff
        set contact nsc
    }
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + 0.8}]] \
        [list $x1 [expr {$y2 - 0.8}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.8}] $y2] \
        [list [expr {$x2 - 0.8}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect $diff $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        rect metal1 [expr {$a + 0.15}] [expr {$b + 0.15}] [expr {$c - 0.15}] [expr {$d - 0.15}]
    }
    foreach layer [list $contact viali] {
        foreach side $sides {
            lassign $side a b c d
            rect $layer [expr {$a + 0.23}] [expr {$b + 0.23}] [expr {$c - 0.23}] [expr {$d - 0.23}]
        }
    }
}

# Ring to a bus: via1 on the ring's metal1 at (x, y), metal2 across to the bus
proc tie {x y busx} {
    via via1 $x $y 0.3
    set left [expr {min($x, $busx) - 0.2}]
    set right [expr {max($x, $busx) + 0.2}]
    rect metal2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    via via2 $busx $y 0.4
}

# Device strips
#
# A strip is one kit device on one diffusion. Its fingers come in pairs
# that share a drain stripe, the odd stripes are the source, and the end
# fingers are dummies whose gate, drain and source all sit on the source
# net. Pairs are listed left to right as {drain gate}; a last pair marked
# {drain gate single} has one finger and ends the strip on its drain with
# no dummy. Every net leaves the strip on a horizontal metal2 bar; the
# bars are returned as {net y xleft xright} for the bus router.

proc strip {name device w l x y source pairs} {
    set single [expr {[llength [lindex $pairs end]] > 2}]
    set nf [expr {2 * [llength $pairs] + 2 - 2 * $single}]
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    set params [dict merge [sky130::${device}_defaults] \
        [list w $w l $l nf $nf guard 0]]
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    lassign [box values] llx lly urx ury
    select clear
    set cx [expr {($llx + $urx) * 0.0025}]
    set cy [expr {($lly + $ury) * 0.0025}]

    # stripe and gate contact positions of the kit's generator
    set pitch [expr {$l + 0.29}]
    if {[string match *pfet* $device]} {
        set pad [expr {$w / 2.0 + 0.32}]
    } else {
        set pad [expr {$w / 2.0 + 0.275}]
    }
    set top [expr {$cy + $pad}]
    set bottom [expr {$cy - $pad}]
    for {set k 0} {$k <= $nf} {incr k} {
        set stripe($k) [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }

    # nets on the stripes and gates
    set nets [list $source]
    set gates {}
    for {set k 0} {$k <= $nf} {incr k 2} {set net($k) $source}
    for {set k 1} {$k <= $nf} {incr k 2} {set net($k) $source}
    for {set i 0} {$i < [llength $pairs]} {incr i} {
        lassign [lindex $pairs $i] drain gate
        if {[lsearch -exact $nets $drain] < 0} {lappend nets $drain}
        if {[lsearch -exact $gates $gate] < 0} {lappend gates $gate}
        set net([expr {2 * $i + 2}]) $drain
        set gatenet([expr {2 * $i + 1}]) $gate
        set gatenet([expr {2 * $i + 2}]) $gate
    }
    set active [expr {$single ? $nf : $nf - 1}]
    if {[llength $gates] > 2} {error "strip $name has more than two gate nets"}

    # one bar a net across the stripes, spread over the finger width
    set count [llength $nets]
    if {$count > 1} {
        set step [expr {min(2.0, ($w - 0.62) / ($count - 1))}]
        if {$step < 0.6} {error "strip $name is too narrow for $count bars"}
    } else {
        set step 0
    }
    set bars {}
    for {set b 0} {$b < $count} {incr b} {
        set barnet [lindex $nets $b]
        set bary [expr {$cy + ($b - ($count - 1) / 2.0) * $step}]
        set first ""
        for {set k 0} {$k <= $nf} {incr k} {
            if {$net($k) ne $barnet} continue
            rect metal1 [expr {$stripe($k) - 0.13}] [expr {$bary - 0.2}] \
                [expr {$stripe($k) + 0.13}] [expr {$bary + 0.2}]
            via via1 $stripe($k) $bary 0.26
            if {$first eq ""} {set first $stripe($k)}
            set last $stripe($k)
        }
        set left [expr {$first - 0.2}]
        set right [expr {$last + 0.2}]
        rect metal2 $left [expr {$bary - 0.17}] $right [expr {$bary + 0.17}]
        lappend bars [list $barnet $bary $left $right]
    }

    # gate bars on the pad rows, the first gate net on top
    foreach gate $gates row [list top bottom] {
        if {$gate eq ""} continue
        if {$row eq "top"} {
            set viay [expr {$top + 0.015}]
        } else {
            set viay [expr {$bottom - 0.015}]
        }
        set first ""
        for {set k 1} {$k < $active} {incr k} {
            if {$gatenet($k) ne $gate} continue
            set padx [expr {$stripe($k) + $pitch / 2.0}]
            rect metal1 [expr {$padx - 0.19}] [expr {$viay - 0.13}] \
                [expr {$padx + 0.19}] [expr {$viay + 0.13}]
            via via1 $padx $viay 0.26
            if {$first eq ""} {set first $padx}
            set last $padx
        }
        set left [expr {$first - 0.2}]
        set right [expr {$last + 0.2}]
        rect metal2 $left [expr {$viay - 0.17}] $right [expr {$viay + 0.17}]
        lappend bars [list $gate $viay $left $right]
    }

    # dummies: top gate contact to the outer source stripe in metal1
    set edge [expr {$cy + $w / 2.0 - 0.3}]
    rect metal1 [expr {$stripe(0) - 0.115}] $edge [expr {$stripe(0) + 0.3}] [expr {$top + 0.115}]
    if {!$single} {
        rect metal1 [expr {$stripe($nf) - 0.3}] $edge [expr {$stripe($nf) + 0.115}] [expr {$top + 0.115}]
    }

    set xmin [expr {$llx * 0.005}]
    set xmax [expr {$urx * 0.005}]
    set ymin [expr {$lly * 0.005}]
    set ymax [expr {$ury * 0.005}]
    return [list $bars [list $xmin $ymin $xmax $ymax]]
}

# Bus router: every bar runs in metal2 to its net's vertical metal3 bus
# and lands on it with a via2. Buses are {net x}, 0.8 um wide; each bus
# spans the bars that use it, plus any extra reach given in extents.
proc route {bars buses {extents {}}} {
    array set busx {}
    foreach bus $buses {
        lassign $bus net x
        set busx($net) $x
        set low($net) ""
        set high($net) ""
    }
    foreach extent $extents {
        lassign $extent net y
        if {$low($net) eq "" || $y < $low($net)} {set low($net) $y}
        if {$high($net) eq "" || $y > $high($net)} {set high($net) $y}
    }
    foreach bar $bars {
        lassign $bar net y left right
        if {![info exists busx($net)]} {error "no bus for net $net"}
        set x $busx($net)
        if {$x < $left} {
            rect metal2 [expr {$x - 0.2}] [expr {$y - 0.17}] $left [expr {$y + 0.17}]
        } elseif {$x > $right} {
            rect metal2 $right [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
        }
        via via2 $x $y 0.4 0.34
        if {$low($net) eq "" || $y < $low($net)} {set low($net) $y}
        if {$high($net) eq "" || $y > $high($net)} {set high($net) $y}
    }
    set spans [dict create]
    foreach bus $buses {
        lassign $bus net x
        if {$low($net) eq ""} continue
        rect metal3 [expr {$x - 0.4}] [expr {$low($net) - 0.5}] [expr {$x + 0.4}] [expr {$high($net) + 0.5}]
        dict set spans $net [list $x $low($net) $high($net)]
    }
    return $spans
}

# Device blocks (an OTA, or the bias)
#
# Strip groups are stacked upwards from (x, y), each in its own ring: a
# p-tap ring around NMOS, an n-well with an n-tap ring around PMOS. Each
# ring is tied to its rail's bus. Returns the block's extent and the
# buses' spans.
proc block {prefix x y rows buses extents {bars {}}} {
    set ybase $y
    set right $x
    set busx [dict create]
    foreach bus $buses {dict set busx [lindex $bus 0] [lindex $bus 1]}
    foreach group $rows {
        lassign $group kind strips
        set ring_bottom $ybase
        set ycur [expr {$ybase + 2.0}]
        set width 0
        set taps {}
        foreach entry $strips {
            lassign $entry name device w l source pairs
            set result [strip $prefix$name $device $w $l [expr {$x + 2.0}] $ycur $source $pairs]
            lassign $result stripbars extent
            set bars [concat $bars $stripbars]
            set width [expr {max($width, [lindex $extent 2] - $x)}]
            lappend taps [expr {[lindex $extent 3] + 0.6}]
            set ycur [expr {[lindex $extent 3] + 2.0}]
        }
        set ring_top [expr {$ycur}]
        set ring_right [expr {$x + $width + 2.0}]

        # tap rows between strips keep every diffusion within 15 um of a tap (LU.2, LU.3)
        foreach tap [lrange $taps 0 end-1] {
            ring $kind $x $tap $ring_right [expr {$tap + 0.8}]
        }
        set right [expr {max($right, $ring_right)}]
        if {$kind eq "n"} {
            rect nwell [expr {$x - 0.4}] [expr {$ring_bottom - 0.4}] \
                [expr {$ring_right + 0.4}] [expr {$ring_top + 0.4}]
            ring n $x $ring_bottom $ring_right $ring_top
            set rail vdd
        } else {
            ring p $x $ring_bottom $ring_right $ring_top
            set rail vss
        }
        tie [expr {$x + 0.4}] [expr {$ring_bottom + 1.2}] [dict get $busx $rail]
        lappend extents [list $rail [expr {$ring_bottom + 1.2}]]
        set ybase [expr {$ring_top + 3.0}]
    }
    set spans [route $bars $buses $extents]
    return [list [list $x $y $right [expr {$ybase - 3.0}]] $spans]
}

# Decap arrays
#
# Units are 30 x 30 um of capm and cap2m stacked, on a 32 um pitch, with
# the M4 sheet between them as the reference and the M3 and M5 sheets as
# vss. M3 is tied to M5 only along the array's west edge, well clear of
# any cap2m (cap2m.11). Returns the extent of the M4 sheet.
set unit 30.0
set pitch 32.0

proc decap_array {x0 y0 columns rows skip} {
    global unit pitch
    set x1 [expr {$x0 + $columns * $pitch}]
    set y1 [expr {$y0 + $rows * $pitch}]

    rect metal3 [expr {$x0 - 7}] [expr {$y0 - 3}] [expr {$x1 + 1}] [expr {$y1 + 1}]
    rect metal4 [expr {$x0 - 2}] [expr {$y0 - 2}] $x1 $y1
    rect metal5 [expr {$x0 - 7}] [expr {$y0 - 3}] [expr {$x1 + 1}] [expr {$y1 + 1}]

    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {[lsearch -exact $skip [list $i $j]] >= 0} continue
            set ux [expr {$x0 + $i * $pitch}]
            set uy [expr {$y0 + $j * $pitch}]
            set ux1 [expr {$ux + $unit}]
            set uy1 [expr {$uy + $unit}]
            rect mimcap $ux $uy $ux1 $uy1
            rect mimcc [expr {$ux + 10}] [expr {$uy + 10}] [expr {$ux1 - 10}] [expr {$uy1 - 10}]
            rect mimcap2 $ux $uy $ux1 $uy1
            rect mim2cc [expr {$ux + 10}] [expr {$uy + 10}] [expr {$ux1 - 10}] [expr {$uy1 - 10}]
        }
    }

    # vss tie, M3 up to M5 on the west edge
    rect metal4 [expr {$x0 - 6}] [expr {$y0 - 2}] [expr {$x0 - 3.5}] $y1
    for {set j 0} {$j < $rows} {incr j} {
        set uy [expr {$y0 + $j * $pitch}]
        rect via3 [expr {$x0 - 5.5}] [expr {$uy + 2}] [expr {$x0 - 4}] [expr {$uy + 10}]
        rect via4 [expr {$x0 - 5.55}] [expr {$uy + 16}] [expr {$x0 - 3.95}] [expr {$uy + 28}]
    }
    return [list [expr {$x0 - 2}] [expr {$y0 - 2}] $x1 $y1]
}

# Floorplan
#
# The three arrays are stacked with the 900 mV one on top. Each OTA sits
# east of its array, in a column between the arrays and the east edge
# where the DAC connects. The bias sits west of the 600 mV array.

set east 474.0
set strap_900 428.0
set strap_600 260.0
set strap_300 40.0

set array_300 [decap_array -224 0 19 7 {{0 1} {0 3} {0 5}}]
set array_600 [decap_array 160 248 7 2 {}]
set array_900 [decap_array -224 334 19 7 {{0 1} {0 3} {0 5}}]
rect metal5 -231 -3 385 559

# OTA buses, west to east, 1.6 um apart
set ota_x 411.0
proc ota_buses {bias} {
    global ota_x
    set buses {}
    set k 0
    foreach net [list vss vdd $bias inp out mirror tail] {
        lappend buses [list $net [expr {$ota_x - 13.0 + 1.6 * $k}]]
        incr k
    }
    return $buses
}

# Finger pairs of two devices interdigitated ABBA, count times over
proc abba {count a b} {
    set pairs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend pairs $a $b $b $a
    }
    return $pairs
}

# The tails keep the 2.5 um fingers of the bias diodes, because the
# mirror ratio moves with finger width (37% for pfet_01v8 at 34 um).
proc tail_pairs {count bias} {
    return [lrepeat $count [list tail $bias]]
}

# ota_n: 900 mV. Pair in two strips, each ABBA over 32 finger pairs,
# mirror ABBA over 8, tail of 136 fingers in four strips.
set pair_n [abba 8 {mirror inp} {out out}]
set mirror_n [abba 2 {mirror mirror} {out mirror}]
set rows_n [list \
    [list p [list \
        [list tail1 sky130_fd_pr__nfet_01v8 2.5 1 vss [tail_pairs 17 nbias]] \
        [list tail2 sky130_fd_pr__nfet_01v8 2.5 1 vss [tail_pairs 17 nbias]] \
        [list tail3 sky130_fd_pr__nfet_01v8 2.5 1 vss [tail_pairs 17 nbias]] \
        [list tail4 sky130_fd_pr__nfet_01v8 2.5 1 vss [tail_pairs 17 nbias]] \
        [list pair1 sky130_fd_pr__nfet_01v8_lvt 25 0.5 tail $pair_n] \
        [list pair2 sky130_fd_pr__nfet_01v8_lvt 25 0.5 tail $pair_n]]] \
    [list n [list \
        [list mirror sky130_fd_pr__pfet_01v8_lvt 10 1 vdd $mirror_n]]]]

# ota_p: 600 and 300 mV. Pair in four strips, each ABBA over 20 finger
# pairs, mirror ABBA over 16, tail of 116 fingers in three strips.
# Fingers of 25 um keep every diffusion within 15 um of a tap.
set pair_p [abba 5 {mirror inp} {out out}]
set mirror_p [abba 4 {mirror mirror} {out mirror}]
proc rows_p {bias} {
    global pair_p mirror_p
    return [list \
        [list p [list \
            [list mirror sky130_fd_pr__nfet_01v8_lvt 25 1 vss $mirror_p]]] \
        [list n [list \
            [list pair1 sky130_fd_pr__pfet_01v8_lvt 25 1 tail $pair_p] \
            [list pair2 sky130_fd_pr__pfet_01v8_lvt 25 1 tail $pair_p] \
            [list pair3 sky130_fd_pr__pfet_01v8_lvt 25 1 tail $pair_p] \
            [list pair4 sky130_fd_pr__pfet_01v8_lvt 25 1 tail $pair_p] \
            [list tail1 sky130_fd_pr__pfet_01v8 2.5 1 vdd [tail_pairs 20 $bias]] \
            [list tail2 sky130_fd_pr__pfet_01v8 2.5 1 vdd [tail_pairs 19 $bias]] \
            [list tail3 sky130_fd_pr__pfet_01v8 2.5 1 vdd [tail_pairs 19 $bias]]]]]
}

# Bias lanes, metal2, from the bias west of the 600 mV array
set lane_pbias 228.0
set lane_vdd 232.0
set lane_pbias_vcm 236.0
set lane_nbias 240.0

set buses_300 [ota_buses pbias]
set result [block o300_ $ota_x 5 [rows_p pbias] $buses_300 [list \
    [list vss 10] [list out [expr {$strap_300 + 1}]] [list out [expr {$strap_300 + 19}]] \
    [list pbias 135]]]
lassign $result extent_300 spans_300

set buses_600 [ota_buses pbias_vcm]
set result [block o600_ $ota_x 240 [rows_p pbias_vcm] $buses_600 [list \
    [list vss 250] [list out [expr {$strap_600 + 1}]] [list out [expr {$strap_600 + 19}]] \
    [list pbias_vcm $lane_pbias_vcm]]]
lassign $result extent_600 spans_600

set buses_900 [ota_buses nbias]
set result [block o900_ $ota_x 420 $rows_n $buses_900 [list \
    [list vss 430] [list out [expr {$strap_900 + 1}]] [list out [expr {$strap_900 + 19}]] \
    [list nbias 416]]]
lassign $result extent_900 spans_900

# blocks apart, with room for the bias lanes between them
foreach {lower upper} {300 600 600 900} {
    if {[lindex [set extent_$lower] 3] > [lindex [set extent_$upper] 1] - 5.0} {
        error "OTA blocks $lower and $upper overlap"
    }
}

# Each OTA: vss into its array's M3, vdd up to M5, output into the
# reference strap, input on an M4 stub to the east edge
foreach ref {300 600 900} vss_y {10 250 430} {
    set spans [set spans_$ref]
    set strap [set strap_$ref]

    lassign [dict get $spans vss] x
    rect metal3 384 [expr {$vss_y - 1}] [expr {$x + 0.4}] [expr {$vss_y + 1}]

    lassign [dict get $spans vdd] x low high
    set vdd_y $high
    via via3 $x $high 0.6
    rect metal4 [expr {$x - 1.1}] [expr {$high - 1.1}] [expr {$x + 1.1}] [expr {$high + 1.1}]
    via via4 $x $high 1.6

    lassign [dict get $spans out] x
    rect metal4 383 $strap $east [expr {$strap + 20}]
    rect via3 [expr {$x - 0.3}] [expr {$strap + 1}] [expr {$x + 0.3}] [expr {$strap + 19}]

    lassign [dict get $spans inp] x low high
    foreach y [list $low $vdd_y] {
        if {$y > $strap - 2 && $y < $strap + 22} {
            error "M4 at $y crosses the $ref mV strap"
        }
    }
    via via3 $x $low 0.6
    rect metal4 [expr {$x - 0.75}] [expr {$low - 0.75}] $east [expr {$low + 0.75}]
    set input_y($ref) $low
}

# Bias lanes to the OTA column
set bus_nbias [lindex [dict get $spans_900 nbias] 0]
set bus_pbias [lindex [dict get $spans_300 pbias] 0]
set bus_pbias_vcm [lindex [dict get $spans_600 pbias_vcm] 0]
rect metal2 388.6 [expr {$lane_nbias - 0.2}] 389.4 416.2
rect metal2 388.6 415.8 [expr {$bus_nbias + 0.2}] 416.2
via via2 $bus_nbias 416 0.4 0.4
rect metal2 390.6 134.8 391.4 [expr {$lane_pbias + 0.2}]
rect metal2 390.6 134.8 [expr {$bus_pbias + 0.2}] 135.2
via via2 $bus_pbias 135 0.4 0.4
via via2 $bus_pbias_vcm $lane_pbias_vcm 0.4 0.4

# vdd for the bias, from M5 down to its lane
via via2 395 $lane_vdd 0.6
rect metal3 394.4 [expr {$lane_vdd - 0.6}] 395.6 [expr {$lane_vdd + 0.6}]
via via3 395 $lane_vdd 0.6
rect metal4 393.9 [expr {$lane_vdd - 1.1}] 396.1 [expr {$lane_vdd + 1.1}]
via via4 395 $lane_vdd 1.6

# Bias
#
# The res_high_po string and the diode devices in one ring, the PMOS
# diodes in an n-well above, buses east of the strips.
set bias_x 30.0
set bias_y 244.0
set bias_buses {}
set k 0
foreach net {vdd nbias pbias pbias_vcm vss} {
    lappend bias_buses [list $net [expr {$bias_x + 16.0 + 1.6 * $k}]]
    incr k
}
set bias_bus [dict create]
foreach bus $bias_buses {dict set bias_bus [lindex $bus 0] [lindex $bus 1]}

# resistor string, vdd to nbias, 4 x 28 um
set resistors {}
for {set i 0} {$i < 4} {incr i} {
    set x [q [expr {6.0 + 5.0 * $i}]]
    box values ${x}um [q [expr {$bias_y + 6}]]um ${x}um [q [expr {$bias_y + 6}]]um
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] {l 28 guard 0}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 r$i {*}$params
    select cell r$i
    lassign [box values] llx lly urx ury
    select clear
    lappend resistors [list [expr {($llx + $urx) * 0.0025}] [expr {($lly + $ury) * 0.0025}]]
}
proc res_pad {resistor end} {
    lassign $resistor x y
    if {$end eq "top"} {return [list $x [expr {$y + 15.0}]]}
    return [list $x [expr {$y - 15.0}]]
}
foreach {a b end} {0 1 bottom 1 2 top 2 3 bottom} {
    lassign [res_pad [lindex $resistors $a] $end] xa ya
    lassign [res_pad [lindex $resistors $b] $end] xb yb
    rect metal1 [expr {$xa - 0.3}] [expr {$ya - 0.5}] [expr {$xb + 0.3}] [expr {$ya + 0.5}]
}
set res_bars {}
foreach index {0 3} net {vdd nbias} offset {-0.6 0.6} {
    lassign [res_pad [lindex $resistors $index] top] x y
    set y [expr {$y + $offset}]
    via via1 $x $y 0.3
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    lappend res_bars [list $net $y [expr {$x - 0.2}] [expr {$x + 0.2}]]
}

# lanes as bars, so that the buses reach them
foreach net {pbias vdd pbias_vcm nbias} {
    set y [set lane_$net]
    set x [dict get $bias_bus $net]
    lappend res_bars [list $net $y [expr {$x - 0.2}] [expr {$x + 0.2}]]
}

set rows_bias [list \
    [list p [list \
        [list m0 sky130_fd_pr__nfet_01v8 2.5 1 vss {{nbias nbias} {nbias nbias}}] \
        [list m1 sky130_fd_pr__nfet_01v8 2.5 1 vss {{pbias nbias single}}] \
        [list m2 sky130_fd_pr__nfet_01v8 2.5 1 vss {{pbias_vcm nbias single}}]]] \
    [list n [list \
        [list m3 sky130_fd_pr__pfet_01v8 2.5 1 vdd {{pbias pbias single}}] \
        [list m4 sky130_fd_pr__pfet_01v8 2.5 1 vdd [lrepeat 4 {pbias_vcm pbias_vcm}]]]]]
set result [block bias_ $bias_x $bias_y $rows_bias $bias_buses [list [list vss 280]] $res_bars]
lassign $result extent_bias spans_bias

# p-tap ring around the resistors
ring p 2 $bias_y 27 [expr {$bias_y + 46}]

# lanes east
set bias_right [dict get $bias_bus vss]
rect metal2 [dict get $bias_bus nbias] [expr {$lane_nbias - 0.2}] 389.4 [expr {$lane_nbias + 0.2}]
rect metal2 [dict get $bias_bus pbias] [expr {$lane_pbias - 0.2}] 391.4 [expr {$lane_pbias + 0.2}]
rect metal2 [dict get $bias_bus pbias_vcm] [expr {$lane_pbias_vcm - 0.2}] [expr {$bus_pbias_vcm + 0.2}] [expr {$lane_pbias_vcm + 0.2}]
rect metal2 [dict get $bias_bus vdd] [expr {$lane_vdd - 0.2}] 395.3 [expr {$lane_vdd + 0.2}]
rect metal3 [expr {$bias_right - 0.4}] 279 153.5 281

# Supplies: vss on M5 over the arrays, vdd on M5 over the OTA column and
# along the north edge
rect metal5 388 -3 $east 580
rect metal5 -231 563 $east 580

# Ports
label_port vdd metal5 -231 563 $east 580
label_port vss metal5 -231 -3 -228 200
label_port vrefp metal4 [expr {$east - 2}] $strap_900 $east [expr {$strap_900 + 20}]
label_port vcm metal4 [expr {$east - 2}] $strap_600 $east [expr {$strap_600 + 20}]
label_port vrefn metal4 [expr {$east - 2}] $strap_300 $east [expr {$strap_300 + 20}]
foreach ref {900 600 300} {
    set y $input_y($ref)
    label_port ref$ref metal4 [expr {$east - 2}] [expr {$y - 0.75}] $east [expr {$y + 0.75}]
}

# Output
select top cell
if {![file isdirectory build/layout]} {file mkdir build/layout}
gds write build/layout/refbuf.gds
quit -noprompt
