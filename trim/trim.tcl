# A back-end provides trim::measure CODE (the output in volts with that code
# applied) and trim::store CODE, so the tester, ngspice and the model share
# this procedure unchanged.

namespace eval trim {
    variable target 1.5      ;# output with the pixel in reset and vref at 1.5 V
    variable limit 0.001     ;# largest residual a pegged code may leave
    variable bits 5
    variable raises 1        ;# a higher code raises the output
    variable readings {}
}

proc trim::reading {code} {
    variable readings
    if {[dict exists $readings $code]} {
        return [dict get $readings $code]
    }
    set value [trim::measure $code]
    # string is double would also pass NaN and Inf, which compare as false
    # and let the search go on
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "trim: no valid reading at code $code (got '$value')"
    }
    dict set readings $code $value
    return $value
}

# Clears the part's readings and returns a dict with the stored code, the
# output at mid code (untrimmed) and at the stored code, and the steps run.
proc trim::run {} {
    variable target
    variable limit
    variable bits
    variable raises
    variable readings {}

    # SUCCESSIVE APPROXIMATION
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set low [expr {[reading $trial] <= $target}]
        if {$low == $raises} {
            set code $trial
        }
    }
    set mid [expr {1 << ($bits - 1)}]
    set untrimmed [reading $mid]

    # NEAREST OF THE TWO CODES AROUND THE TARGET
    set top [expr {(1 << $bits) - 1}]
    set step [expr {$raises ? 1 : -1}]
    if {[reading $code] > $target} {
        set step [expr {-$step}]
    }
    set neighbour [expr {$code + $step}]
    if {$neighbour >= 0 && $neighbour <= $top} {
        set here [expr {abs([reading $code] - $target)}]
        set there [expr {abs([reading $neighbour] - $target)}]
        if {$there < $here} {
            set code $neighbour
        }
    }
    set residual [expr {[reading $code] - $target}]

    set result [dict create code $code untrimmed $untrimmed \
        output [reading $code] residual $residual steps [dict size $readings]]
    if {($code == 0 || $code == $top) && abs($residual) > $limit} {
        return -code error -errorcode [list TRIM PEGGED $result] \
            "trim: code pegged at $code with residual [format %.2f [expr {1000 * $residual}]] mV"
    }
    trim::store $code
    return $result
}
