package require Tcl 8.6

set root [pwd]
set runs [file join $root build signoff]
set data [file join $root build plots]
set corners {tt ss_cold ff_hot ff_hot_lowvdd}
file mkdir $data

proc lines_of {path} {
    if {![file exists $path]} {
        error "no run output at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    split $text \n
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# records of the fine and wide benches, one file a corner
foreach corner $corners {
    set fine {}
    foreach line [lines_of [file join $runs assaycolumn.sim.fine spec fine $corner run.log]] {
        if {[lindex $line 0] eq "record" && [lindex $line 2] > [lindex $line 1]} {
            append fine "[lindex $line 1] [lindex $line 3]\n"
        }
    }
    set wide {}
    foreach line [lines_of [file join $runs assaycolumn.sim.wide spec wide $corner run.log]] {
        if {[lindex $line 0] eq "record"} {
            append wide "[lindex $line 1] [lindex $line 2]\n"
        }
    }
    if {$fine eq "" || $wide eq ""} {
        error "no records at $corner"
    }
    write_file [file join $data fine_$corner.txt] $fine
    write_file [file join $data wide_$corner.txt] $wide
}

# threshold errors of the 200-sample record
set errors {}
set record_corner {}
foreach log [lsort [glob -nocomplain [file join $runs mismatch spec threshold * command.log]]] {
    regexp {^(.*)_sample_\d+$} [file tail [file dirname $log]] -> record_corner
    set values {}
    foreach line [lines_of $log] {
        if {[regexp {^(fine_error_mv|wide_error_mv) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    if {[dict size $values] != 2} {
        error "no trips in $log"
    }
    append errors "[dict get $values fine_error_mv] [dict get $values wide_error_mv]\n"
}
if {$errors eq ""} {
    error "no samples of make mismatch under $runs/mismatch"
}
write_file [file join $data threshold_errors.txt] $errors
set samples [llength [split [string trim $errors] \n]]

set plot "set terminal pngcairo size 640,400 font ',9' noenhanced\nset grid\nset key bottom left\n"
set styles {tt 1 ss_cold 2 ff_hot 3 ff_hot_lowvdd 4}

proc series {pattern columns {style linespoints}} {
    global corners data styles
    set parts {}
    foreach corner $corners {
        set path [file join $data [format $pattern $corner]]
        if {![file exists $path]} {
            error "no data at $path"
        }
        lappend parts "'$path' using $columns with $style linetype [dict get $styles $corner] pointsize 0.6 title '$corner'"
    }
    join $parts ", "
}

# output against count, less the ideal line from 1.15 V
append plot "set output '[file join $root doc transfer.png]'\n"
append plot "set multiplot layout 1,2 title 'output less 1.15 V - count x step'\n"
append plot "set xlabel 'count'\nset ylabel 'error (mV)'\nset title 'fine range, 62.5 mV a count'\n"
append plot "plot [series fine_%s.txt {1:(1000*($2 - 1.15 + 0.0625*$1))}]\n"
append plot "set title 'wide range, 15.625 mV a count'\n"
append plot "plot [series wide_%s.txt {1:(1000*($2 - 1.15 + 0.015625*$1))} points]\n"
append plot "unset multiplot\n"

# threshold error distribution
append plot "set output '[file join $root doc threshold_record.png]'\n"
append plot "set key top right\nset xlabel 'threshold error (mV)'\nset ylabel 'samples'\n"
append plot "set title '$samples fixed seeds at $record_corner, full scale'\n"
append plot "bin(x) = 0.5*floor(x/0.5) + 0.25\nset boxwidth 0.22\nset style fill solid 0.6\n"
append plot "plot '[file join $data threshold_errors.txt]' using (bin(\$1) - 0.12):(1) smooth frequency with boxes title 'fine', "
append plot "'' using (bin(\$2) + 0.12):(1) smooth frequency with boxes title 'wide'\n"

# loop gain in the wide range
append plot "set output '[file join $root doc loop_gain.png]'\n"
append plot "set style fill empty\nset key top right\nset logscale x\nset format x '10^{%L}'\nset xlabel 'frequency (Hz)'\n"
append plot "set multiplot layout 2,1 title 'loop gain, wide range, out 0.9 V'\n"
append plot "set ylabel 'gain (dB)'\nset title ''\n"
set gains {}
set phases {}
foreach corner $corners {
    set path [file join $runs assaycolumn.sim.stability spec stability $corner loop_wide_090.txt]
    if {![file exists $path]} {
        error "no loop gain at $path"
    }
    lappend gains "'$path' using 1:2 with lines linetype [dict get $styles $corner] title '$corner'"
    lappend phases "'$path' using 1:4 with lines linetype [dict get $styles $corner] notitle"
}
append plot "plot [join $gains {, }]\n"
append plot "set ylabel 'phase (deg)'\n"
append plot "plot [join $phases {, }]\n"
append plot "unset multiplot\n"

# noise spectra at ff_hot, 85 C
set noise [file join $runs assaycolumn.sim.noise spec noise ff_hot_temp_85]
foreach name {reset_bl integrate_out} {
    if {![file exists [file join $noise $name.txt]]} {
        error "no noise spectrum at $noise/$name.txt"
    }
}
append plot "set output '[file join $root doc noise_spectrum.png]'\n"
append plot "set logscale y\nset format y '10^{%L}'\nset ylabel 'noise (V/sqrt(Hz))'\n"
append plot "set title 'noise density, ff_hot at 85 C'\n"
append plot "plot '[file join $noise reset_bl.txt]' using 1:2 with lines title 'bl in reset', "
append plot "'[file join $noise integrate_out.txt]' using 1:2 with lines title 'out while integrating'\n"

write_file [file join $data plots.gp] $plot
exec gnuplot [file join $data plots.gp] 2>@ stderr
