# Tests of the function fit
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error body} {*}$argv

# Find the script and a private folder
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts function_fit.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] function_fit_test_[pid]]
file mkdir $work
unset -nocomplain env(SIGNOFF_DIR)

# Name the bench's sampling
set pi [expr {acos(-1)}]
set lsb [expr {0.8 / 1024}]
set rate 2e6
set frequency [expr {7.0 / 16 * $rate}]
set amplitude 0.4

# Write a file as given
proc write {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Write held samples as wrdata does
proc samples {name gain offset delay {extra {}} {count 16}} {
    set text [format "%-16s%-16s%-16s%-16s\n" " time" held amplitude frequency]
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {(30 + $index) / $::rate}]
        set held [expr {$gain * $::amplitude * sin(2 * $::pi * $::frequency * ($time - $delay)) + $offset}]
        # Add the known residual of this sample
        if {[llength $extra]} {set held [expr {$held + [lindex $extra [expr {$index % [llength $extra]}]]}]}
        append text [format " %.8e  %.8e  %.8e  %.8e \n" $time $held $::amplitude $::frequency]
    }
    return [write $name $text]
}

# Run the script and return its exit code and output
proc run {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Collect the printed figures
proc figures {args} {
    lassign [run {*}$args] code output
    if {$code != 0} {return [dict create status "exit $code: $output"]}
    set result [dict create status ok]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set result $name $value}
    }
    return $result
}

# Compare a figure with its expected value
proc near {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {return ok}
    return "$value is not within $tolerance of $expected"
}

# Describe a void run, one Error line and a non-zero exit
proc void {args} {
    lassign [run {*}$args] code output
    if {$code != 0 && [regexp {^Error: [^\n]+$} $output]} {return "void: $output"}
    return "not void, exit $code: $output"
}

# Fit a sine with known gain, offset, delay and an alternating residual
set residual [expr {0.2e-3}]
samples known.dat 0.995 1.3e-3 2.7e-9 [list $residual -$residual]
set known [figures [file join $work known.dat]]

test fit-1.1 {known sine runs clean} {
    dict get $known status
} ok
test fit-1.2 {known sine gives its gain} {
    near [dict get $known gain] 0.995 0.0002
} ok
test fit-1.3 {known sine gives its offset} {
    near [dict get $known offset_mv] 1.3 0.02
} ok
test fit-1.4 {known sine gives its delay} {
    near [dict get $known delay_ns] 2.7 0.04
} ok
test fit-1.5 {alternating residual is left whole, as it is orthogonal to the fit} {
    near [dict get $known error_lsb] [expr {$residual / $lsb}] 0.005
} ok
test fit-1.6 {known sine counts its samples} {
    dict get $known samples
} 16

# Fit a sine that leads and sits low
samples leading.dat 1.002 -1.3e-3 -2.7e-9
set leading [figures [file join $work leading.dat]]

test fit-2.1 {negative offset keeps its sign} {
    near [dict get $leading offset_mv] -1.3 0.02
} ok
test fit-2.2 {negative delay keeps its sign} {
    near [dict get $leading delay_ns] -2.7 0.04
} ok
test fit-2.3 {clean sine leaves no residual} {
    near [dict get $leading error_lsb] 0 0.002
} ok
test fit-2.4 {relative file name reads from the signoff run folder} -setup {
    set env(SIGNOFF_DIR) $work
} -body {
    near [dict get [figures leading.dat] gain] 1.002 0.0002
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result ok

# Add a single outlier of 2 LSB
test fit-3.1 {outlier among 16 samples keeps 13/16 of itself} -body {
    samples outlier.dat 1.0 0 0 [concat [lrepeat 5 0] [expr {2 * $lsb}] [lrepeat 10 0]]
    near [dict get [figures [file join $work outlier.dat]] error_lsb] [expr {2 * 13.0 / 16}] 0.005
} -result ok
test fit-3.2 {outlier among 160 samples reads near 2 LSB} -body {
    samples outlier_long.dat 1.0 0 0 [concat [lrepeat 5 0] [expr {2 * $lsb}] [lrepeat 154 0]] 160
    near [dict get [figures [file join $work outlier_long.dat]] error_lsb] [expr {2 * 157.0 / 160}] 0.005
} -result ok

# Hold a gain outside 0.98 to 1.01 at the nearer bound
# Every test sine has a zero delay, so one of the 16 samples sits on a crest and the
# residual of a held gain is exactly the gain's excess times the amplitude.
proc excess {gain held} {
    return [expr {abs($gain - $held) * $::amplitude / $::lsb}]
}
test fit-4.1 {gain just inside the lower bound is kept} -body {
    set result [figures [samples low_inside.dat 0.981 0 0]]
    list [near [dict get $result gain] 0.981 0.0002] [near [dict get $result error_lsb] 0 0.002]
} -result {ok ok}
test fit-4.2 {gain just outside the lower bound counts its excess} -body {
    set result [figures [samples low_outside.dat 0.978 0 0]]
    list [near [dict get $result gain] 0.978 0.0002] [near [dict get $result error_lsb] [excess 0.978 0.98] 0.005]
} -result {ok ok}
test fit-4.3 {gain just inside the upper bound is kept} -body {
    set result [figures [samples high_inside.dat 1.009 0 0]]
    list [near [dict get $result gain] 1.009 0.0002] [near [dict get $result error_lsb] 0 0.002]
} -result {ok ok}
test fit-4.4 {gain just outside the upper bound counts its excess} -body {
    set result [figures [samples high_outside.dat 1.013 0 0]]
    list [near [dict get $result gain] 1.013 0.0002] [near [dict get $result error_lsb] [excess 1.013 1.01] 0.005]
} -result {ok ok}
test fit-4.5 {half gain reads hundreds of LSB} -body {
    near [dict get [figures [samples half.dat 0.5 0 0]] error_lsb] [excess 0.5 0.98] 0.01
} -result ok
# A dead output fits with an arbitrary delay, and the 16 samples lie pi/8 apart in phase,
# so the nearest sample to a crest keeps at least cos(pi/16) of it.
test fit-4.6 {dead output that never leaves its equalised state reads hundreds of LSB} -body {
    set error [dict get [figures [samples dead.dat 0 0.2e-3 0]] error_lsb]
    expr {$error >= cos($pi / 16) * [excess 0 0.98] - 0.5 && $error <= [excess 0 0.98] + 0.5}
} -result 1
test fit-4.7 {inverted output is a negative gain, not a half-period delay} -body {
    set result [figures [samples inverted.dat -0.995 1.3e-3 2.7e-9]]
    list [near [dict get $result gain] -0.995 0.0002] [near [dict get $result delay_ns] 2.7 0.04] \
        [expr {[dict get $result error_lsb] > 1000}]
} -result {ok ok 1}
test fit-4.8 {held gain is noted} -body {
    lindex [run [samples noted.dat 1.013 0 0]] 1
} -match glob -result {note: gain 1.01300 lies outside 0.98 to 1.01 and is held at 1.01 for the residual*}

# Void every broken input
test fit-5.1 {missing file} -body {
    void [file join $work absent.dat]
} -match glob -result {void: Error: no file *}
test fit-5.2 {empty file} -body {
    void [write empty.dat ""]
} -match glob -result {void: Error: * is empty}
test fit-5.3 {file cut in the middle of a row} -body {
    set text [read [set handle [open [samples whole.dat 0.995 0 0]]]][close $handle]
    void [write cut.dat [string range $text 0 end-30]]
} -match glob -result {void: Error: * ends in the middle of a row}
test fit-5.4 {row with a field missing} -body {
    set text [read [set handle [open [samples whole.dat 0.995 0 0]]]][close $handle]
    void [write short.dat [regsub { \S+ \n$} $text "\n"]]
} -match glob -result {void: Error: * line 17 has 3 fields, not 4}
test fit-5.5 {garbled number} -body {
    set text [read [set handle [open [samples whole.dat 0.995 0 0]]]][close $handle]
    void [write garbled.dat [regsub {e-0(\d) } $text {e-O\1 }]]
} -match glob -result {void: Error: * line 2: *e-O* is not a number}
test fit-5.6 {NaN sample} -body {
    set text [read [set handle [open [samples whole.dat 0.995 0 0]]]][close $handle]
    set lines [split $text \n]
    lset lines 4 [lreplace [lindex $lines 4] 1 1 nan]
    void [write nan.dat [join $lines \n]]
} -match glob -result {void: Error: * line 5 holds nan}
test fit-5.7 {missing column} -body {
    set text [read [set handle [open [samples whole.dat 0.995 0 0]]]][close $handle]
    void [write renamed.dat [string map {held hold} $text]]
} -match glob -result {void: Error: * has no column held*}
test fit-5.8 {seven samples are too few} -body {
    void [samples few.dat 0.995 0 0 {} 7]
} -match glob -result {void: Error: 7 samples, fewer than 8}
test fit-5.9 {amplitude that changes is void} -body {
    set text [read [set handle [open [samples whole.dat 0.995 0 0]]]][close $handle]
    set lines [split $text \n]
    lset lines 9 [lreplace [lindex $lines 9] 2 2 3.9e-01]
    void [write changing.dat [join $lines \n]]
} -match glob -result {void: Error: column amplitude is not constant*}
test fit-5.10 {header without rows is too few samples} -body {
    void [write header.dat " time held amplitude frequency \n"]
} -match glob -result {void: Error: 0 samples, fewer than 8}
test fit-5.11 {number out of range} -body {
    set text [read [set handle [open [samples whole.dat 0.995 0 0]]]][close $handle]
    void [write huge.dat [regsub {e-0(\d) } $text {e+999 }]]
} -match glob -result {void: Error: * column time holds a value out of range}
test fit-5.12 {integer with a leading zero, which Tcl would read as octal} -body {
    set text [read [set handle [open [samples whole.dat 0.995 0 0]]]][close $handle]
    void [write octal.dat [regsub { 4\.00000000e-01 } $text { 010 }]]
} -match glob -result {void: Error: * line 2: 010 is not a number}
test fit-5.13 {no file named} -body {
    void
} -match glob -result {void: Error: usage: *}

# Remove the private folder
file delete -force $work
cleanupTests
