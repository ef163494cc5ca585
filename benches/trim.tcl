set root [pwd]
set dir $::env(SIGNOFF_DIR)
source [file join $root trim trim.tcl]
source [file join $root trim backend_ngspice.tcl]
source [file join $root benches spiceinit.tcl]

# DECK
write_spiceinit $dir $root

set deck [open [file join $dir trim.sp] w]
puts $deck "trim: column with the pixel held in reset"
puts $deck ".include $::env(SIGNOFF_HEADER)"
puts $deck ".include $::env(SIGNOFF_NETLIST)"
foreach level {cds_amp adc_driver column} {
    puts $deck ".include [file join $root spice $level.sp]"
}
puts $deck ".include [file join $root benches column_fixture.sp]"
puts $deck ".include [file join $root benches trim_pixel.sp]"
puts $deck ".end"
close $deck

# SEARCH
cd $dir
trim::ngspice::open_deck trim.sp ngspice.log
set started [clock milliseconds]
set failure {}
if {[catch {trim::run} result options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "TRIM" || [lindex $code 1] ne "PEGGED"} {
        puts stderr $result
        trim::ngspice::close_deck
        exit 1
    }
    set failure $result
    set result [lindex $code 2]
}
set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
trim::ngspice::close_deck

# FIGURES
set target $trim::target
puts "offset_before_mv = [format %.4f [expr {1000 * abs([dict get $result untrimmed] - $target)}]]"
puts "offset_untrimmed_mv = [format %.4f [expr {1000 * ([dict get $result untrimmed] - $target)}]]"
puts "offset_after_mv = [format %.4f [expr {1000 * abs([dict get $result residual])}]]"
puts "trim_code = [dict get $result code]"
puts "trim_steps = [dict get $result steps]"
puts "step_wall_s = [format %.2f [expr {$elapsed / [dict get $result steps]}]]"
if {$failure ne ""} {
    puts "trim_pegged = 1"
    puts stderr $failure
}
