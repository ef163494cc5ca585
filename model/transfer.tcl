# Usage: tclsh model/transfer.tcl [PARAMS]
# Light to output over 64 levels on the column model. Light is given as the
# photodiode's discharge below its reset level, from dark to the discharge
# that brings the output to 0.5 V.

set root [file normalize [file join [file dirname [info script]] ..]]
set params [file normalize [lindex [concat $argv [file join $root tests cases column_tt.params]] 0]]
source [file join $root model row.tcl]
set folder [file join $root build model]
file mkdir $folder
set program [row::build $root $folder]

proc read_row {light} {
    global program params reset
    return [row::read $program $params +vref=2.5 \
        +pd_signal=[expr {$reset - $light}] +pd_reset=$reset]
}

# RESET LEVEL
set reset [row::parameter $params vdd]

# FULL SCALE
# bisection for the discharge that gives 0.5 V out
set low 0.0
set high 1.5
for {set step 0} {$step < 30} {incr step} {
    set middle [expr {($low + $high) / 2}]
    if {[read_row $middle] > 0.5} {
        set low $middle
    } else {
        set high $middle
    }
}
set full $low

# SWEEP
set lights {}
set outputs {}
for {set level 0} {$level < 64} {incr level} {
    set light [expr {$full * $level / 63.0}]
    lappend lights $light
    lappend outputs [read_row $light]
}

# STRAIGHT LINE THROUGH THE ENDS
set first [lindex $outputs 0]
set slope [expr {([lindex $outputs end] - $first) / $full}]
set worst 0.0
set csv [open [file join $folder transfer.csv] w]
puts $csv "light_v,out_v,error_mv"
foreach light $lights output $outputs {
    set error [expr {1000 * ($output - $first - $slope * $light)}]
    if {abs($error) > abs($worst)} {
        set worst $error
    }
    puts $csv [format "%.6f,%.6f,%.4f" $light $output $error]
}
close $csv
puts "parameters: $params"
puts "full-scale discharge: [format %.4f $full] V"
puts "output at dark: [format %.5f $first] V"
puts "gain from photodiode to output: [format %.4f $slope]"
puts "largest deviation from the end-point line: [format %.3f $worst] mV"
puts "written: [file join $folder transfer.csv]"
