package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts icarus.tcl]

set ending "rst_n released 3, 3, 3, 3, 3 and 3 times
checks = 6000
decisions = 1615
failures = 12
column_bench.sv:198: \$finish called at 1000490000 (1ps)"

test icarus-count {a count among other lines} -body {
    list [icarus::count $ending failures] [icarus::count $ending checks]
} -result {12 6000}

test icarus-count-zero {zero with a leading space} -body {
    icarus::count " unknown_outputs = 0\n" unknown_outputs
} -result 0

test icarus-count-decimal {leading zero read as decimal} -body {
    icarus::count "failures = 09" failures
} -result 9

test icarus-count-missing {a bench that stopped before its summary} -body {
    icarus::count "checks = 6000\ndecisions = 1615" failures
} -returnCodes error -match glob -result {*no failures*}

test icarus-count-prefix {a longer name does not stand in} -body {
    icarus::count "logic_failures = 0" failures
} -returnCodes error -match glob -result {*no failures*}

test icarus-count-twice {two summaries in one output} -body {
    icarus::count "failures = 0\nfailures = 3" failures
} -returnCodes error -match glob -result {*printed 2 times*}

test icarus-count-garbled {an unknown count} -body {
    icarus::count "failures = x" failures
} -returnCodes error -match glob -result {*not a count*}

test icarus-count-negative {a negative count} -body {
    icarus::count "failures = -1" failures
} -returnCodes error -match glob -result {*not a count*}

test icarus-count-empty {no output at all} -body {
    icarus::count "" unknown_outputs
} -returnCodes error -match glob -result {*no unknown_outputs*}

set work [makeDirectory icarus_work]

proc write_source {name text} {
    global work
    set path [file join $work $name.sv]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test icarus-simulate {a bench that prints its plusarg} -body {
    set path [write_source printer {module printer;
    int count;
    initial begin
        if (!$value$plusargs("count=%d", count))
            count = -1;
        $display("count = %0d", 2 * count);
    end
endmodule}]
    icarus::count [icarus::simulate $work printer [list $path] +count=21] count
} -result 42

test icarus-simulate-compile {a source that does not compile} -body {
    icarus::simulate $work broken [list [write_source broken "module broken;\n    initial x = ;\nendmodule"]]
} -returnCodes error -match glob -result {broken does not compile:*broken.sv*}

test icarus-simulate-fatal {a bench that stops itself} -body {
    icarus::simulate $work stopped [list [write_source stopped "module stopped;\n    initial \$fatal(1, \"no input\");\nendmodule"]]
} -returnCodes error -match glob -result {stopped stopped:*no input*}

test icarus-simulate-missing {a source that is not there} -body {
    icarus::simulate $work missing [list [file join $work missing.sv]]
} -returnCodes error -match glob -result {missing does not compile:*}

removeDirectory icarus_work
cleanupTests
