# Block runs of the column model and the readers of their output

# Every "name = number" line of an ngspice log. A line that reports an error,
# a failed measure or a stopped run voids the whole log.
proc scan_log {path} {
    set values {}
    set log [open $path]
    while {[gets $log line] >= 0} {
        if {[regexp {^Error|failed!|aborted|[Tt]imestep too small} $line]} {
            close $log
            error "model: [file rootname [file tail $path]]: $line"
        }
        if {[regexp {^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    close $log
    return $values
}

# Runs one block deck with the corner's header and cells.
proc simulate {name body {before {}}} {
    set deck [open $name.sp w]
    puts $deck "$name: block run for the column model"
    puts $deck ".include $::env(SIGNOFF_HEADER)"
    puts $deck ".include $::env(SIGNOFF_NETLIST)"
    foreach line $before {
        puts $deck $line
    }
    puts $deck $body
    puts $deck ".end"
    close $deck
    if {[catch {exec ngspice -b $name.sp >& $name.log}]} {
        error "model: ngspice stopped in $name (see $name.log)"
    }
    return [scan_log $name.log]
}

proc need {values keys} {
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "model: no figure $key"
        }
    }
}

# Column INDEX of a wrdata file, which must hold exactly COUNT numbers.
proc table {path index count} {
    set values {}
    set data [open $path]
    while {[gets $data line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        set value [lindex $line $index]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            close $data
            error "model: '$line' in $path has no number in column $index"
        }
        lappend values $value
    }
    close $data
    if {[llength $values] != $count} {
        error "model: $path has [llength $values] points, not $count"
    }
    return $values
}

# Cin over Cf from the unit capacitors between vg and the sampling (x) and
# feedback (y) plates, with the feedback area and the vg wire estimate (fF).
proc capacitor_ratio {path} {
    set area(x) 0.0
    set area(y) 0.0
    set wire 0.0
    set netlist [open $path]
    while {[gets $netlist line] >= 0} {
        if {[regexp -nocase {^x\S+\s+vg\s+([xy])\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line -> plate w l]} {
            set area($plate) [expr {$area($plate) + $w * $l}]
        }
        regexp {^cwire_vg\s+vg\s+\S+\s+([0-9.]+)f} $line -> wire
    }
    close $netlist
    if {$area(x) == 0.0 || $area(y) == 0.0} {
        error "model: no Cin or Cf in $path"
    }
    return [list [expr {$area(x) / $area(y)}] $area(y) $wire]
}
