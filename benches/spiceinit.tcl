# Start-up file for the ngspice runs that a command bench makes itself. The
# project root goes on the source path, so decks include its files by their
# project paths.
proc write_spiceinit {dir root} {
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $out "osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    }
    puts $out "setcs sourcepath = ( \$sourcepath '$root' )"
    close $out
}
