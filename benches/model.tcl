set root [pwd]
set dir $::env(SIGNOFF_DIR)
source [file join $root benches spiceinit.tcl]
source [file join $root benches model_runs.tcl]
source [file join $root model row.tcl]
write_spiceinit $dir $root
cd $dir

set include ".include [file join $root benches model]"

# FOLLOWER
simulate follower "$include/follower.sp"
set follower [table follower.txt 3 161]
set follower_level [lindex $follower 150]
set follower_gain [expr {([lindex $follower 151] - [lindex $follower 149]) / 0.02}]

# CDS OTA
set ota [simulate cds_ota "$include/cds_ota.sp"]
need $ota {gain input_cap}

# CAPACITORS
# The unit's typical area density only enters the parasitic ratio, whose
# share of the gain error is below 1e-5 at every corner.
lassign [capacitor_ratio [file join $root build netlist cds_network.spice]] cap_ratio area_feedback wire_vg
set cap_feedback [expr {$area_feedback * 1.5e-15}]
set cap_parasitic [expr {([dict get $ota input_cap] + $wire_vg * 1e-15) / $cap_feedback}]

# CDS STAGE
set cds [simulate cds "$include/cds.sp" [list ".param col_level=$follower_level"]]
need $cds {dark_before dark_after swing_signal swing_reset swing_before}
set vref 2.5
set step_phi1e [expr {[dict get $cds dark_before] - $vref}]
set step_freeze [expr {[dict get $cds dark_after] - [dict get $cds dark_before]}]
set cds_gain_measured [expr {([dict get $cds dark_before] - [dict get $cds swing_before]) \
    / ([dict get $cds swing_reset] - [dict get $cds swing_signal])}]

# BUFFER AND TRIM
simulate buffer "$include/buffer.sp"
set offsets [table offset.txt 1 21]
set outputs [table shift.txt 1 32]
set mid [lindex $outputs 16]
set shifts {}
foreach output $outputs {
    lappend shifts [expr {$output - $mid}]
}
set settle [simulate settle "$include/settle.sp"]
need $settle {slew tau}

# TRANSISTOR READ
set bench [open [file join $root benches read.sp]]
gets $bench
set read [simulate read [read $bench]]
close $bench
need $read {out_mid out_dark pd_sig_mid pd_rst_mid pd_sig_dark pd_rst_dark}

# PARAMETERS
set params [open params.txt w]
puts $params "vdd $::env(SIGNOFF_VDD)"
puts $params "vcm 1.2"
puts $params "cap_ratio $cap_ratio"
puts $params "cap_parasitic $cap_parasitic"
puts $params "ota_gain [dict get $ota gain]"
puts $params "step_phi1e $step_phi1e"
puts $params "step_freeze $step_freeze"
puts $params "slew [dict get $settle slew]"
puts $params "tau [dict get $settle tau]"
puts $params "follower_table 161 $follower"
puts $params "offset_table 21 $offsets"
puts $params "shift_table 32 $shifts"
close $params

# MODEL
set program [row::build $root $dir]
proc model_read {pd_signal pd_reset} {
    set value [row::read $::program params.txt +vref=2.5 \
        +pd_signal=$pd_signal +pd_reset=$pd_reset]
    if {![regexp {^[-+0-9.eE]+$} $value]} {
        error "model: the model printed '$value' as its output"
    }
    return $value
}
set model_mid [model_read [dict get $read pd_sig_mid] [dict get $read pd_rst_mid]]
set model_dark [model_read [dict get $read pd_sig_dark] [dict get $read pd_rst_dark]]

# FIGURES
set cds_gain [expr {$cap_ratio / (1.0 + (1.0 + $cap_ratio + $cap_parasitic) / [dict get $ota gain])}]
puts "follower_level_v = [format %.5f $follower_level]"
puts "follower_gain = [format %.4f $follower_gain]"
puts "cap_ratio = [format %.4f $cap_ratio]"
puts "cds_gain = [format %.6f $cds_gain]"
puts "cds_gain_measured = [format %.6f $cds_gain_measured]"
puts "step_phi1e_mv = [format %.4f [expr {1000 * $step_phi1e}]]"
puts "step_freeze_mv = [format %.4f [expr {1000 * $step_freeze}]]"
puts "buffer_offset_mid_mv = [format %.4f [expr {1000 * [lindex $offsets 10]}]]"
puts "trim_lsb_mv = [format %.4f [expr {1000 * ([lindex $shifts 31] - [lindex $shifts 0]) / 31}]]"
puts "slew_v_per_us = [dict get $settle slew]"
puts "tau_us = [dict get $settle tau]"
puts "out_mid_transistor_v = [dict get $read out_mid]"
puts "out_mid_model_v = $model_mid"
puts "out_dark_transistor_v = [dict get $read out_dark]"
puts "out_dark_model_v = $model_dark"
puts "error_dark_mv = [format %.4f [expr {1000 * abs($model_dark - [dict get $read out_dark])}]]"
puts "error_mv = [format %.4f [expr {1000 * abs($model_mid - [dict get $read out_mid])}]]"
