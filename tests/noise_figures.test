package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts noise_figures.tcl]

proc flat_file {name density} {
    set lines {}
    foreach frequency {0 2.5e5 5e5 7.5e5 1e6} {
        lappend lines " $frequency $density"
    }
    makeFile [join $lines \n] $name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# flat 10 nV/rtHz to 1 MHz is 10 uV rms
test noise-figures-flat {three flat spectra, gains applied the right way round} -setup {
    flat_file reset_bl.txt 10e-9
    flat_file integrate_out.txt 30e-9
    flat_file comparator_out.txt 40e-9
} -body {
    set result [noise_figures::figures [temporaryDirectory] "reset_gain = 10\npreamp_gain = 4\nstorage_ff = 200\ntemperature_k = 358.15\n"]
    set storage 0.05559
    list [near [dict get $result reset_mv] 0.1 1e-9] \
        [near [dict get $result integrate_mv] 0.03 1e-9] \
        [near [dict get $result comparator_mv] [expr {0.01 * sqrt(2)}] 1e-9] \
        [near [dict get $result storage_mv] $storage 1e-3] \
        [near [dict get $result total_mv] [expr {sqrt(0.1**2 + 0.03**2 + 2 * 0.01**2 + $storage**2)}] 1e-3]
} -cleanup {
    foreach name {reset_bl.txt integrate_out.txt comparator_out.txt} {removeFile $name}
} -result {1 1 1 1 1}

test noise-figures-no-storage {storage capacitance missing from the log} -setup {
    flat_file reset_bl.txt 10e-9
    flat_file integrate_out.txt 30e-9
    flat_file comparator_out.txt 40e-9
} -body {
    noise_figures::figures [temporaryDirectory] "reset_gain = 10\npreamp_gain = 4\ntemperature_k = 358.15\n"
} -cleanup {
    foreach name {reset_bl.txt integrate_out.txt comparator_out.txt} {removeFile $name}
} -returnCodes error -match glob -result {*no number for storage_ff*}

test noise-figures-last-value {the last printed gain is taken} -body {
    noise_figures::logged "reset_gain = 3\nreset_gain = 11.5\n" reset_gain
} -result 11.5

test noise-figures-no-gain {gain missing from the log} -body {
    noise_figures::logged "preamp_gain = 5\n" reset_gain
} -returnCodes error -match glob -result {*no number for reset_gain*}

test noise-figures-garbled-gain {gain that is not a number} -body {
    noise_figures::logged "reset_gain = nan-ish\n" reset_gain
} -returnCodes error -match glob -result {*no number*}

test noise-figures-garbled-file {a spectrum line with three fields} -setup {
    makeFile " 0 1e-9\n 1e6 1e-9 7\n" garbled.txt
} -body {
    noise_figures::read_spectrum [file join [temporaryDirectory] garbled.txt]
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*garbled line*}

test noise-figures-empty-file {an empty spectrum} -setup {
    makeFile "" empty.txt
} -body {
    noise_figures::read_spectrum [file join [temporaryDirectory] empty.txt]
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result {*no spectrum*}

test noise-figures-missing-file {no spectrum file at all} -body {
    noise_figures::figures /nonexistent "reset_gain = 10\npreamp_gain = 4\nstorage_ff = 200\ntemperature_k = 358.15\n"
} -returnCodes error -match glob -result {*couldn't open*}

test noise-figures-zero-gain {preamplifier gain of zero} -body {
    noise_figures::figures /nonexistent "reset_gain = 10\npreamp_gain = 0\nstorage_ff = 200\ntemperature_k = 358.15\n"
} -returnCodes error -match glob -result {*must be positive*}

cleanupTests
