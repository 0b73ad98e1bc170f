# Tests of the spectrum
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error body} {*}$argv

# Find the script and a private folder
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts spectrum.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spectrum_test_[pid]]
file mkdir $work
unset -nocomplain env(SIGNOFF_DIR)
source [file join $root scripts columns.tcl]
source $script

# Write the cases
puts [exec [info nameofexecutable] [file join $root tests cases model make_cases.tcl] $work]
proc case {name} {file join $::work $name}
proc samples {name} {dict get [read_columns [case $name] {held}] held}

# Compare a figure with its expected value
proc near {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {return ok}
    return "$value is not within $tolerance of $expected"
}

# Give the error of a call that must fail
proc fails {args} {
    if {[catch {uplevel 1 $args} message]} {return "error: $message"}
    return "no error: $message"
}

# Measure a known case, leaving its tests to fail on an error
proc known {args} {
    if {[catch {uplevel 1 $args} result]} {
        puts "known case failed: $result"
        return {}
    }
    return $result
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

# Describe a void run, one Error line and a non-zero exit
proc void {args} {
    lassign [run {*}$args] code output
    if {$code != 0 && [regexp {^Error: [^\n]+$} $output]} {return "void: $output"}
    return "not void, exit $code: $output"
}

# Copy a case with its text changed by a body that reads text
proc rewrite {name copy body} {
    set text [read [set handle [open [case $name]]]][close $handle]
    set handle [open [case $copy] w]
    puts -nonewline $handle [apply [list text $body] $text]
    close $handle
    return [case $copy]
}

# Measure a 0.4 V sine at bin 2047 of 4096 with a tone 60 dB down at bin 2045
set known [known spectrum_sndr [samples spectrum_known.txt]]

test spectrum-1.1 {second tone 60 dB down} {
    near [dict get $known sndr_db] 60.0 0.005
} ok
test spectrum-1.2 {signal bin} {
    dict get $known signal_bin
} 2047
test spectrum-1.3 {signal rms of a 0.4 V sine} {
    near [dict get $known signal_rms] [expr {0.4 / sqrt(2)}] 1e-9
} ok
test spectrum-1.4 {doubled second tone} {
    near [dict get [spectrum_sndr [samples spectrum_doubled.txt]] sndr_db] [expr {60 - 20 * log10(2)}] 0.005
} ok
test spectrum-1.5 {DC offset leaves the figures} {
    set offset [spectrum_sndr [samples spectrum_offset.txt]]
    list [near [dict get $offset sndr_db] 60.0 0.005] [dict get $offset signal_bin]
} {ok 2047}
# The N/2 tone of peak a has a power of a squared, twice that of a sine of the same peak.
test spectrum-1.6 {tone at N/2 counted once} {
    near [dict get [spectrum_sndr [samples spectrum_nyquist.txt]] sndr_db] 60.0 0.005
} ok
test spectrum-1.7 {given signal bin} {
    expr {[spectrum_sndr [samples spectrum_known.txt] 2047] eq $known}
} 1

# Take the larger of two tones 20 dB apart as the signal, in both orders
test spectrum-2.1 {larger tone at the lower bin} {
    set result [spectrum_sndr [samples spectrum_low_first.txt]]
    list [dict get $result signal_bin] [near [dict get $result sndr_db] 20.0 0.005]
} {100 ok}
test spectrum-2.2 {larger tone at the higher bin} {
    set result [spectrum_sndr [samples spectrum_high_first.txt]]
    list [dict get $result signal_bin] [near [dict get $result sndr_db] 20.0 0.005]
} {2047 ok}

test spectrum-3.1 {given bin that is not the largest} -body {
    fails spectrum_sndr [samples spectrum_known.txt] 2045
} -result {error: the largest bin is 2047, not the signal's bin 2045}
test spectrum-3.2 {given bin beyond N/2} -body {
    fails spectrum_sndr [samples spectrum_known.txt] 2049
} -result {error: bin 2049 is not a whole number from 1 to 2048}
test spectrum-3.3 {length that is not a power of two} -body {
    fails spectrum_sndr [samples spectrum_short.txt]
} -result {error: 4095 samples, not a power of two of at least 64}
test spectrum-3.4 {fewer than 64 samples} -body {
    fails spectrum_sndr [lrange [samples spectrum_known.txt] 0 31]
} -result {error: 32 samples, not a power of two of at least 64}
test spectrum-3.5 {sample that is not a number} -body {
    fails spectrum_sndr [lreplace [samples spectrum_known.txt] 7 7 0.1x]
} -result {error: sample 7 is "0.1x", not a finite number}
test spectrum-3.6 {constant samples hold no signal} -body {
    fails spectrum_sndr [lrepeat 64 0.25]
} -result {error: the samples hold no power outside DC}
test spectrum-3.7 {bare sine leaves no power beside it} -body {
    fails spectrum_sndr [lrepeat 32 1.0 -1.0]
} -result {error: the samples hold no power outside the signal's bin 32, so the SNDR is unbounded}

# Give the largest level of the bins outside a list
proc loudest_other {levels bins} {
    set loudest -1e9
    set index 0
    foreach level $levels {
        if {$index ni $bins} {set loudest [expr {max($loudest, $level)}]}
        incr index
    }
    return $loudest
}

# Give the power spectrum of the known case, a 0.4 V sine at bin 2047 and a tone 60 dB down at bin 2045
set levels [known spectrum_power [samples spectrum_known.txt]]

test spectrum-5.1 {one level a bin from 0 to N/2} {
    llength $levels
} 2049
test spectrum-5.2 {signal reads 0 dB} {
    near [lindex $levels 2047] 0.0 1e-9
} ok
test spectrum-5.3 {second tone 60 dB down} {
    near [lindex $levels 2045] -60.0 0.005
} ok
test spectrum-5.4 {other bins below -200 dB} {
    expr {[loudest_other $levels {2045 2047}] < -200}
} 1
test spectrum-5.5 {doubled second tone} {
    near [lindex [spectrum_power [samples spectrum_doubled.txt]] 2045] [expr {-60 + 20 * log10(2)}] 0.005
} ok
# DC counts once, so 0.25 V against a 0.4 V sine reads 10 log10(0.0625 / 0.08).
test spectrum-5.6 {DC offset counted once} {
    set offset [spectrum_power [samples spectrum_offset.txt]]
    list [near [lindex $offset 0] [expr {10 * log10(0.0625 / 0.08)}] 0.005] [near [lindex $offset 2047] 0.0 1e-9]
} {ok ok}
test spectrum-5.7 {tone at N/2 counted once} {
    near [lindex [spectrum_power [samples spectrum_nyquist.txt]] 2048] -60.0 0.005
} ok

# Take the larger of two tones 20 dB apart as the reference, in both orders
test spectrum-6.1 {larger tone at the lower bin} {
    set low [spectrum_power [samples spectrum_low_first.txt]]
    list [near [lindex $low 100] 0.0 1e-9] [near [lindex $low 2047] -20.0 0.005] [expr {[loudest_other $low {100 2047}] < -200}]
} {ok ok 1}
test spectrum-6.2 {larger tone at the higher bin} {
    set high [spectrum_power [samples spectrum_high_first.txt]]
    list [near [lindex $high 2047] 0.0 1e-9] [near [lindex $high 100] -20.0 0.005] [expr {[loudest_other $high {100 2047}] < -200}]
} {ok ok 1}

test spectrum-7.1 {length that is not a power of two} -body {
    fails spectrum_power [samples spectrum_short.txt]
} -result {error: 4095 samples, not a power of two of at least 64}
test spectrum-7.2 {sample that is not a number} -body {
    fails spectrum_power [lreplace [samples spectrum_known.txt] 9 9 nan]
} -result {error: sample 9 is "nan", not a finite number}
test spectrum-7.3 {constant samples hold no signal} -body {
    fails spectrum_power [lrepeat 64 0.25]
} -result {error: the samples hold no power outside DC}

# Run the script on the files
test spectrum-4.1 {script prints the figures} -body {
    run [case spectrum_known.txt]
} -result {0 {sndr_db = 60.0000
signal_bin = 2047}}
test spectrum-4.2 {script takes the signal bin} -body {
    run [case spectrum_doubled.txt] 2047
} -result {0 {sndr_db = 53.9794
signal_bin = 2047}}
test spectrum-4.3 {script with another bin} -body {
    void [case spectrum_known.txt] 5
} -result {void: Error: the largest bin is 2047, not the signal's bin 5}
test spectrum-4.4 {file truncated by one sample} -body {
    void [case spectrum_short.txt]
} -result {void: Error: 4095 samples, not a power of two of at least 64}
test spectrum-4.5 {file cut in the middle of a row} -body {
    void [rewrite spectrum_known.txt spectrum_cut.txt {string range $text 0 end-5}]
} -match glob -result {void: Error: * ends in the middle of a row}
test spectrum-4.6 {garbled number} -body {
    void [rewrite spectrum_known.txt spectrum_garbled.txt {regsub {e-01} $text {e-O1}}]
} -match glob -result {void: Error: * line 2: *e-O1 is not a number}
test spectrum-4.7 {missing file} -body {
    void [case absent.txt]
} -match glob -result {void: Error: no file *absent.txt}
test spectrum-4.8 {missing column} -body {
    void [rewrite spectrum_known.txt spectrum_renamed.txt {string map {held hold} $text}]
} -match glob -result {void: Error: * has no column held*}
test spectrum-4.9 {no file named} -body {
    void
} -result {void: Error: usage: spectrum.tcl FILE ?BIN?}

# Remove the private folder
file delete -force $work
cleanupTests
