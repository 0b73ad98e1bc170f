# Tests of the model bench's deck handling
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error body} {*}$argv

# Find the script and a private folder
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts model_bench.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_bench_test_[pid]]
file mkdir $work
source $script

# Write a file as given
proc write {name text} {
    set path [file join $::work $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Give the error of a call that must fail
proc fails {args} {
    if {[catch {uplevel 1 $args} message]} {return "error: $message"}
    return "no error: $message"
}

# Read a file whole
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Stand in for ngspice with a script that prints the log of a chosen case
# The case is read from FAKE_CASE, so each test picks how the run ends.
set fake [write fake/ngspice {#!/bin/sh
case "$FAKE_CASE" in
    good) printf 'Circuit: * fake\ngm1 = 1.2e-04\nsample_cap          =  1.0e-12\nmodel ota run done\n' ;;
    error) printf 'gm1 = 1.2e-04\nError: no such vector v(x)\nmodel ota run done\n' ;;
    aborted) printf 'doAnalyses: TRAN:  Timestep too small; time = 1e-12\ntran simulation(s) aborted\nrun done\n' ;;
    unfinished) printf 'gm1 = 1.2e-04\n' ;;
    garbled) printf 'gm1 = 1.2e-04x\nrun done\n' ;;
    crash) printf 'Segmentation fault\n'; exit 1 ;;
    stalls_once)
        if grep -q 'attempt two' "$2"; then
            printf 'gm1 = 1.3e-04\nrun done\n'
        else
            printf 'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "vref"\nrun done\n'
        fi ;;
esac
}]
file attributes $fake -permissions 0755
set env(PATH) "[file dirname $fake]:$env(PATH)"

# Give the bench a corner, a header and a netlist
set run [file join $work run]
file mkdir $run
set env(SIGNOFF_DIR) $run
set env(SIGNOFF_CORNER) tt
set env(SIGNOFF_VDD) 1.2
set env(SIGNOFF_TEMP) 27
set env(SIGNOFF_HEADER) [write header.spice "* tt\n.param vdd=1.2\n"]
set env(SIGNOFF_NETLIST) [write cells.spice ".subckt sh_core vdd vss\n.ends sh_core\n.SUBCKT sh_clkgen vdd vss\n.ends\n"]

test cells-1.1 {netlist cells in either case} {
    netlist_cells $env(SIGNOFF_NETLIST)
} {sh_core sh_clkgen}
test cells-1.2 {netlist with no subcircuit} -body {
    fails netlist_cells [write empty.spice "* nothing\n"]
} -match glob -result {error: *empty.spice defines no subcircuit}

# Resolve the includes of the clock deck
test flatten-1.1 {configured cell dropped} {
    set body [join [flatten [file join $root benches model_clock.sp] {sh_clkgen}] \n]
    list [regexp {\.include\s+\S*sh_clkgen\.spice} $body] [string match "*sh_clkgen comes from the configured netlist*" $body]
} {0 1}
test flatten-1.2 {other cell named by its full path} {
    set body [join [flatten [file join $root benches model_clock.sp] {sh_core}] \n]
    string match "*.include [file join $root spice sh_clkgen.spice]*" $body
} 1
test flatten-1.3 {bench files copied in place, nested} {
    set body [join [flatten [file join $root benches model_network.sp] {sh_core sh_scref}] \n]
    list [string match "*\* from hold.inc*" $body] [string match "*\* from reference.inc*" $body] \
        [regexp {\.include} $body]
} {1 1 0}
test flatten-1.4 {include of a file that does not exist} -body {
    fails flatten [write decks/missing.sp "* deck\n.include nowhere.spice\n"] {}
} -match glob -result {error: *missing.sp includes nowhere.spice, which does not exist}

# Run a deck through the stand-in
test deck-1.1 {figures of a good run, spaced either way} -body {
    set env(FAKE_CASE) good
    run_deck model_ota {sh_core}
} -result {gm1 1.2e-04 sample_cap 1.0e-12}
test deck-1.2 {written deck starts with its title, header and netlist} -body {
    set env(FAKE_CASE) good
    run_deck model_clock {sh_clkgen}
    lrange [split [slurp [file join $run model_clock.sp]] \n] 0 2
} -result [list "* model_clock at corner tt" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
test deck-1.3 {error line} -body {
    set env(FAKE_CASE) error
    fails run_deck model_ota {sh_core}
} -match glob -result {error: ngspice reports "Error: no such vector v(x)" on model_ota.sp*}
test deck-1.4 {aborted analysis} -body {
    set env(FAKE_CASE) aborted
    fails run_deck model_ota {sh_core}
} -match glob -result {error: ngspice reports "doAnalyses: TRAN:  Timestep too small*" on model_ota.sp*}
test deck-1.5 {run that does not finish} -body {
    set env(FAKE_CASE) unfinished
    fails run_deck model_ota {sh_core}
} -match glob -result {error: model_ota.sp did not finish*}
test deck-1.6 {figure that is not a number} -body {
    set env(FAKE_CASE) garbled
    fails run_deck model_ota {sh_core}
} -match glob -result {error: model_ota.sp printed gm1 = 1.2e-04x, not a number}
test deck-1.7 {crash} -body {
    set env(FAKE_CASE) crash
    fails run_deck model_ota {sh_core}
} -match glob -result {error: ngspice failed on model_ota.sp*}
test deck-1.8 {figure that a deck did not print} -body {
    fails figure {gm1 1.2e-04} gm2 model_ota
} -result {error: model_ota.sp printed no gm2}

# Run a deck that stops on its time step once more, with the given lines after its body
test deck-2.1 {second attempt after a stop on the time step} -body {
    set env(FAKE_CASE) stalls_once
    file delete [file join $run model_ota.first.log]
    set figures [run_deck model_ota {sh_core} {"* attempt two"}]
    list $figures [file isfile [file join $run model_ota.first.log]] \
        [lindex [split [string trim [slurp [file join $run model_ota.sp]]] \n] end]
} -result {{gm1 1.3e-04} 1 {* attempt two}}
test deck-2.2 {second attempt that stops too} -body {
    set env(FAKE_CASE) aborted
    fails run_deck model_ota {sh_core} {"* attempt two"}
} -match glob -result {error: ngspice reports "doAnalyses: TRAN:  Timestep too small*" on model_ota.sp*}
test deck-2.3 {no second attempt after another error} -body {
    set env(FAKE_CASE) error
    file delete [file join $run model_ota.first.log]
    list [fails run_deck model_ota {sh_core} {"* attempt two"}] [file isfile [file join $run model_ota.first.log]]
} -match glob -result {{error: ngspice reports "Error: no such vector v(x)" on model_ota.sp*} 0}
test deck-2.4 {no second attempt without its lines} -body {
    set env(FAKE_CASE) stalls_once
    fails run_deck model_ota {sh_core}
} -match glob -result {error: ngspice reports "doAnalyses: TRAN:  Timestep too small*" on model_ota.sp*}

# Run the whole bench, which must exit non-zero when a simulation fails
# Tcl adds a line of its own to the output of a command that exits non-zero.
proc bench {} {
    set status [catch {exec [info nameofexecutable] $::script 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list [expr {$status ? "exit non-zero" : "exit 0"}] [lindex $lines end]]
}
test bench-1.1 {crashing simulator} -body {
    set env(FAKE_CASE) crash
    bench
} -match glob -result {{exit non-zero} {Error: ngspice failed on model_clock.sp*}}
test bench-1.2 {deck that leaves out a figure} -body {
    set env(FAKE_CASE) good
    bench
} -result {{exit non-zero} {Error: model_network.sp printed no step_at}}
test bench-1.3 {no corner} -body {
    set env(FAKE_CASE) good
    unset env(SIGNOFF_DIR)
    bench
} -cleanup {
    set env(SIGNOFF_DIR) $run
} -result {{exit non-zero} {Error: SIGNOFF_DIR is not set, so the bench has no corner to run}}

# Remove the private folder
file delete -force $work
cleanupTests
