# Usage: tclsh model/trim_offsets.tcl [PARAMS]
# The trim procedure on the column model over 200 planted output offsets,
# drawn evenly from -12 to +12 mV with a fixed seed, and the trim transfer
# of the unplanted model.

set root [file normalize [file join [file dirname [info script]] ..]]
set params [file normalize [lindex [concat $argv [file join $root tests cases column_tt.params]] 0]]
source [file join $root trim trim.tcl]
source [file join $root trim backend_model.tcl]
set folder [file join $root build model]
file mkdir $folder
trim::model::open_model $root $folder $params

# TRIM TRANSFER
set csv [open [file join $folder trim_transfer.csv] w]
puts $csv "code,out_v"
set outputs {}
for {set code 0} {$code < 32} {incr code} {
    set output [trim::measure $code]
    lappend outputs $output
    puts $csv "$code,$output"
}
close $csv

# PLANTED OFFSETS
expr {srand(7)}
set csv [open [file join $folder trim_offsets.csv] w]
puts $csv "offset_mv,code,nearest,residual_mv,pegged"
set far 0
set pegged 0
set worst 0.0
for {set part 0} {$part < 200} {incr part} {
    set offset [expr {0.024 * rand() - 0.012}]
    trim::model::part $params $offset $folder

    set nearest 0
    for {set code 1} {$code < 32} {incr code} {
        if {abs([lindex $outputs $code] + $offset - 1.5) < abs([lindex $outputs $nearest] + $offset - 1.5)} {
            set nearest $code
        }
    }
    if {[catch {trim::run} result options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {TRIM PEGGED}} {
            error $result
        }
        set result [lindex [dict get $options -errorcode] 2]
        incr pegged
        set failed 1
    } else {
        set failed 0
    }
    set code [dict get $result code]
    set residual [expr {1000 * [dict get $result residual]}]
    if {$code != $nearest} {
        incr far
    }
    if {abs($residual) > abs($worst)} {
        set worst $residual
    }
    puts $csv [format "%.4f,%d,%d,%.4f,%d" [expr {1000 * $offset}] $code $nearest $residual $failed]
}
close $csv
puts "parameters: $params"
puts "trim step: [format %.4f [expr {1000 * ([lindex $outputs 31] - [lindex $outputs 0]) / 31}]] mV a code"
puts "parts: 200, pegged: $pegged, stored code not the nearest: $far"
puts "largest residual: [format %.3f $worst] mV"
puts "written: [file join $folder trim_offsets.csv] and trim_transfer.csv"
