set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in its own tclsh and the counts come from the summary line
# of its cleanupTests. A file that dies before that line counts as one failure.
foreach file [lsort [glob -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> file_passed file_failed]} {
        incr passed $file_passed
        incr failed $file_failed
        if {$file_failed > 0} {
            puts $output
        }
    } else {
        puts $output
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
