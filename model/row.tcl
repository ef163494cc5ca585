# Builds and runs model/row_tb.sv, and reads the model's parameter files.

namespace eval row {}

# Compiles the model and its row bench into FOLDER and returns the program.
proc row::build {root folder} {
    set program [file join $folder row.vvp]
    exec iverilog -g2012 -o $program [file join $root model column.sv] \
        [file join $root model row_tb.sv]
    return $program
}

# Runs one row with the parameters in PARAMS and the plusargs in ARGS, and
# returns what the bench printed as out_v.
proc row::read {program params args} {
    set output [exec vvp -n $program +params=$params {*}$args]
    if {![regexp {out_v = (\S+)} $output -> value]} {
        error "model printed no output: $output"
    }
    return $value
}

# The words after NAME on its line of a parameter file (a value, or the
# count and values of a table).
proc row::parameter {params name} {
    set source [open $params]
    set found {}
    while {[gets $source line] >= 0} {
        if {[lindex $line 0] eq $name} {
            set found [lrange $line 1 end]
        }
    }
    close $source
    if {$found eq ""} {
        error "no $name in $params"
    }
    return $found
}
