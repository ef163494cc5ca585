set root [pwd]
if {$argc > 0} {
    set work [file normalize [lindex $argv 0]]
} else {
    set work [file join $::env(SIGNOFF_DIR) flow]
}
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries [dict create \
    slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
set results $work/results/ihp-sg13g2/trim_reg/base
set logs $work/logs/ihp-sg13g2/trim_reg/base
set reports $work/reports/ihp-sg13g2/trim_reg/base

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {fail "missing $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The last value of a metric wins, because the route stage writes its
# antenna figures again after the repair.
proc metric {path key} {
    set values [regexp -all -inline -- "\"$key\": *(-?\[0-9\]+)" [read_text $path]]
    if {$values eq ""} {fail "no $key in $path"}
    return [lindex $values end]
}

# STOCK FLOW
# A stale result would let a broken run pass, so the work folder starts empty.
file delete -force $work
file mkdir $work
cd $::env(FLOW_HOME)
if {[catch {exec make DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work >$work/make.log 2>@1}]} {
    puts stderr [join [lrange [split [read_text $work/make.log] \n] end-30 end] \n]
    fail "the flow stopped, see $work/make.log"
}
cd $work
foreach file {6_final.v 6_final.spef 6_final.sdc 6_final.gds} {
    if {![file exists $results/$file]} {fail "the flow left no $file"}
}
read_text $reports/5_route_drc.rpt

# ROUTING
set drc [metric $logs/5_2_route.json detailedroute__route__drc_errors]
set antenna [metric $logs/5_2_route.json detailedroute__antenna__violating__nets]
puts "route_drc_errors = $drc"
puts "antenna_violating_nets = $antenna"
puts "route_violations = [expr {$drc + $antenna}]"

# TIMING, ONE CORNER AT A TIME
dict for {corner library} $libraries {
    set script [open sta_$corner.tcl w]
    puts $script "read_liberty $library"
    puts $script "read_verilog $results/6_final.v"
    puts $script "link_design trim_reg"
    puts $script "read_spef $results/6_final.spef"
    puts $script "read_sdc $results/6_final.sdc"
    puts $script "set_timing_derate -early 0.95"
    puts $script "set_timing_derate -late 1.05"
    puts $script "report_worst_slack -max -digits 4"
    puts $script "report_worst_slack -min -digits 4"
    puts $script "report_checks -path_delay min_max -digits 4"
    close $script
    if {[catch {exec sta -no_splash -exit sta_$corner.tcl >sta_$corner.log 2>@1}]} {
        fail "OpenSTA stopped at the $corner corner, see $work/sta_$corner.log"
    }
    set log [read_text sta_$corner.log]
    foreach check {max min} name {setup hold} {
        if {![regexp -line "^worst slack $check (-?\[0-9.\]+)\$" $log line slack($name)]} {
            fail "no $name slack at the $corner corner in $work/sta_$corner.log"
        }
        puts "${name}_${corner}_ns = $slack($name)"
    }
    puts "slack_${corner}_ns = [expr {min($slack(setup), $slack(hold))}]"
}
