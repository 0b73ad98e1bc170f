# Tests of the crossings runner
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error body} {*}$argv

# Load the script's procedures without running it
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts crossings.tcl]
set cases [file join $root tests cases crossings]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] crossings_test_[pid]]
file mkdir $work
set config [read_config [file join $cases config.toml]]

# Give signoff's output for the clock bench, both rows met
set met_output {clock slow_high: gap_ns=1.6, early_ns=1.4
row clock_gap, met on the schematic: 1.6 ns (at least 1, at most 3) at slow_high
row clock_early, met on the schematic: 1.4 ns (at least 1) at slow_high
Not a sign-off. Schematic of sh_clock; runs in build/crossings/clock.slow_high/spec
}
set met_values {row,where,value,unit,netlist
clock_gap,slow_high,1.6,ns,schematic
clock_early,slow_high,1.4,ns,schematic
}

# Write a file into the private folder
proc write {name text} {
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test config-names {benches, corners and crossed corners are read} -body {
    list [dict get $config benches] [dict get $config corners] [dict get $config crossed]
} -result {{clock ladder} {tt slow_high fast_low} {slow_high fast_low}}

test config-rows {rows keep their figures, and each bench gets its own} -body {
    list [bench_rows $config clock] [bench_rows $config ladder]
} -result {{{clock_gap clock.gap_ns} {clock_early clock.early_ns} {clock_current clock.off_na}} {{ladder_error ladder.error_mv}}}

test config-row-corners {a row given at tt only is left out at a crossed corner and kept at tt} -body {
    list [llength [bench_rows $config clock slow_high]] [llength [bench_rows $config clock tt]]
} -result {2 3}

test judge-other-corner {a row given at tt only is not judged at a crossed corner, though signoff prints it} -body {
    set output "$met_output\nrow clock_current, missed on the schematic: 60 nA (at most 50) at slow_high\n"
    dict get [judge $config clock $output "${met_values}clock_current,slow_high,60,nA,schematic\n" 1 slow_high] pass
} -result 1

test config-blocks {decks and the blocks that a bench serves are read} -body {
    list [dict get $config decks clock] [dict get $config blocks]
} -result {benches/blocks/clock.sp {clock sh_clock}}

test config-corner {a corner keeps its supply, temperature and passives} -body {
    set info [dict get $config corner_info fast_low]
    list [dict get $info vdd] [dict get $info temp] [dict get $info res] [dict get $info process]
} -result {1.08 85 bcs ff}

test config-missing {a missing configuration fails} -body {
    read_config [file join $work none.toml]
} -returnCodes error -match glob -result {no configuration *}

test config-unknown-crossed {a crossed corner that is not a corner fails} -body {
    set text [string map {{"slow_high, fast_low"} {"slow_high, fast_cold"}} [slurp [file join $cases config.toml]]]
    read_config [write bad.toml $text]
} -returnCodes error -match glob -result {*crossed corner fast_cold is not a corner}

test judge-met {every row met with a number passes, with the figures in row order} -body {
    set verdict [judge $config clock $met_output $met_values 0 slow_high]
    list [dict get $verdict pass] [dict get $verdict figures] [dict get $verdict reasons]
} -result {1 {{gap_ns 1.6} {early_ns 1.4}} {}}

test judge-missed-first {a missed first row fails and names its value} -body {
    set output [string map {{row clock_gap, met on the schematic: 1.6} {row clock_gap, missed on the schematic: 0.6}} $met_output]
    set values [string map {clock_gap,slow_high,1.6 clock_gap,slow_high,0.6} $met_values]
    set verdict [judge $config clock $output $values 1 slow_high]
    list [dict get $verdict pass] [dict get $verdict reasons]
} -result {0 {{clock_gap missed on the schematic: 0.6 ns (at least 1, at most 3) at slow_high}}}

test judge-missed-second {a missed second row fails and the first does not} -body {
    set output [string map {{row clock_early, met on the schematic: 1.4} {row clock_early, missed on the schematic: 0.4}} $met_output]
    set verdict [judge $config clock $output $met_values 1 slow_high]
    list [dict get $verdict pass] [llength [dict get $verdict reasons]] [string match "clock_early missed*" [lindex [dict get $verdict reasons] 0]]
} -result {0 1 1}

test judge-void {a void run, not measured, fails with signoff's reason} -body {
    set output "clock slow_high: ngspice: Error: timestep too small; see run.log
row clock_gap, not measured: 1 of 1 runs gave no value: at slow_high, ngspice: Error: timestep too small
row clock_early, not measured: 1 of 1 runs gave no value: at slow_high, ngspice: Error: timestep too small
"
    set verdict [judge $config clock $output "row,where,value,unit,netlist\n" 1 slow_high]
    list [dict get $verdict pass] [dict get $verdict figures] [llength [dict get $verdict reasons]] \
        [string match "*timestep too small*" [lindex [dict get $verdict reasons] 0]]
} -result {0 {{gap_ns none} {early_ns none}} 2 1}

test judge-not-printed {a row that signoff did not print fails} -body {
    set output [join [lsearch -all -inline -not -glob [split $met_output \n] "row clock_early*"] \n]
    set verdict [judge $config clock $output $met_values 0 slow_high]
    list [dict get $verdict pass] [dict get $verdict reasons]
} -result {0 {{clock_early was not printed}}}

test judge-unparsed {an unknown line from signoff fails the case} -body {
    set verdict [judge $config clock "$met_output\nTraceback (most recent call last):\n" $met_values 0 slow_high]
    list [dict get $verdict pass] [dict get $verdict reasons]
} -result {0 {{unparsed line from signoff: Traceback (most recent call last):}}}

test judge-no-values {a missing values.csv fails even with rows met} -body {
    set verdict [judge $config clock $met_output "" 0 slow_high]
    list [dict get $verdict pass] [lindex [dict get $verdict reasons] 0]
} -result {0 {values.csv is missing or has no header}}

test judge-garbled-values {a garbled values.csv line fails} -body {
    set verdict [judge $config clock $met_output "$met_values\nclock_gap;1.6\n" 0 slow_high]
    list [dict get $verdict pass] [dict get $verdict reasons]
} -result {0 {{unparsed line in values.csv: clock_gap;1.6}}}

test judge-met-without-number {a row met with no number fails} -body {
    set values [string map {clock_early,slow_high,1.4 clock_early,slow_high,nan} $met_values]
    set verdict [judge $config clock $met_output $values 0 slow_high]
    list [dict get $verdict pass] [dict get $verdict reasons]
} -result {0 {{clock_early is met but has no number in values.csv}}}

test judge-crash {signoff ending with another status fails even with rows met} -body {
    set verdict [judge $config clock $met_output $met_values 2 slow_high]
    list [dict get $verdict pass] [dict get $verdict reasons]
} -result {0 {{signoff sim ended with status 2}}}

test judge-no-rows {a bench with no row fails} -body {
    set verdict [judge $config other "" "row,where,value,unit,netlist\n" 0]
    list [dict get $verdict pass] [lindex [dict get $verdict reasons] 0]
} -result {0 {the configuration has no row on bench other}}

test finite-numbers {finite numbers are told from nan, inf and text} -body {
    lmap text {1.6 -0.5 2e-3 .5 nan inf -Inf 1.6ns {} 0x10} {finite $text}
} -result {1 1 1 1 0 0 0 0 0 0}

test condense-reasons {rows failing for one reason share a line, other reasons keep theirs} -body {
    condense {
        {gain not measured: ngspice: Error: void; see build/x/run.log}
        {margin not measured: ngspice: Error: void; see build/x/run.log}
        {edge missed on the schematic: 50 dB (at least 55) at slow_high}
        {signoff sim ended with status 2}
    }
} -result {{gain, margin not measured: ngspice: Error: void} {edge missed on the schematic: 50 dB (at least 55) at slow_high} {signoff sim ended with status 2}}

test cpu-seconds {user and system time are added} -body {
    list [cpu_seconds [write time.txt "cpu 2.5 0.2\n"]] [cpu_seconds [file join $work none.txt]]
} -result {2.7 {}}

test stored-missing {a case with no stored result is a fail} -body {
    set result [stored $work clock fast_low]
    list [dict get $result pass] [dict get $result reasons]
} -result {0 {{not run, or its result is unreadable}}}

test stored-garbled {a garbled stored result is a fail} -body {
    write clock.fast_low.result "pass 1 figures \{"
    dict get [stored $work clock fast_low] pass
} -result 0

test table-counts {the table counts passes over every bench and crossed corner} -body {
    write clock.slow_high.result [dict create bench clock corner slow_high pass 1 figures {{gap_ns 1.6}} \
        reasons {} cpu 8.5 commit abc1234]
    write ladder.fast_low.result [dict create bench ladder corner fast_low pass 0 figures {{error_mv 7.5}} \
        reasons {{ladder_error missed on the schematic: 7.5 mV (at most 5) at fast_low}} cpu 1.5 commit abc1234]
    set counts [write_table $config $work [file join $work table.rst]]
    set text [slurp [file join $work table.rst]]
    list $counts [regexp {1 of 4 cases pass\. The runs took 10 s} $text] \
        [regexp {ladder_error missed on the schematic: 7\.5 mV} $text] [regexp -all {not run} $text]
} -result {{1 4} 1 1 2}

test table-crossings-config {the project's configuration names a bench for every row and a row for every bench} -body {
    set project [read_config [file join $root benches crossings.toml]]
    set problems {}
    foreach bench [dict get $project benches] {
        if {[llength [bench_rows $project $bench]] == 0} {lappend problems "no row on $bench"}
    }
    foreach row [dict get $project rows] {
        set bench [lindex [split [lindex $row 1] .] 0]
        if {$bench ni [dict get $project benches]} {lappend problems "no bench for [lindex $row 0]"}
    }
    list $problems [llength [dict get $project crossed]]
} -result {{} 7}

file delete -force $work
cleanupTests
