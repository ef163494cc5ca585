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

set output_gds [lindex $argv end]
if {![string match *.gds $output_gds]} {
    set output_gds [file join [pwd] build layout buf_ota.gds]
}

# DRAWING RULES
set gap_array   0.6         ;# between arrays in one well
set gap_well    5.0         ;# between PMOS arrays in different wells
set tie_drop    1.2         ;# diffusion bottom to tie centre
set tie_reach   0.9         ;# tie beyond the outer diffusion
set well_over   0.62
set track_pitch 0.45
set row_gap     2.0
set spine_pitch 0.6

# HELPERS
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# Via regions are 0.2 um, which Magic fills with one 0.19 um cut.
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc fingers {w ng} {
    global finger_max
    set per [expr {int(ceil(double($w) / $ng / $finger_max - 1e-6))}]
    return [expr {$ng * $per}]
}

# DEVICE CELLS
# One cell for each kind, finger width, length and finger count, with the
# gate contacted at the bottom only, so that every wire can leave downwards.
proc device {kind w l nf} {
    global cells
    set name [string map {. p} "buf_ota_hv${kind}_w${w}_l${l}_f${nf}"]
    if {[info exists cells($name)]} {return $name}
    load $name -silent
    set options [list w $w l $l nf $nf m 1 guard 0 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    if {$kind eq "n"} {
        sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] $options]
        set contact hvndc
    } else {
        sg13g2::sg13_hv_pmos_draw [dict merge [sg13g2::sg13_hv_pmos_defaults] $options]
        set contact hvpdc
    }
    select top cell
    set bbox [box values]
    select area $contact
    set sd [select bbox]
    box values {*}$bbox
    select area pc
    set gate [select bbox]
    select clear
    set pitch [expr {([lindex $sd 2] - [lindex $sd 0] - 0.16) / $nf}]
    set cells($name) [dict create bbox $bbox \
        column [expr {[lindex $sd 0] + 0.08}] pitch $pitch \
        contact_bottom [lindex $sd 1] \
        diffusion_bottom [expr {[lindex $sd 1] - 0.07}] \
        diffusion_left [expr {[lindex $sd 0] - 0.07}] \
        diffusion_right [expr {[lindex $sd 2] + 0.07}] \
        gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 2.0}]]
    load buf_ota
    return $name
}

# An rppd of the kit's generator, to be placed turned by 90 degrees. Magic
# writes no EXTBlock for it, so the cell carries one as a mask hint over its
# pSD. terminal is the distance from the centre to each Via1.
proc resistor {w l} {
    global cells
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
    load buf_ota
    return $name
}

# ARRAY SPECIFICATIONS
# An array is one generator call: even columns are drains, odd columns are
# sources, and every finger has its own gate net.
proc array_spec {kind w l columns gates well} {
    return [dict create kind $kind w [snap $w] l $l columns $columns gates $gates well $well]
}

proc single {kind w l ng drain gate source {well ""}} {
    set nf [fingers $w $ng]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$k % 2 ? $source : $drain}]
    }
    return [array_spec $kind [expr {double($w) / $nf}] $l $columns [lrepeat $nf $gate] $well]
}

# one finger, as wide as the fingers beside it
proc dummy {kind w l net} {
    return [array_spec $kind $w $l [list $net $net] [list $net] $net]
}

# A, B, B, A, A, B, ... keeps the shared drain columns on one side each and
# puts the two centroids together for an even count a side.
proc interdigitate {count {first A}} {
    set other [expr {$first eq "A" ? "B" : "A"}]
    set pattern {}
    for {set i 0} {$i < 2 * $count} {incr i} {
        lappend pattern [expr {(($i + 1) / 2) % 2 ? $other : $first}]
    }
    return $pattern
}

# groups maps a letter to its drain and gate
proc matched {kind w l pattern groups source {well ""}} {
    set columns {}
    set gates {}
    set nf [llength $pattern]
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} {
            lappend columns $source
        } else {
            lappend columns [lindex [dict get $groups [lindex $pattern [expr {min($k, $nf - 1)}]]] 0]
        }
    }
    foreach letter $pattern {
        lappend gates [lindex [dict get $groups $letter] 1]
    }
    return [array_spec $kind $w $l $columns $gates $well]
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

# ROWS
# Each row is placed below the last one. Its arrays sit on one diffusion
# baseline and a tie stripe runs under each well group. Every terminal is
# contacted at the bottom and rises on a Metal2 stub to its own Metal3
# track, which runs over the devices of the row.
set cursor 0.0
set tracks {}

proc draw_row {kind arrays} {
    global cells cursor tracks gap_array gap_well tie_drop tie_reach well_over \
        track_pitch row_gap

    # cells, nets and height
    set names {}
    set nets {}
    set height 0
    foreach spec $arrays {
        set name [device $kind [dict get $spec w] [dict get $spec l] [llength [dict get $spec gates]]]
        lappend names $name
        set geometry $cells($name)
        set above [expr {[lindex [dict get $geometry bbox] 3] - [dict get $geometry diffusion_bottom]}]
        set height [expr {max($height, $above)}]
        set well [dict get $spec well]
        foreach net [concat [dict get $spec columns] [dict get $spec gates] [expr {$well eq "" ? "vss" : $well}]] {
            if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
    }
    set first_track 0.6
    set height [expr {max($height, $first_track + [llength $nets] * $track_pitch)}]
    set baseline [snap [expr {$cursor - $height}]]
    set index 0
    foreach net $nets {
        set track_y($net) [snap [expr {$baseline + $first_track + $index * $track_pitch}]]
        set track_left($net) 1e9
        incr index
    }

    # placement
    set x 0.0
    set pins {}
    set groups {}
    set previous ""
    foreach spec $arrays name $names {
        set geometry $cells($name)
        set well [dict get $spec well]
        if {$well eq ""} {set well vss}
        if {$previous ne ""} {
            set x [expr {$x + ($well eq $previous ? $gap_array : $gap_well)}]
        }
        set origin_x [snap [expr {$x - [dict get $geometry diffusion_left]}]]
        set origin_y [snap [expr {$baseline - [dict get $geometry diffusion_bottom]}]]
        box values 0 0 0 0
        getcell $name child 0 0 parent ${origin_x}um ${origin_y}um
        set left [expr {$origin_x + [dict get $geometry diffusion_left]}]
        set right [expr {$origin_x + [dict get $geometry diffusion_right]}]
        set top [expr {$origin_y + [lindex [dict get $geometry bbox] 3]}]
        if {$well ne $previous} {
            lappend groups [list $well $left $right $top]
        } else {
            lassign [lindex $groups end] net group_left group_right group_top
            lset groups end [list $net $group_left $right [expr {max($group_top, $top)}]]
        }
        set previous $well
        set x $right

        # terminals
        set column0 [expr {$origin_x + [dict get $geometry column]}]
        set pitch [dict get $geometry pitch]
        set via_y [expr {$origin_y + [dict get $geometry contact_bottom] + 0.15}]
        set k 0
        foreach net [dict get $spec columns] {
            set cx [expr {$column0 + $k * $pitch}]
            via via1 $cx $via_y
            lappend pins [list $net $cx $via_y]
            incr k
        }
        set gate_y [expr {$origin_y + [dict get $geometry gate_y]}]
        # Short gates get a wider pad, because the generator's contact under a
        # 0.45 um gate leaves too little Metal1 for M1.d.
        set pad [expr {[dict get $spec l] < 1 ? 0.21 : 0.15}]
        set k 0
        foreach net [dict get $spec gates] {
            set gx [expr {$column0 + ($k + 0.5) * $pitch}]
            rect m1 [expr {$gx - $pad}] [expr {$gate_y - 0.11}] [expr {$gx + $pad}] [expr {$gate_y + 0.11}]
            via via1 $gx $gate_y
            lappend pins [list $net $gx $gate_y]
            incr k
        }
    }

    # ties and wells
    set tie_y [expr {$baseline - $tie_drop}]
    foreach group $groups {
        lassign $group net left right top
        set x0 [expr {$left - $tie_reach}]
        set x1 [expr {$right + $tie_reach}]
        if {$kind eq "n"} {
            set diffusion hvpsd
            set contact hvpsc
        } else {
            set diffusion hvnsd
            set contact hvnsc
            rect nwell [expr {$x0 - $well_over}] [expr {$tie_y - 0.15 - $well_over}] \
                [expr {$x1 + $well_over}] $top
        }
        rect $diffusion $x0 [expr {$tie_y - 0.15}] $x1 [expr {$tie_y + 0.15}]
        rect m1 [expr {$x0 + 0.02}] [expr {$tie_y - 0.13}] [expr {$x1 - 0.02}] [expr {$tie_y + 0.13}]
        rect $contact [expr {$x0 + 0.07}] [expr {$tie_y - 0.08}] [expr {$x1 - 0.07}] [expr {$tie_y + 0.08}]
        foreach tx [list [expr {$x0 + 0.3}] [expr {$x1 - 0.3}]] {
            via via1 $tx $tie_y
            lappend pins [list $net $tx $tie_y]
        }
    }

    # stubs and tracks
    foreach pin $pins {
        lassign $pin net px py
        set ty $track_y($net)
        # a stub of 0.2 um needs 0.75 um of length for the Metal2 minimum area
        rect m2 [expr {$px - 0.1}] [expr {$py - 0.15}] [expr {$px + 0.1}] [expr {max($ty, $py + 0.45) + 0.15}]
        via via2 $px $ty
        set track_left($net) [expr {min($track_left($net), $px)}]
    }
    foreach net $nets {
        lappend tracks [list $net $track_left($net) $track_y($net)]
    }
    set cursor [expr {$tie_y - 0.15 - $well_over - $row_gap}]
}

# A matched array folded into rows, each with its end dummies. Units are
# split into an even number of fingers, and the rows start with A and B in
# turn, so that the centroids meet however the count a side falls.
proc folded {kind w l count rows groups source {well ""}} {
    set split [fingers $w 2]
    set finger [expr {double($w) / $split}]
    set end [expr {$well eq "" ? "vss" : $well}]
    for {set r 0} {$r < $rows} {incr r} {
        set pattern [interdigitate [expr {$split * $count / $rows}] [expr {$r % 2 ? "B" : "A"}]]
        draw_row $kind [list [dummy $kind $finger $l $end] \
            [matched $kind $finger $l $pattern $groups $source $well] \
            [dummy $kind $finger $l $end]]
    }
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
# Each net has one vertical Metal4 spine right of the rows, and each of its
# Metal3 tracks runs to it.
select top cell
set right [lindex [box values] 2]
set spine_x0 [expr {$right + 2.5}]
set order {}
foreach track $tracks {
    set net [lindex $track 0]
    if {[lsearch -exact $order $net] < 0} {lappend order $net}
}
set index 0
foreach net $order {
    set spine($net) [snap [expr {$spine_x0 + $index * $spine_pitch}]]
    set spine_low($net) 1e9
    set spine_high($net) -1e9
    incr index
}
foreach track $tracks {
    lassign $track net left y
    rect m3 [expr {$left - 0.15}] [expr {$y - 0.1}] [expr {$spine($net) + 0.15}] [expr {$y + 0.1}]
    via via3 $spine($net) $y
    set spine_low($net) [expr {min($spine_low($net), $y)}]
    set spine_high($net) [expr {max($spine_high($net), $y)}]
}

# CAPACITORS
# Each pair sits side by side over rows with few sensitive nets. Both plates
# of the right cap leave on the right: the bottom plate (Metal5) on a strap,
# the top plate (TopMetal1) through TopVia1 beside the rows. The left cap's
# plates leave downwards and run below the right cap to their spines.
proc strap {net x y} {
    global spine spine_low spine_high
    rect m5 $x [expr {$y - 0.15}] [expr {$spine($net) + 0.15}] [expr {$y + 0.15}]
    via via4 $spine($net) $y
    set spine_low($net) [expr {min($spine_low($net), $y)}]
    set spine_high($net) [expr {max($spine_high($net), $y)}]
}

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

foreach net $order {
    set spine_high($net) [expr {max($spine_high($net), $spine_low($net) + 0.5)}]
    rect m4 [expr {$spine($net) - 0.1}] [expr {$spine_low($net) - 0.15}] \
        [expr {$spine($net) + 0.1}] [expr {$spine_high($net) + 0.15}]
}

# PORTS
set index 1
foreach port {vdd vss inp inn out ibias trima trimb sleep_n} {
    set y [expr {$spine_high($port) + 0.05}]
    box values [snap [expr {$spine($port) - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$spine($port) + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $port c m4
    select area label
    port make $index
    incr index
}

# GDS
file mkdir [file dirname $output_gds]
select top cell
gds write $output_gds
quit -noprompt
