# Each case plants an output offset in the column model's parameters, or
# spoils one reading, and runs trim/trim.tcl unchanged on the model back-end.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root trim backend_model.tcl]

set cases [file join $root tests cases column_tt.params]
set folder [file join $root build tests trim]
file mkdir $folder
trim::model::open_model $root $folder $cases

# Cases that fail and stay in the list as known misses
set listed_misses {}

# MODEL TABLES
set shift [lrange [row::parameter $cases shift_table] 1 end]
if {[llength $shift] != 32} {
    error "no trim shift table in $cases"
}
set base [trim::measure 16]
set target $trim::target

# output at CODE with OFFSET planted
proc output {code offset} {
    global base shift
    return [expr {$base + [lindex $shift $code] + $offset}]
}

# offset that puts the output at CODE exactly LEVEL away from the target
proc offset_for {code level} {
    global base shift target
    return [expr {$target + $level - $base - [lindex $shift $code]}]
}

proc nearest {offset} {
    global target
    set best 0
    for {set code 1} {$code < 32} {incr code} {
        if {abs([output $code $offset] - $target) < abs([output $best $offset] - $target)} {
            set best $code
        }
    }
    return $best
}

proc lsb {code} {
    global shift
    return [expr {[lindex $shift [expr {$code + 1}]] - [lindex $shift $code]}]
}

proc plant {offset} {
    global cases folder
    trim::model::part $cases $offset $folder
}

# RUNNER
set passed 0
set failed {}

proc verdict {name ok detail} {
    global passed failed listed_misses
    set listed [expr {$name in $listed_misses}]
    if {$ok} {
        incr passed
        puts "PASS $name: $detail[expr {$listed ? { (listed as a miss, now passes)} : {}}]"
    } else {
        lappend failed $name
        puts "FAIL $name: $detail[expr {$listed ? { (listed miss)} : {}}]"
    }
}

# Trims a part with OFFSET planted and checks the stored code against WANT
# within TOLERANCE codes.
proc stored_case {name offset want tolerance} {
    plant $offset
    set trim::stored none
    if {[catch {trim::run} result]} {
        verdict $name 0 "offset [format %.3f [expr {1000 * $offset}]] mV stopped: $result"
        return
    }
    set code [dict get $result code]
    set ok [expr {abs($code - $want) <= $tolerance && $trim::stored == $code}]
    verdict $name $ok "offset [format %.3f [expr {1000 * $offset}]] mV, code $code, wanted $want,\
        residual [format %.3f [expr {1000 * [dict get $result residual]}]] mV"
}

proc pegged_case {name offset want} {
    plant $offset
    set trim::stored none
    if {![catch {trim::run} result options]} {
        verdict $name 0 "stored code [dict get $result code] instead of failing"
        return
    }
    set errorcode [dict get $options -errorcode]
    set ok [expr {[lrange $errorcode 0 1] eq {TRIM PEGGED} \
        && [dict get [lindex $errorcode 2] code] == $want && $trim::stored eq "none"}]
    verdict $name $ok $result
}

# Replaces the back-end's first reading (code 16) with READING and expects
# the procedure to stop with an error and store nothing. The planted offset
# needs code 5, so code 16 is read only for the first decision and as the
# untrimmed output.
proc spoiled_case {name reading} {
    plant 0.0091
    rename trim::measure trim::model_measure
    proc trim::measure {code} [list if {$code == 16} [list return $reading] else {return [trim::model_measure $code]}]
    set trim::stored none
    set stopped [catch {trim::run} result]
    rename trim::measure {}
    rename trim::model_measure trim::measure
    verdict $name [expr {$stopped && $trim::stored eq "none"}] \
        [expr {$stopped ? "stopped: $result" : "stored code [dict get $result code]"}]
}

# CASES
foreach offset {0.0040 -0.0053 0.0091 -0.0102} {
    set name planted_[expr {$offset < 0 ? "minus" : "plus"}]_[format %.1f [expr {abs(1000 * $offset)}]]mv
    stored_case $name $offset [nearest $offset] 1
}

# 0.9 LSB past the point where code 9 (or 25) is exact, the next code is
# nearer; 0.1 LSB past the point where code 21 is exact, code 21 stays nearer
stored_case past_edge_0.9_lsb [offset_for 9 [expr {-0.9 * [lsb 9]}]] 10 0
stored_case past_edge_0.1_lsb [offset_for 21 [expr {-0.1 * [lsb 21]}]] 21 0
stored_case past_edge_0.9_lsb_high [offset_for 25 [expr {-0.9 * [lsb 25]}]] 26 0

stored_case needs_code_0 [offset_for 0 0.0] 0 0
stored_case needs_code_31 [offset_for 31 0.0] 31 0

pegged_case past_range_low [offset_for 0 0.002] 0
pegged_case past_range_high [offset_for 31 -0.002] 31

spoiled_case missing_reading {}
spoiled_case garbled_reading 1.5O1
spoiled_case nan_reading NaN

# a model run that prints nothing
set trim::model::params [file join $folder no_such.params]
set trim::stored none
set stopped [catch {trim::run} result]
verdict model_without_parameters [expr {$stopped && $trim::stored eq "none"}] \
    [expr {$stopped ? "stopped: $result" : "stored code [dict get $result code]"}]

# SUMMARY
set misses [llength $failed]
set unlisted 0
foreach name $failed {
    if {$name ni $listed_misses} {
        incr unlisted
    }
}
puts "trim tests: $passed passed, $misses failed, [expr {$misses - $unlisted}] of them listed"
exit [expr {$unlisted > 0}]
