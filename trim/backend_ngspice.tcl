# Every step of a part runs in one ngspice session. Mismatch is drawn once
# when the deck loads and is kept across alterparam and reset, so every step
# sees the same devices.

namespace eval trim::ngspice {
    variable channel {}
    variable sample_time 8u   ;# ADC sampling edge of the row, 4.3 us after phic opens
    variable stop_time 8.05u
    variable step 20n         ;# a 5 ns ceiling took twice as long and moved the reading by 6 uV
    variable log {}
}

proc trim::ngspice::open_deck {deck logfile} {
    variable channel
    variable log
    set log [open $logfile w]
    set channel [open "|stdbuf -oL ngspice -p [list $deck] 2>@1" r+]
    fconfigure $channel -buffering line
    send "echo trim back-end ready"
}

# Sends one command and returns the lines it printed. A line that is exactly
# the marker ends the reply, because ngspice echoes each command after its prompt.
proc trim::ngspice::send {command} {
    variable channel
    variable log
    puts $channel $command
    puts $channel "echo @@reply_end"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "trim: ngspice ended during '$command'"
        }
        puts $log $line
        if {$line eq "@@reply_end"} {
            break
        }
        lappend lines $line
    }
    return $lines
}

proc trim::ngspice::close_deck {} {
    variable channel
    variable log
    puts $channel quit
    catch {close $channel}
    close $log
}

proc trim::measure {code} {
    variable ngspice::sample_time
    variable ngspice::stop_time
    variable ngspice::step
    ngspice::send "alterparam code=$code"
    ngspice::send "reset"
    set reply [ngspice::send "tran $step $stop_time"]
    if {[lsearch -regexp $reply {^Error|simulation\(s\) aborted|[Tt]imestep too small}] >= 0} {
        return {}
    }
    set reply [ngspice::send "meas tran trim_out find v(out) at=$sample_time"]
    set line [lsearch -inline -regexp $reply {^trim_out\s*=}]
    set value [string trim [lindex [split $line =] 1]]
    ngspice::send "destroy all"
    ngspice::send "unlet trim_out"
    return $value
}

proc trim::store {code} {
    variable stored $code
}
