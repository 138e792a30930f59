package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts ngspice.tcl]

# rc.sp is 1 kOhm into 1 nF, a 1 us time constant
set rc [file join $here cases rc.sp]
set tau_meas "tran 10n 5u\nmeas tran tau when v(out)=0.632121 rise=1"

test ngspice-tau {time constant of the RC deck} -setup {
    set session [ngspice::start $rc]
} -body {
    set tau [ngspice::value [ngspice::send $session $tau_meas] tau]
    expr {abs($tau - 1e-6) < 0.01e-6}
} -cleanup {
    ngspice::stop $session
} -result 1

test ngspice-alter {alter after reset doubles the time constant in the same process} -setup {
    set session [ngspice::start $rc]
} -body {
    set first [ngspice::value [ngspice::send $session $tau_meas] tau]
    set second [ngspice::value [ngspice::send $session "reset\nalter r1 = 2k\n$tau_meas"] tau]
    expr {abs($second / $first - 2.0) < 0.01}
} -cleanup {
    ngspice::stop $session
} -result 1

test ngspice-echo {printed figure read back} -setup {
    set session [ngspice::start $rc]
} -body {
    set text [ngspice::send $session {echo "gain_db = 81.5"}]
    ngspice::value $text gain_db
} -cleanup {
    ngspice::stop $session
} -result 81.5

test ngspice-load-error {deck with an unknown subcircuit} -body {
    ngspice::start [file join $here cases unknown_subckt.sp]
} -returnCodes error -match glob -result {*unknown subckt*}

test ngspice-command-error {failed measurement raises} -setup {
    set session [ngspice::start $rc]
} -body {
    ngspice::send $session "tran 10n 5u\nmeas tran late when v(out)=2 rise=1"
} -cleanup {
    ngspice::stop $session
} -returnCodes error -match glob -result {*Error*late*}

test ngspice-unknown-command {unknown command raises} -setup {
    set session [ngspice::start $rc]
} -body {
    ngspice::send $session "no_such_thing 3"
} -cleanup {
    ngspice::stop $session
} -returnCodes error -match glob -result {*no such command*}

test ngspice-missing-deck {deck that does not exist} -body {
    ngspice::start [file join $here cases absent.sp]
} -returnCodes error -match glob -result {*cannot read deck*}

test ngspice-value-absent {name not in the output} -body {
    ngspice::value "tau = 1e-6\nother = 2" gain
} -returnCodes error -match glob -result {*no value for gain*}

test ngspice-value-garbled {value that is not a number} -body {
    ngspice::value "tau = failed" tau
} -returnCodes error -match glob -result {*not a number*}

test ngspice-value-prefix {a longer name does not match} -body {
    ngspice::value "tau_wide = 3\ntau = 1" tau
} -result 1

cleanupTests
