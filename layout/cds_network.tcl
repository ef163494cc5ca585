# SIZES AND COUNTS (um), as in the schematic
set switch_n   {1 0.45}     ;# NMOS of every switch and clock inverter
set switch_p   {2 0.45}     ;# PMOS of every switch and clock inverter
set unit       9.1          ;# side of each capacitor unit
set plate_gap  2.0          ;# between the Metal5 bottom plates
set vg_gap     1.4          ;# added to the middle column gap for vg on TopMetal1
set finger_max 12

# Cin (A) and Cf (B) in the inner three rows of four, both centroids on the
# array centre; the ring around them holds the dummies
set pattern {
    {A B A A}
    {B A A B}
    {A A B A}
}

# ROWS
set top_cell cds_network
# vg takes the lowest track of a row, with the supply between it and out and
# every clock above them.
set apart {vg out}
source [file join [file dirname [info script]] rows.tcl]

load cds_network -silent
box values 0 0 0 0

# SWITCHES AND CLOCK INVERTERS
# The inverters stand on the left, where the clocks enter, and the sample and
# reset switches on the right, near the spines. The col, x and vg tracks are
# then short and run beside no clock track. x floats once phic opens, and
# charge coupled onto it after that moves the output by about 2 mV per fC.
lassign $switch_p w l
set row {}
foreach clock {phi1 phi1e phi2 phic} {
    lappend row [single p $w $l 1 ${clock}_n $clock vdd vdd]
}
foreach {a b clock} {vref y phi1 y out phi2 col x phic out vg phi1e} {
    lappend row [single p $w $l 1 $a ${clock}_n $b vdd]
}
draw_row p $row

lassign $switch_n w l
set row {}
foreach clock {phi1 phi1e phi2 phic} {
    lappend row [single n $w $l 1 ${clock}_n $clock vss]
}
foreach {a b clock} {vref y phi1 y out phi2 col x phic out vg phi1e} {
    lappend row [single n $w $l 1 $a $clock $b]
}
draw_row n $row

select top cell
set right [lindex [box values] 2]
# The out spine stands last, away from vg. Any capacitance from vg to out
# adds to Cf and lowers the gain.
draw_spines [expr {$right + 2.5}] {vg vss vdd x y out}

# CAPACITOR ARRAY
# The pattern sits inside a ring of dummies. Each inner unit drops a Metal5
# tab from its bottom plate into the channel above or below its row, onto a
# Metal4 track of x or y, and the tracks leave on the right under the ring.
# vg joins the top plates on TopMetal1 and leaves upwards through the
# widened middle gap of the top dummy row.
lassign [cmim_unit cds_network_cmim $unit] plate top_plate
set pitch [expr {2 * $plate + $plate_gap}]
set columns [expr {[llength [lindex $pattern 0]] + 2}]
set rows [expr {[llength $pattern] + 2}]
set array_top [expr {$cursor - 1.0}]
set vg_y [expr {$cursor + 0.6}]
set left [expr {$right - $columns * $pitch + $plate_gap - $vg_gap}]
for {set c 0} {$c < $columns} {incr c} {
    set cx($c) [snap [expr {$left + $plate + $c * $pitch + ($c >= $columns / 2 ? $vg_gap : 0)}]]
}
for {set r 0} {$r < $rows} {incr r} {
    set cy($r) [snap [expr {$array_top - $plate - $r * $pitch}]]
}
for {set c 0} {$c < $columns} {incr c} {
    for {set r 0} {$r < $rows} {incr r} {
        box values 0 0 0 0
        getcell cds_network_cmim child 0 0 parent $cx($c)um $cy($r)um
    }
}
set last_c [expr {$columns - 1}]
set last_r [expr {$rows - 1}]
set middle [expr {$columns / 2}]

# dummy ring, both plates on vss, joined on Metal5 and on TopMetal1
foreach r [list 0 $last_r] {
    for {set c 0} {$c < $last_c} {incr c} {
        set c1 [expr {$c + 1}]
        rect m5 [expr {$cx($c) + $plate - 0.5}] [expr {$cy($r) - 0.5}] \
            [expr {$cx($c1) - $plate + 0.5}] [expr {$cy($r) + 0.5}]
        if {$r == 0 && $c1 == $middle} continue
        rect m6 [expr {$cx($c) + $top_plate}] [expr {$cy($r) - 0.82}] \
            [expr {$cx($c1) - $top_plate}] [expr {$cy($r) + 0.82}]
    }
}
foreach c [list 0 $last_c] {
    for {set r 0} {$r < $last_r} {incr r} {
        set r1 [expr {$r + 1}]
        rect m5 [expr {$cx($c) - 0.5}] [expr {$cy($r1) + $plate - 0.5}] \
            [expr {$cx($c) + 0.5}] [expr {$cy($r) - $plate + 0.5}]
        rect m6 [expr {$cx($c) - 0.82}] [expr {$cy($r1) + $top_plate}] \
            [expr {$cx($c) + 0.82}] [expr {$cy($r) - $top_plate}]
    }
}
set tie_x [expr {($cx(0) + $cx(1)) / 2.0}]
rect via5 [expr {$tie_x - 0.31}] [expr {$cy($last_r) - 0.31}] \
    [expr {$tie_x + 0.31}] [expr {$cy($last_r) + 0.31}]
strap vss [expr {$cx($last_c) + $plate - 0.5}] $cy([expr {$rows / 2}])

# vg on the top plates
for {set r 1} {$r < $last_r} {incr r} {
    rect m6 [expr {$cx(1) + $top_plate}] [expr {$cy($r) - 0.82}] \
        [expr {$cx([expr {$last_c - 1}]) - $top_plate}] [expr {$cy($r) + 0.82}]
}
set vg_x [expr {($cx([expr {$middle - 1}]) + $cx($middle)) / 2.0}]
rect m6 [expr {$vg_x - 0.82}] [expr {$cy([expr {$last_r - 1}]) - 0.82}] \
    [expr {$vg_x + 0.82}] [expr {$vg_y + 0.82}]
rect via5 [expr {$vg_x - 0.31}] [expr {$vg_y - 0.31}] [expr {$vg_x + 0.31}] [expr {$vg_y + 0.31}]
strap vg $vg_x $vg_y

# Bottom plates onto one track in each channel, x and y in turn from the
# top, so that the two never run side by side. A unit takes the channel
# above or below its row, whichever carries its net.
set exit_x [expr {$cx($last_c) + $plate + 0.75}]
for {set r 0} {$r < $last_r} {incr r} {
    set net [expr {$r % 2 ? "y" : "x"}]
    set channel_y($r) [expr {$cy($r) - $pitch / 2.0}]
    rect m4 [expr {$cx(1) - 0.25}] [expr {$channel_y($r) - 0.1}] \
        [expr {$exit_x + 0.15}] [expr {$channel_y($r) + 0.1}]
    via via4 $exit_x $channel_y($r)
    strap $net [expr {$exit_x - 0.15}] $channel_y($r)
}
for {set r 1} {$r < $last_r} {incr r} {
    set c 1
    foreach letter [lindex $pattern [expr {$r - 1}]] {
        set net [expr {$letter eq "A" ? "x" : "y"}]
        # channel r - 1 lies above row r and channel r below it
        set channel [expr {($r - 1) % 2 == ($net eq "y") ? $r - 1 : $r}]
        set y $channel_y($channel)
        if {$channel < $r} {
            rect m5 [expr {$cx($c) - 0.3}] [expr {$cy($r) + $plate - 0.1}] \
                [expr {$cx($c) + 0.3}] [expr {$y + 0.15}]
        } else {
            rect m5 [expr {$cx($c) - 0.3}] [expr {$y - 0.15}] \
                [expr {$cx($c) + 0.3}] [expr {$cy($r) - $plate + 0.1}]
        }
        via via4 $cx($c) $y
        incr c
    }
}

# PORTS AND GDS
finish {vdd vss col vref phi1 phi1e phi2 phic vg out} $output_gds
quit -noprompt
