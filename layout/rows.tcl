# OUTPUT
set output_gds [lindex $argv end]
if {![string match *.gds $output_gds]} {
    set output_gds [file join [pwd] build layout $top_cell.gds]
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
    global cells top_cell
    set name [string map {. p} "${top_cell}_hv${kind}_w${w}_l${l}_f${nf}"]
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
    load $top_cell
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

# ROWS
# Each row is placed below the last one. Its arrays sit on one diffusion
# baseline and a tie stripe runs under each well group. Every terminal is
# contacted at the bottom and rises on a Metal2 stub to its own Metal3
# track, which runs over the devices of the row.
set cursor 0.0
set tracks {}

proc draw_row {kind arrays} {
    global cells cursor tracks gap_array gap_well tie_drop tie_reach well_over \
        track_pitch row_gap apart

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

    # The two nets in apart take the lowest tracks with the row's supply
    # between them, to keep their coupling small.
    set supply [expr {$kind eq "n" ? "vss" : "vdd"}]
    set low {}
    foreach net [list [lindex $apart 0] $supply [lindex $apart 1]] {
        if {[lsearch -exact $nets $net] >= 0} {lappend low $net}
    }
    if {[llength $low] > 1} {
        foreach net $low {
            set nets [lsearch -all -inline -not -exact $nets $net]
        }
        set nets [concat $low $nets]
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

# SPINES
# Each net has one vertical Metal4 spine right of the rows, from x0 on, and
# each of its Metal3 tracks runs to it. The nets in first take the first
# spines.
proc draw_spines {x0 first} {
    global tracks spine spine_low spine_high spine_pitch spine_order
    set spine_order $first
    foreach track $tracks {
        set net [lindex $track 0]
        if {[lsearch -exact $spine_order $net] < 0} {lappend spine_order $net}
    }
    set index 0
    foreach net $spine_order {
        set spine($net) [snap [expr {$x0 + $index * $spine_pitch}]]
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
}

# a Metal5 strap from x to the spine of net
proc strap {net x y} {
    global spine spine_low spine_high
    rect m5 $x [expr {$y - 0.15}] [expr {$spine($net) + 0.15}] [expr {$y + 0.15}]
    via via4 $spine($net) $y
    set spine_low($net) [expr {min($spine_low($net), $y)}]
    set spine_high($net) [expr {max($spine_high($net), $y)}]
}

# The spines are drawn once every track and strap has reached them, and each
# port is labelled at the top of its spine.
proc finish {ports output_gds} {
    global spine spine_low spine_high spine_order
    foreach net $spine_order {
        set spine_high($net) [expr {max($spine_high($net), $spine_low($net) + 0.5)}]
        rect m4 [expr {$spine($net) - 0.1}] [expr {$spine_low($net) - 0.15}] \
            [expr {$spine($net) + 0.1}] [expr {$spine_high($net) + 0.15}]
    }

    set index 1
    foreach port $ports {
        set y [expr {$spine_high($port) + 0.05}]
        box values [snap [expr {$spine($port) - 0.1}]]um [snap [expr {$y - 0.1}]]um \
            [snap [expr {$spine($port) + 0.1}]]um [snap [expr {$y + 0.1}]]um
        label $port c m4
        select area label
        port make $index
        incr index
    }

    file mkdir [file dirname $output_gds]
    select top cell
    gds write $output_gds
}

# A cap_cmim unit of SIDE um in a cell of its own. Returns the half widths of
# its bottom and top plates.
proc cmim_unit {name side} {
    global top_cell
    load $name -silent
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $side l $side doports 0]]
    load $top_cell
    return [list [expr {$side / 2.0 + 0.6}] [expr {$side / 2.0 - 0.2}]]
}
