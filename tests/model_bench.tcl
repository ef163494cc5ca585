# The readers and measures of the model bench on inputs with known answers,
# and on missing or garbled ones, which must fail.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_runs.tcl]
set folder [file join $root build tests model]
file mkdir $folder
cd $folder

set passed 0
set failed 0
proc verdict {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $name: $detail"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

proc write {name text} {
    set out [open $name w]
    puts -nonewline $out $text
    close $out
    return $name
}

proc fails {name script} {
    set stopped [catch {uplevel 1 $script} result]
    verdict $name $stopped [expr {$stopped ? "stopped: $result" : "returned $result"}]
}

# LOG READER
set values [scan_log [write good.log "gain = 74456.9\ndark_before         =  2.501620e+00\npd_dark                              -0.341464\nnote = text\n"]]
verdict log_figures [expr {[dict size $values] == 2 && [dict get $values gain] == 74456.9 \
    && [dict get $values dark_before] == 2.50162}] $values
fails log_error {scan_log [write error.log "gain = 1.0\nError: no such vector out\n"]}
fails log_failed_measure {scan_log [write measure.log " meas tran t25 when v(out)=1.0 cross=1 failed!\n"]}
fails log_missing {scan_log no_such.log}
fails figure_missing {need {gain 1.0} {gain input_cap}}

# TABLES
write table.txt " 1.0 1.5 1.0 2.25\n 2.0 2.5 2.0 3.25\n\n 3.0 3.5 3.0 4.25\n"
set values [table table.txt 3 3]
verdict table_column [expr {$values eq {2.25 3.25 4.25}}] $values
fails table_short {table table.txt 3 4}
fails table_garbled {table [write nan.txt " 1.0 nan 1.0 nan\n"] 3 1}

# CAPACITORS
# unequal units tell an area ratio from a count of instances
set cds "XCIN1 vg x cap_cmim w=20u l=10u m=1\nxcin2 vg x cap_cmim w=10u l=10u\nxcf1 vg y cap_cmim w=10u l=10u\nXD1 vss vss cap_cmim w=10u l=10u m=1\n"
lassign [capacitor_ratio [write cds_unequal.sp $cds]] ratio area
verdict cap_ratio_areas [expr {abs($ratio - 3.0) < 1e-12 && $area == 100.0}] "$ratio $area"
lassign [capacitor_ratio [write cds_swapped.sp "xcf1 vg y cap_cmim w=20u l=10u\nxcin1 vg x cap_cmim w=10u l=10u\n"]] ratio
verdict cap_ratio_inverse [expr {abs($ratio - 0.5) < 1e-12}] $ratio
lassign [capacitor_ratio [file join $root build netlist cds_network.spice]] ratio
verdict cap_ratio_column [expr {$ratio == 2.0}] $ratio
fails cap_ratio_no_feedback {capacitor_ratio [write cds_open.sp "xcin1 vg x cap_cmim w=20u l=10u\n"]}

# SETTLING MEASURE
# A rising step from 0.5 to 2.5 V at 1 us, slew-limited until its slope meets
# the exponential tail with time constant TAU.
proc settle_case {name slew tau} {
    set knee [expr {2.5 - $slew * $tau}]
    set points "0 0.5 1u 0.5"
    set t1 [expr {1.0 + ($knee - 0.5) / $slew}]
    for {set t 1.002} {$t < $t1} {set t [expr {$t + 0.002}]} {
        append points " ${t}u [expr {0.5 + $slew * ($t - 1.0)}]"
    }
    for {set t $t1} {$t < 4.0} {set t [expr {$t + 0.002}]} {
        append points " ${t}u [expr {2.5 - $slew * $tau * exp(-($t - $t1) / $tau)}]"
    }
    write $name.sp "$name: known settling waveform\nvout out 0 pwl($points)\nrout out 0 1k\n.include [file join $::root benches model settle_measure.sp]\n.end\n"
    if {[catch {exec ngspice -b $name.sp >& $name.log}]} {
        verdict $name 0 "ngspice stopped"
        return
    }
    set values [scan_log $name.log]
    need $values {slew tau}
    set ok [expr {abs([dict get $values slew] / $slew - 1) < 0.02 && abs([dict get $values tau] / $tau - 1) < 0.02}]
    verdict $name $ok "slew [dict get $values slew] against $slew V/us, tau [dict get $values tau] against $tau us"
}
settle_case settle_fast 2.0 0.2
settle_case settle_slow 1.0 0.1

# MODEL IN SLEEP
# A mid-scale row, 10 us of sleep, and the same row 10 us after wake: out
# must sit at vss in sleep and the row after wake must read as the first.
source [file join $root model row.tcl]
set program [row::build $root $folder]
set params [file join $root tests cases column_tt.params]
set output [exec vvp -n $program +params=$params +sleep_us=10 +pd_signal=2.8]
if {[regexp -line {^before_v = (\S+)} $output -> before] && [regexp -line {^sleep_out_v = (\S+)} $output -> asleep]
        && [regexp -line {^out_v = (\S+)} $output -> after]} {
    verdict model_sleep_out [expr {$before > 1.0 && abs($asleep) < 0.01}] "$before V before sleep, $asleep V in sleep"
    verdict model_wake_read [expr {abs($after - $before) < 1e-6}] "$after V after wake against $before V"
} else {
    verdict model_sleep_printed 0 $output
}

puts "model bench tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
