# Tests of the datasheet plots
# These tests read a made-up run folder and stop before the loop benches and gnuplot, so they
# need neither.
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error body} {*}$argv

# Find the script and a private folder
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts datasheet_plots.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_plots_test_[pid]]
file mkdir $work
unset -nocomplain env(SIGNOFF_DIR)
source $script

# Write the cases
puts [exec [info nameofexecutable] [file join $root tests cases plots make_cases.tcl] $work]
set run [file join $work run]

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

# Copy the run folder and change it by a script run inside the copy
proc variant {name body} {
    set copy [file join $::work $name]
    file delete -force $copy
    file copy $::run $copy
    set here [pwd]
    cd $copy
    try {eval $body} finally {cd $here}
    return $copy
}

# Replace text in one file of a copy
proc edit {path from to} {
    set text [read [set handle [open $path]]][close $handle]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
}

# Run the script and describe a void run, one Error line and a non-zero exit
proc void {args} {
    set status [catch {exec [info nameofexecutable] $::script -out [file join $::work out] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set last [lindex [split $output \n] end]
    if {$code != 0 && [regexp {^Error: [^\n]+$} $last]} {return "void: $last"}
    return "not void, exit $code: $output"
}

# Read the settle benches, each figure a known function of its bench and corner
set settling [read_settling $run]

test plots-1.1 {error of settle_1m at ss_hot} {
    near [dict get $settling settle_1m ss_hot error_mv] 0.006 1e-12
} ok
test plots-1.2 {error of settle_2m at ff_hot} {
    near [dict get $settling settle_2m ff_hot error_mv] 0.012 1e-12
} ok
# Each corner's power divides by its own supply, so a swapped supply moves a current by 10% or more.
test plots-1.3 {whole-circuit current over each corner's supply} {
    set rows [whole_currents $settling]
    set result {}
    foreach row $rows {
        set rate [lindex $row 0]
        set place 1
        foreach current [lrange $row 1 end] {
            lappend result [near $current [expr {2.5 * $rate + $place}] 1e-9]
            incr place
        }
    }
    lsort -unique $result
} ok
test plots-1.4 {OTA currents of every corner} {
    set bias [read_bias $run]
    list [dict get $bias tt final_200k_ua] [dict get $bias ff_hot final_2m_ua]
} {5.00000 44.00000}

# Average the start-up by period, against periods 60 to 70
# The first quarter of each period is sampled densely at twice the level, so a mean over rows
# would read high.
set startup [read_startup $run]

test plots-2.1 {final current of each rate} {
    list [near [dict get $startup 200k final] 5e-6 1e-15] [near [dict get $startup 2m final] 41e-6 1e-14]
} {ok ok}
test plots-2.2 {one average a period up to the step} {
    list [llength [dict get $startup 200k ratios]] [llength [dict get $startup 2m ratios]]
} {70 70}
test plots-2.3 {levels of the start-up at 200 kS/s} {
    set ratios [dict get $startup 200k ratios]
    lmap period {0 4 5 9 10 11 69} level {0 0 0.5 0.5 1.1 1 1} {near [lindex $ratios $period] $level 1e-9}
} {ok ok ok ok ok ok ok}
test plots-2.4 {levels of the start-up at 2 MS/s} {
    set ratios [dict get $startup 2m ratios]
    lmap period {0 4 5 9 10 11 69} level {0 0 0.5 0.5 1.1 1 1} {near [lindex $ratios $period] $level 1e-9}
} {ok ok ok ok ok ok ok}

# Read the offsets of tt and the samples, and their spread
test plots-3.1 {offsets in order} {
    read_offsets $run
} {tt 0.0185 tt_sample_1 -0.5 tt_sample_2 0.0 tt_sample_3 0.5 tt_sample_4 1.0 tt_sample_5 1.5}
test plots-3.2 {mean and standard deviation with n - 1} {
    lassign [spread {-0.5 0.0 0.5 1.0 1.5}] mean deviation
    list [near $mean 0.5 1e-12] [near $deviation [expr {sqrt(0.625)}] 1e-12]
} {ok ok}
test plots-3.3 {one value has no spread} -body {
    fails spread {1.0}
} -result {error: 1 values, too few for a standard deviation}

# Fold the loop's lag onto its first turn and drop the rows below 100 Hz
test plots-4.1 {lag on a turn above} {
    lmap row [loop_rows {frequency {10 100 1e6 1e9} loop_mag {68 69.5 1.1 -78} loop_lag {330 371.76 453.1 510.9}}] {
        format "%g %.1f %.2f" {*}$row
    }
} {{100 69.5 -11.76} {1e+06 1.1 -93.10} {1e+09 -78.0 -150.90}}
test plots-4.2 {lag on a turn below} {
    lmap row [loop_rows {frequency {100 1e6} loop_mag {69.5 1.1} loop_lag {-348.24 -266.9}}] {format %.2f [lindex $row 2]}
} {-11.76 -93.10}
test plots-4.3 {lead at the first row} {
    lmap row [loop_rows {frequency {100 1e6} loop_mag {69.5 1.1} loop_lag {-5.0 93.1}}] {format %.2f [lindex $row 2]}
} {5.00 -93.10}
test plots-4.4 {frequency that goes back} -body {
    fails loop_rows {frequency {100 1e6 1e5} loop_mag {69.5 1.1 20} loop_lag {10 93 90}}
} -result {error: the loop gain goes back in frequency at 1e5 Hz}

# Take the model's spectrum
test plots-5.1 {SNDR and second tone of the model case} {
    set spectrum [read_spectrum [file join $work model]]
    list [near [dict get $spectrum sndr] 60.0 0.005] [near [lindex [dict get $spectrum levels] 2045] -60.0 0.005] \
        [llength [dict get $spectrum levels]]
} {ok ok 2049}
test plots-5.2 {model file one sample short} -body {
    fails read_spectrum [file join $work short]
} -match glob -result {error: *model_samples.txt holds 4095 samples, not 4096}

# Read single figures
test plots-6.1 {figure printed twice} -body {
    set copy [variant twice {edit spec/settle_2m/tt/run.log "error_mv = 0.003\n" "error_mv = 0.003\nerror_mv = 0.004\n"}]
    fails log_figures [file join $copy spec settle_2m tt run.log] error_mv
} -match glob -result {error: *run.log prints error_mv 2 times}
test plots-6.2 {garbled figure} -body {
    set copy [variant garbled {edit spec/settle_2m/tt/run.log "error_mv = 0.003" "error_mv = 0.0O3"}]
    fails log_figures [file join $copy spec settle_2m tt run.log] error_mv
} -match glob -result {error: *run.log prints error_mv = 0.0O3, not a number}
test plots-6.3 {supply of another corner} -body {
    set copy [variant supply {edit spec/settle_200k/ss_hot/run.log "1.08 v" "1.32 v"}]
    fails check_supply [file join $copy spec settle_200k ss_hot run.log] ss_hot
} -match glob -result {error: *run.log runs at 1.32 V, not at the 1.08 V of ss_hot}
test plots-6.4 {figure names are not patterns} -body {
    set copy [variant pattern {edit spec/settle_2m/tt/run.log "error_mv = 0.003" "errorXmv = 0.003"}]
    fails log_figures [file join $copy spec settle_2m tt run.log] error.mv
} -match glob -result {error: *run.log prints no error.mv}

# Run the script on broken run folders, each of which fails before any simulation
test plots-7.1 {no run folder named} -body {
    void
} -result {void: Error: usage: datasheet_plots.tcl RUN_FOLDER ?-label TEXT? ?-model DIR? ?-model-label TEXT? ?-out DIR?}
test plots-7.2 {run folder that does not exist} -body {
    void [file join $work absent]
} -match glob -result {void: Error: no run folder *absent (it has no spec folder)}
test plots-7.3 {missing corner} -body {
    void [variant corner {file delete -force spec/settle_1m/ss_hot}]
} -match glob -result {void: Error: the run has no settle_1m at ss_hot (no folder *settle_1m/ss_hot)}
test plots-7.4 {missing figure} -body {
    void [variant figure {edit spec/settle_200k/ff_hot/run.log "power_uw" "energy_uw"}]
} -match glob -result {void: Error: *settle_200k/ff_hot/run.log prints no power_uw}
test plots-7.5 {void run} -body {
    void [variant voided {edit spec/settle_2m/ss_cold/run.log "error_mv" "Error: the held step is more than 2% from the input step, the run is void\nerror_mv"}]
} -match glob -result {void: Error: *settle_2m/ss_cold/run.log reports a void run: Error: the held step *}
test plots-7.6 {zero error on a log scale} -body {
    void [variant zero {edit spec/settle_200k/tt/run.log "error_mv = 0.001" "error_mv = 0.0"}]
} -match glob -result {void: Error: *settle_200k/tt/run.log prints error_mv = 0.0, which a log scale cannot show}
test plots-7.7 {missing OTA figure} -body {
    void [variant bias {edit spec/bias/ss_cold/post.log "final_2m_ua" "final_2m"}]
} -match glob -result {void: Error: *bias/ss_cold/post.log prints no final_2m_ua}
test plots-7.8 {trace from another run than the figures} -body {
    void [variant other {edit spec/bias/tt/post.log "final_2m_ua = 41.00000" "final_2m_ua = 41.10000"}]
} -match glob -result {void: Error: *bias_2m.txt ends at 41.00000 uA, but post.log prints final_2m_ua = 41.10000, so they are not from one run}
test plots-7.9 {missing trace} -body {
    void [variant trace {file delete spec/bias/tt/bias_200k.txt}]
} -match glob -result {void: Error: no file *bias/tt/bias_200k.txt}
test plots-7.10 {trace cut before the step} -body {
    void [variant cut {
        set lines [split [read [set handle [open spec/bias/tt/bias_2m.txt]]][close $handle] \n]
        set handle [open spec/bias/tt/bias_2m.txt w]
        puts $handle [join [lrange $lines 0 700] \n]
        close $handle
    }]
} -match glob -result {void: Error: *bias_2m.txt s* period *}
test plots-7.11 {missing mismatch sample} -body {
    void [variant sample {file delete -force spec/settle_2m/tt_sample_3}]
} -match glob -result {void: Error: the run has no settle_2m at tt_sample_3 *}
test plots-7.12 {model folder without samples} -body {
    void $run -model [file join $work absent]
} -match glob -result {void: Error: no file *absent/model/tt/verilator/model_samples.txt}
test plots-7.13 {option without a value} -body {
    void $run -label
} -match glob -result {void: Error: -label needs a value; usage: *}

# Remove the private folder
file delete -force $work
cleanupTests
