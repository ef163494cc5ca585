set root [pwd]
set dir $::env(SIGNOFF_DIR)
set sources [lmap file {rtl/trim_reg.sv model/column.sv benches/logic.sv} {file join $root $file}]

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts stderr $output
        exit 1
    }
    return $output
}

# BUILD
cd $dir
foreach top {trim_reg_tb trim_reg_reset_tb} {
    run iverilog -g2012 -Wall -s $top -o $top.vvp {*}$sources
}

# RUN
# Each figure must come from its own testbench, because a run that stops
# early prints none and the missing line must fail the bench.
foreach {top figure} {trim_reg_tb failures trim_reg_reset_tb reset_unknowns} {
    set log [run vvp -n $top.vvp]
    set channel [open $top.log w]
    puts $channel $log
    close $channel
    if {![regexp -line "^$figure = (\\d+)\$" $log line count]} {
        puts stderr "logic: $top printed no $figure"
        exit 1
    }
    foreach text [split $log \n] {
        if {[regexp {^(FAIL|UNKNOWN)} $text]} {puts $text}
    }
    puts $line
}
