# Each reading runs one row of model/column.sv in Icarus with the pixel held
# in reset and vref at 1.5 V. phic opens at 3.7 us in that row, and the
# output is read at 8.0 us, 4.3 us later, as in the ngspice back-end.

source [file join [file dirname [info script]] .. model row.tcl]

namespace eval trim::model {
    variable program {}
    variable params {}
    variable freeze_us 3.7
    variable sample_us 8.0
}

# Compiles the model and its row bench into FOLDER and takes its parameters
# from PARAMS (a file written by benches/model.tcl).
proc trim::model::open_model {root folder params} {
    variable program
    variable freeze_us
    variable sample_us
    if {$sample_us < $freeze_us + 2.0} {
        error "trim: the reading must come at least 2 us after phic opens"
    }
    if {![file readable $params]} {
        error "trim: no model parameters in $params"
    }
    set program [row::build $root $folder]
    set trim::model::params $params
}

# Makes the model a part with its own output offset OFFSET (volts), as a
# mismatch sample would have, in a copy of the parameters in FOLDER.
proc trim::model::part {params offset folder} {
    set file [file join $folder part.params]
    file copy -force $params $file
    set out [open $file a]
    puts $out "mismatch $offset"
    close $out
    set trim::model::params $file
}

proc trim::measure {code} {
    variable model::program
    variable model::params
    variable model::sample_us
    if {[catch {row::read $program $params +held_in_reset +vref=1.5 \
            +code=$code +sample_us=$sample_us} value]} {
        return {}
    }
    return $value
}

proc trim::store {code} {
    variable stored $code
}
