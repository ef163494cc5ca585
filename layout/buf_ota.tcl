# SIZES AND COUNTS (um), as in the schematic
set unit_n        {4 4}       ;# NMOS bias and tail unit, w l
set unit_p        {16 4}      ;# PMOS bias and tail unit
set feed_n        {2 4}       ;# MFA
set feed_p        {8 4}       ;# MFB
set pair_n        {15.9 12}   ;# NMOS main pair and dummy-pair unit
set pair_p        {28 6}
set tail_main     4
set tail_dummy    3
set dummy_pair    3           ;# units a side in each dummy pair
set dummy_rows    2           ;# rows for each dummy pair
set summing       5           ;# MTA and MTB units a side
set summing_unit  {40 10}
set summing_rows  4           ;# rows for the summing sources
set bottom        {70 10 4}   ;# MBA and MBB half, w l ng
set bottom_halves 2           ;# halves a side
set cascode_n     {150 1}
set cascode_p     {120 1}
set float_n       {4.5 1}     ;# MFSN
set float_p       {40 1}      ;# MFSP
set class_ab_n    {4.5 1}     ;# MABN
set class_ab_p    {9 1}       ;# MABP
set replica_n     {2.4 1 1 1} ;# MRN1 w l, MRN2 w l
set replica_p     {6 1 2 1}   ;# MRP1 w l, MRP2 w l
set output_n      {24 1 2}    ;# w l ng
set output_p      {60 1 6}
set sleep_p       {2 1}       ;# MSLA, MSLB and MSLC
set replica_n2    {15 0.45}   ;# MBN2
set bias_resistor_n {0.5 85}  ;# RBN1 and RBN2, w l
set replica_p2    {30 1}      ;# MBP2
set bias_resistor_p {0.5 83}  ;# RBP1 and RBP2, w l
set miller        36          ;# side of CCA and CCB
set decoupling    25.8        ;# side of CBN and CBP
set finger_max    12
set bottom_rows   2

# ROWS
# The drawing rules, the device cells and the row placement are shared with
# the other drawn cores.
set top_cell buf_ota
set apart {}
source [file join [file dirname [info script]] rows.tcl]

# An rppd of the kit's generator, to be placed turned by 90 degrees. Magic
# writes no EXTBlock for it, so the cell carries one as a mask hint over its
# pSD. terminal is the distance from the centre to each Via1.
proc resistor {w l} {
    global cells top_cell
    set name [string map {. p} "buf_ota_rppd_w${w}_l${l}"]
    if {[info exists cells($name)]} {return $name}
    load $name -silent
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l guard 0 bar 0 doports 0]]
    select top cell
    set bbox [box values]
    lassign $bbox x0 y0 x1 y1
    property MASKHINTS_EXTBLOCK [format "%.3f %.3f %.3f %.3f" \
        [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]]
    select area via1
    set vias [select bbox]
    select clear
    set cells($name) [dict create bbox $bbox terminal [expr {[lindex $vias 3] - 0.095}]]
    load $top_cell
    return $name
}

# Two lists merged one by one, the longer one starting.
proc interleave {first second} {
    if {[llength $second] > [llength $first]} {
        lassign [list $second $first] first second
    }
    set merged {}
    foreach a $first b $second {
        lappend merged $a
        if {$b ne ""} {lappend merged $b}
    }
    return $merged
}

# LAYOUT
load buf_ota -silent
box values 0 0 0 0

lassign $unit_n wn ln
lassign $unit_p wp lp
lassign $pair_n wpn lpn
lassign $pair_p wpp lpp

# PMOS BIAS AND TAILS
set tails [interleave [lrepeat $tail_main tailp] [lrepeat $tail_dummy tailpd]]
set middle [expr {[llength $tails] / 2}]
lassign $feed_p wf lf
set finger [expr {double($wp) / [fingers $wp 1]}]
set row [list [dummy p $finger $lp vdd]]
foreach drain [lrange $tails 0 [expr {$middle - 1}]] {
    lappend row [single p $wp $lp 1 $drain biasp vdd vdd]
}
lappend row [single p $wp $lp 1 vbn2 biasp vdd vdd] \
    [single p $wp $lp 1 biasp biasp vdd vdd] \
    [single p $wf $lf 1 vnab biasp vdd vdd]
foreach drain [lrange $tails $middle end] {
    lappend row [single p $wp $lp 1 $drain biasp vdd vdd]
}
lassign $replica_p2 w l
lappend row [single p $w $l 1 vbp2 vbp2 vpr vdd] [dummy p $finger $lp vdd]
draw_row p $row

# SUMMING-STAGE SOURCES
lassign $summing_unit w l
folded p $w $l $summing $summing_rows {A {fta biasp} B {ftb biasp}} vdd vdd

# PMOS DUMMY PAIR
folded p $wpp $lpp $dummy_pair $dummy_rows {A {tailn inn} B {tailn inp}} tailpd tailpd

# PMOS MAIN PAIR, CASCODES AND OUTPUT
set split [fingers $wpp 2]
set finger [expr {$wpp / $split}]
set row [list [dummy p $finger $lpp tailp] \
    [matched p $finger $lpp [interdigitate $split] {A {trima inn} B {trimb inp}} tailp tailp] \
    [dummy p $finger $lpp tailp]]
lassign $cascode_p w l
lappend row [single p $w $l 1 xa vbp2 fta vdd] [single p $w $l 1 xb vbp2 ftb vdd]
lassign $float_p w l
lappend row [single p $w $l 1 ya vpab xa vdd]
lassign $class_ab_p w l
lappend row [single p $w $l 1 yb vpab xb vdd]
lassign $replica_p w1 l1 w2 l2
lappend row [single p $w1 $l1 1 rp rp vdd vdd] [single p $w2 $l2 1 vpab vpab rp vdd]
lassign $output_p w l ng
lappend row [single p $w $l $ng out xb vdd vdd]
lassign $sleep_p w l
foreach net {xb yb biasp} {
    lappend row [single p $w $l 1 $net sleep_n vdd vdd]
}
draw_row p $row

# NMOS CASCODES, OUTPUT AND MAIN PAIR
lassign $cascode_n w l
set row [list [single n $w $l 1 ya vbn2 trima] [single n $w $l 1 yb vbn2 trimb]]
lassign $float_n w l
lappend row [single n $w $l 1 xa vnab ya]
lassign $class_ab_n w l
lappend row [single n $w $l 1 xb vnab yb]
lassign $replica_n w1 l1 w2 l2
lappend row [single n $w1 $l1 1 rn rn vss] [single n $w2 $l2 1 vnab vnab rn]
lassign $output_n w l ng
lappend row [single n $w $l $ng out yb vss]
set split [fingers $wpn 2]
set finger [expr {$wpn / $split}]
lappend row [dummy n $finger $lpn vss] \
    [matched n $finger $lpn [interdigitate $split] {A {fta inn} B {ftb inp}} tailn] \
    [dummy n $finger $lpn vss]
draw_row n $row

# BOTTOM MIRROR
# Each unit is a pair of fingers around its drain, and the units follow
# A B B A in one row and B A A B in the next.
lassign $bottom w l ng
set units_per_row [expr {$ng * $bottom_halves / 2 / $bottom_rows}]
set wf [expr {double($w) / $ng}]
set drains {A trima B trimb}
for {set r 0} {$r < $bottom_rows} {incr r} {
    set row [list [dummy n $wf $l vss]]
    foreach letter [interdigitate $units_per_row [expr {$r % 2 ? "B" : "A"}]] {
        lappend row [array_spec n $wf $l [list vss [dict get $drains $letter] vss] {ya ya} ""]
    }
    lappend row [dummy n $wf $l vss]
    draw_row n $row
}

# NMOS DUMMY PAIR
folded n $wpn $lpn $dummy_pair $dummy_rows {A {tailp inn} B {tailp inp}} taild

# NMOS BIAS AND TAILS
set tails [interleave [lrepeat $tail_main tailn] [lrepeat $tail_dummy taild]]
set middle [expr {[llength $tails] / 2}]
lassign $feed_n wf lf
set row [list [dummy n $wn $ln vss]]
foreach drain [lrange $tails 0 [expr {$middle - 1}]] {
    lappend row [single n $wn $ln 1 $drain ibias vss]
}
lappend row [single n $wn $ln 1 biasp ibias vss] \
    [single n $wn $ln 1 ibias ibias vss] \
    [single n $wn $ln 1 vbp2 ibias vss] \
    [single n $wf $lf 1 vpab ibias vss]
foreach drain [lrange $tails $middle end] {
    lappend row [single n $wn $ln 1 $drain ibias vss]
}
lassign $replica_n2 w l
lappend row [single n $w $l 1 vbn2 vbn2 vbr] [dummy n $wn $ln vss]
draw_row n $row

# CASCODE-BIAS RESISTORS
# Each pair lies across the cell below the rows, its halves joined on Metal2
# at their left ends. The lower half is set 2 um left, so that its stub passes
# beside the upper half's pad instead of through it.
proc resistor_pair {size upper lower} {
    global cells cursor tracks track_pitch row_gap
    lassign $size w l
    set name [resistor $w $l]
    set reach [dict get $cells($name) terminal]
    set upper_track [snap [expr {$cursor - 0.5}]]
    set lower_track [snap [expr {$upper_track - $track_pitch}]]
    set upper_y [snap [expr {$cursor - 2.5}]]
    set lower_y [snap [expr {$upper_y - 2.0}]]
    set upper_x [snap [expr {$reach + 3.0}]]
    set lower_x [snap [expr {$upper_x - 2.0}]]
    foreach x [list $upper_x $lower_x] y [list $upper_y $lower_y] {
        box values 0 0 0 0
        getcell $name 90 child 0 0 parent ${x}um ${y}um
    }
    set joint_x [expr {$lower_x - $reach}]
    rect m2 [expr {$joint_x - 0.1}] [expr {$lower_y - 0.1}] [expr {$joint_x + 0.1}] [expr {$upper_y + 0.1}]
    rect m2 [expr {$joint_x - 0.1}] [expr {$upper_y - 0.1}] [expr {$upper_x - $reach}] [expr {$upper_y + 0.1}]
    foreach net [list $upper $lower] x [list [expr {$upper_x + $reach}] [expr {$lower_x + $reach}]] \
            y [list $upper_y $lower_y] track [list $upper_track $lower_track] {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.15}]
        via via2 $x $track
        lappend tracks [list $net $x $track]
    }
    set cursor [expr {$lower_y - [lindex [dict get $cells($name) bbox] 2] - 0.18 - $row_gap}]
}

resistor_pair $bias_resistor_n vbr vss
resistor_pair $bias_resistor_p vpr vdd

# SPINES
select top cell
set right [lindex [box values] 2]
draw_spines [expr {$right + 2.5}] {}

# CAPACITORS
# Each pair sits side by side over rows with few sensitive nets. Both plates
# of the right cap leave on the right: the bottom plate (Metal5) on a strap,
# the top plate (TopMetal1) through TopVia1 beside the rows. The left cap's
# plates leave downwards and run below the right cap to their spines.
proc topvia {x y} {
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# left and right are {top bottom} nets
proc cap_pair {cell side y left right} {
    global right_edge
    load $cell -silent
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side doports 0]]
    load buf_ota
    set plate [expr {$side / 2.0 + 0.6}]
    set top_plate [expr {$side / 2.0 - 0.2}]
    set right_x [snap [expr {$right_edge - $plate}]]
    set left_x [snap [expr {$right_x - 2 * $plate - 2.0}]]
    foreach x [list $left_x $right_x] {
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    lassign $left left_top left_bottom
    lassign $right right_top right_bottom

    # right cap
    strap $right_bottom [expr {$right_x + $plate - 0.5}] [expr {$y - 3.0}]
    set via_x [expr {$right_edge + 1.2}]
    set via_y [expr {$y + 3.0}]
    rect m6 [expr {$right_x + $top_plate}] [expr {$via_y - 0.82}] [expr {$via_x + 0.65}] [expr {$via_y + 0.82}]
    topvia $via_x $via_y
    strap $right_top $via_x $via_y

    # left cap, bottom plates joined where they share a net
    set low [expr {$y - $plate}]
    if {$left_bottom eq $right_bottom} {
        rect m5 [expr {$left_x + $plate - 0.5}] [expr {$y - 0.5}] [expr {$right_x - $plate + 0.5}] [expr {$y + 0.5}]
        set via_y [expr {$low - 1.5}]
    } else {
        set stub_x [expr {$left_x + $plate - 1.0}]
        set strap_y [expr {$low - 1.2}]
        rect m5 [expr {$stub_x - 0.15}] [expr {$strap_y - 0.15}] [expr {$stub_x + 0.15}] [expr {$low + 0.5}]
        strap $left_bottom $stub_x $strap_y
        set via_y [expr {$strap_y - 2.0}]
    }
    rect m6 [expr {$left_x - 0.82}] [expr {$via_y - 0.65}] [expr {$left_x + 0.82}] [expr {$y - $top_plate}]
    topvia $left_x $via_y
    strap $left_top $left_x $via_y
}

set right_edge $right

# Miller caps over the top rows, which carry only bias nets and the
# summing-stage sources
set plate [expr {$miller / 2.0 + 0.6}]
cap_pair buf_ota_cmim_miller $miller [snap [expr {-$plate}]] {ftb out} {trimb out}

# cascode-bias decoupling over the lower rows
set plate [expr {$decoupling / 2.0 + 0.6}]
cap_pair buf_ota_cmim_decoupling $decoupling [snap [expr {$cursor + 0.4 + $plate}]] {vbn2 vss} {vbp2 vdd}

# PORTS AND GDS
finish {vdd vss inp inn out ibias trima trimb sleep_n} $output_gds
quit -noprompt
