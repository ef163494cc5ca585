set root [pwd]
set dir $::env(SIGNOFF_DIR)
set sources [lmap file {rtl/trim_reg.sv model/column.sv benches/logic.sv} {file join $root $file}]
set parameters [file join $root tests cases column_tt.params]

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
# A testbench that stops early prints no figure, and the bench must fail then.
foreach {top figure} {trim_reg_tb failures trim_reg_reset_tb reset_unknowns} {
    set log [run vvp -n $top.vvp +params=$parameters]
    set channel [open $top.log w]
    puts $channel $log
    close $channel
    if {![regexp -line "^$figure = \\d+\$" $log line]} {
        puts stderr "logic: $top printed no $figure"
        exit 1
    }
    set lines [split $log \n]
    foreach text [lrange [lsearch -all -inline -regexp $lines {^(FAIL|UNKNOWN)}] 0 19] {
        puts $text
    }
    foreach text [lsearch -all -inline -regexp $lines {^\w+ = [-0-9.]+$}] {
        puts $text
    }
}
