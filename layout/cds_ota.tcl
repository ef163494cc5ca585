# SIZES AND COUNTS (um), as in the schematic
set sink_unit    {40 2}      ;# folding sinks and the ibias mirror units
set sinks        5           ;# MSL and MSR units a side
set sink_rows    2
set pair         {160 1}     ;# MP1 and MP2
set pair_rows    2
set tail_unit    {5 1}       ;# MT1 to MT18, MD1 to MD6
set feed_p       {4.2 1}     ;# MB3
set tails        18
set cascode_n    {80 1.5}    ;# MNC1 and MNC2
set cascode_p    {20 1}      ;# MPC1 and MPC2
set mirror_p     {12 0.5}    ;# MUL1, MUL2, MUR1, MUR2
set clamp        {2 2}       ;# MKL and MKR
set cascode_bias {40 3}      ;# MBC
set diode_n      {170 1}     ;# MCP
set triode_p     {56 3}      ;# MTP
set diode_p      {12 5}      ;# MCN, in a well of its own on vcn
set triode_n     {8 3}       ;# MTN
set sleep_p      {2 1}       ;# MSLEEP1 and MSLEEP2
set compensation 19          ;# side of each CC unit
set cap_columns  3           ;# CC1 to CC6 in three columns of two
set finger_max   12

# ROWS
# The drawing rules, the device cells and the row placement are shared with
# the other drawn cores.
set top_cell cds_ota
# The fold nodes couple to each other and to the inputs, which costs phase
# margin, so they are kept apart.
set apart {fold_left fold_right}
source [file join [file dirname [info script]] rows.tcl]

# LAYOUT
load cds_ota -silent
box values 0 0 0 0

# PMOS BIAS, MIRROR AND CASCODES
# MD1 to MD6 share one array, with MB3 and the two sleep pull-ups beside
# them. The mirror is A B B A with end dummies, between its cascodes.
lassign $tail_unit wt lt
lassign $cascode_p w l
lassign $feed_p wf lf
set row [list [dummy p $wt $lt vdd] \
    [array_spec p $wt $lt {vdd pbias vdd pbias vdd pbias2 vdd} \
        [concat [lrepeat 4 pbias] [lrepeat 2 pbias2]] vdd] \
    [single p $wf $lf 1 vcn pbias2 vdd vdd]]
lassign $sleep_p ws ls
foreach net {pbias pbias2} {
    lappend row [single p $ws $ls 1 $net sleep_n vdd vdd]
}
lappend row [single p $w $l 2 mirror vcp top_left vdd]
lassign $mirror_p wm lm
lappend row [dummy p $wm $lm vdd] \
    [matched p $wm $lm [interdigitate 2] {A {top_left mirror} B {top_right mirror}} vdd vdd] \
    [dummy p $wm $lm vdd]
lappend row [single p $w $l 2 out vcp top_right vdd]
lassign $triode_p w l
lappend row [single p $w $l 5 vcp_high vcp vdd vdd] [dummy p $wt $lt vdd]
lassign $diode_p w l
lappend row [single p $w $l 1 vcn_low vcn_low vcn vcn]
draw_row p $row

# INPUT PAIR AND TAIL
# The pair is folded into two rows that start with A and B in turn, and the
# tail units stand at both ends of each row.
lassign $pair w l
set split [fingers $w 2]
set finger [expr {double($w) / $split}]
set per_row [expr {$tails / $pair_rows}]
for {set r 0} {$r < $pair_rows} {incr r} {
    set left [expr {$r % 2 ? $per_row / 2 : $per_row - $per_row / 2}]
    set right [expr {$per_row - $left}]
    set pattern [interdigitate [expr {$split / $pair_rows}] [expr {$r % 2 ? "B" : "A"}]]
    draw_row p [list \
        [single p [expr {$wt * $left}] $lt $left tail pbias vdd vdd] \
        [dummy p $finger $l vdd] \
        [matched p $finger $l $pattern {A {fold_left inp} B {fold_right inn}} tail vdd] \
        [dummy p $finger $l vdd] \
        [single p [expr {$wt * $right}] $lt $right tail pbias vdd vdd]]
}

# NMOS CASCODES
# Each cascode unit is two fingers around its drain, with its own fold node
# as source, and the units follow A B B A in one row and B A A B in the next.
lassign $cascode_n w l
set split [fingers $w 2]
set finger [expr {double($w) / $split}]
set units [expr {$split / 2}]
set groups {A {fold_left mirror} B {fold_right out}}
set rows {}
for {set r 0} {$r < 2} {incr r} {
    set row [list [dummy n $finger $l vss]]
    foreach letter [interdigitate [expr {$units / 2}] [expr {$r % 2 ? "B" : "A"}]] {
        lassign [dict get $groups $letter] source drain
        lappend row [array_spec n $finger $l [list $source $drain $source] {vcn vcn} ""]
    }
    lappend row [dummy n $finger $l vss]
    lappend rows $row
}
lassign $cascode_bias w l
lassign $triode_n w2 l2
lset rows 0 end+1 [single n $w $l 4 pbias vcn pbias_low]
lset rows 0 end+1 [single n $w2 $l2 1 vcn_low vcn vss]
lassign $diode_n w l
lassign $clamp w2 l2
lset rows 1 end+1 [single n $w2 $l2 1 fold_left fold_left vss]
lset rows 1 end+1 [single n $w $l 1 vcp_high vcp_high vcp]
lset rows 1 end+1 [single n $w2 $l2 1 fold_right fold_right vss]
foreach row $rows {
    draw_row n $row
}

# FOLDING SINKS
set sinks_top $cursor
lassign $sink_unit w l
folded n $w $l $sinks $sink_rows {A {fold_left ibias} B {fold_right ibias}} vss

# IBIAS MIRROR
# MR1 and MR2 (ibias), MBP1 and MBP2 (pbias_low), MBP3 (pbias2) and MB4
# (vcp) in one array of the sink unit's fingers, symmetric about its centre.
set split [fingers $w 1]
set finger [expr {double($w) / $split}]
set drains {ibias pbias_low ibias pbias2 pbias_low vcp ibias vcp pbias_low pbias2 ibias pbias_low ibias}
set columns {}
foreach drain $drains {
    lappend columns $drain vss
}
set columns [lrange $columns 0 end-1]
draw_row n [list [dummy n $finger $l vss] \
    [array_spec n $finger $l $columns [lrepeat [expr {[llength $columns] - 1}] ibias] ""] \
    [dummy n $finger $l vss]]

# The capacitor block is centred on the sink and mirror rows, found before
# any track or spine reaches them.
box values -1000um [snap [expr {$cursor + $row_gap}]]um 1000um ${sinks_top}um
select area
lassign [select bbox] band_left band_bottom band_right band_top
select clear

# SPINES
select top cell
set right [lindex [box values] 2]
# The fold spines come first, with vss between them.
draw_spines [expr {$right + 2.5}] {fold_left vss fold_right}

# COMPENSATION CAPACITOR
# Six units in three columns of two cover the sink and mirror rows whole, so
# every unit of those arrays lies under the same plate. The bottom plates
# (Metal5) are on vss, facing the devices, and are joined on Metal5 across
# the gaps, the top plates on TopMetal1. Both leave on the right to their
# spines.
lassign [cmim_unit cds_ota_cmim $compensation] plate top_plate
set pitch [expr {2 * $plate + 2.0}]
set centre_x [expr {($band_left + $band_right) / 2.0}]
set centre_y [expr {($band_bottom + $band_top) / 2.0}]
set xs {}
for {set c 0} {$c < $cap_columns} {incr c} {
    lappend xs [snap [expr {$centre_x + ($c - ($cap_columns - 1) / 2.0) * $pitch}]]
}
set ys [list [snap [expr {$centre_y - $pitch / 2.0}]] [snap [expr {$centre_y + $pitch / 2.0}]]]
foreach x $xs {
    foreach y $ys {
        box values 0 0 0 0
        getcell cds_ota_cmim child 0 0 parent ${x}um ${y}um
    }
}
set left_x [lindex $xs 0]
set right_x [lindex $xs end]
lassign $ys low_y high_y
foreach y $ys {
    rect m5 [expr {$left_x + $plate - 0.5}] [expr {$y - 0.5}] [expr {$right_x - $plate + 0.5}] [expr {$y + 0.5}]
    rect m6 [expr {$left_x + $top_plate}] [expr {$y - 0.82}] [expr {$right_x - $top_plate}] [expr {$y + 0.82}]
}
foreach x $xs {
    rect m5 [expr {$x - 0.5}] [expr {$low_y + $plate - 0.5}] [expr {$x + 0.5}] [expr {$high_y - $plate + 0.5}]
    rect m6 [expr {$x - 0.82}] [expr {$low_y + $top_plate}] [expr {$x + 0.82}] [expr {$high_y - $top_plate}]
}
strap vss [expr {$right_x + $plate - 0.5}] $low_y
set via_x [expr {$right + 1.2}]
rect m6 [expr {$right_x + $top_plate}] [expr {$high_y - 0.82}] [expr {$via_x + 0.65}] [expr {$high_y + 0.82}]
rect via5 [expr {$via_x - 0.31}] [expr {$high_y - 0.31}] [expr {$via_x + 0.31}] [expr {$high_y + 0.31}]
strap out $via_x $high_y

# PORTS AND GDS
finish {vdd vss inp inn out ibias sleep_n} $output_gds
quit -noprompt
