# Tests of the finger merger
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error body} {*}$argv

# Find the script, its inputs and a private folder
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts merge_fingers.tcl]
set cases [file join $root tests cases merge]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] merge_fingers_test_[pid]]
file mkdir $work

# Load the number reader without running the script
source $script

# Run the script on one input and return its exit code, output and written lines
proc run {name args} {
    set out [file join $::work $name.out.spice]
    set status [catch {exec [info nameofexecutable] $::script {*}$args [file join $::cases $name.spice] $out 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set lines {}
    if {[file exists $out]} {
        set lines [split [string trimright [read [set handle [open $out]]][close $handle] \n] \n]
    }
    return [list $code $output $lines]
}

# Give the written lines of a run that must pass
proc merged {name args} {
    lassign [run $name {*}$args] code output lines
    if {$code != 0} {error "exit $code: $output"}
    return $lines
}

# Give the element lines of a run that must pass
proc elements {name args} {
    lsearch -all -inline -regexp [merged $name {*}$args] {^[A-Za-z]}
}

# Give the input's lines
proc input {name} {
    split [string trimright [read [set handle [open [file join $::cases $name.spice]]]][close $handle] \n] \n
}

# Give the failure message of a run that must fail
proc failure {name args} {
    lassign [run $name {*}$args] code output lines
    if {$code == 0} {return "passed: $output"}
    return [list $code [lindex [split $output \n] end]]
}

# Sum the capacitor lines
proc total {lines} {
    set farads 0.0
    foreach line $lines {
        if {[regexp -nocase {^c\S*\s+\S+\s+\S+\s+(\S+)} $line -> value]} {
            set farads [expr {$farads + [spice_number $value]}]
        }
    }
    return [format %.6g [expr {$farads * 1e15}]]
}

test merge-1.1 {four fingers become one device of m 4 with the fingers' w and ng} -body {
    elements fingers
} -result {{X0 d g s vss sg13_lv_nmos w=1u l=1u ng=1 m=4 ad=2.65e-13 as=1.9e-13 pd=2.03e-06 ps=1.38e-06 pre_layout=0} {X2 top bottom cap_cmim l=7u w=7u} {Cw0 d g 4.4539e-16} {Cw1 d vss 5.3826e-16}}
test merge-1.2 {with -ng four fingers become one device with w and ng summed} -body {
    lindex [elements fingers -ng] 0
} -result {X0 d g s vss sg13_lv_nmos w=4e-06 l=1u ng=4 ad=1.06e-12 as=7.6e-13 pd=8.12e-06 ps=5.52e-06 pre_layout=0}
test merge-1.3 {the counts are printed} -body {
    lindex [run fingers] 1
} -match glob -result {merge_fingers: reading *fingers.spice
merge_fingers: devices 4 in, 1 out, 0 shorted dummies dropped
merge_fingers: capacitors 2 in, 2 out
merge_fingers: total capacitance 0.98365 fF in, 0.98365 fF out
merge_fingers: wrote *fingers.out.spice}
test merge-1.4 {comments, other elements and .ends are kept in their places} -body {
    set lines [merged fingers]
    list [lindex $lines 0] [lindex $lines 3] [lindex $lines end]
} -result {{* Test input for merge_fingers.test: four NMOS fingers as Magic writes them, two of them swapped} {X2 top bottom cap_cmim l=7u w=7u} {.ends cell}}
test merge-1.5 {the subcircuit header keeps its port order} -body {
    expr {[lindex [merged fingers] 1] eq [lindex [input fingers] 1]}
} -result 1

test merge-2.1 {a swapped finger's source sizes go to the device's drain} -body {
    elements swapped
} -result {{X0 d g s vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2 ad=4e-12 as=2.5e-12 pd=4e-05 ps=2.5e-05}}
test merge-2.2 {a swapped finger's sizes are summed on the right nets with -ng} -body {
    elements swapped -ng
} -result {{X0 d g s vdd sg13_lv_pmos w=4e-06 l=0.5u ng=2 ad=8e-12 as=5e-12 pd=8e-05 ps=5e-05}}

test merge-3.1 {fingers of another length stay apart, and lengths compare as numbers} -body {
    elements lengths
} -result {{X0 d g s vss sg13_lv_nmos w=1u l=1u ng=1 m=2 ad=1.9e-13 as=1.9e-13 pd=1.38e-06 ps=1.38e-06} {X1 d g s vss sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.19p pd=1.38u ps=1.38u}}
test merge-3.2 {fingers on another gate stay apart, each line as it was} -body {
    expr {[elements gates] eq [lrange [input gates] 2 3]}
} -result 1
test merge-3.3 {fingers of another width stay apart} -body {
    list [expr {[elements widths] eq [lrange [input widths] 2 3]}] [llength [elements widths -ng]]
} -result {1 2}

test merge-4.1 {a device with its four terminals on one net is dropped, in any case} -body {
    elements dummy
} -result {{X1 d vss vss vss sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u}}
test merge-4.2 {the dropped dummies are counted} -body {
    lindex [split [lindex [run dummy] 1] \n] 1
} -result {merge_fingers: devices 3 in, 1 out, 2 shorted dummies dropped}

test merge-5.1 {parallel capacitors in either order are summed into the first} -body {
    elements capacitors
} -result {{C0 a b 3.25e-15} {C2 a c 2e-15} {C5 b c 4.7622e-16} {R0 b c 100}}
test merge-5.2 {the total capacitance is kept} -body {
    list [total [input capacitors]] [total [merged capacitors]]
} -result {5.72622 5.72622}
test merge-5.3 {the capacitor counts and totals are printed} -body {
    lrange [split [lindex [run capacitors] 1] \n] 2 3
} -result {{merge_fingers: capacitors 6 in, 3 out} {merge_fingers: total capacitance 5.72622 fF in, 5.72622 fF out}}

test merge-6.1 {continuation lines are joined, so the split device merges with its twin} -body {
    elements continuation
} -result {{X0 d g s vss sg13_lv_pmos w=2u l=0.5u ng=1 m=2 ad=1e-12 as=1e-12 pd=4e-06 ps=4e-06}}
test merge-6.2 {a header over continuation lines is joined in its port order} -body {
    lindex [merged continuation] 1
} -result {.subckt cell vss s g d}

test merge-7.1 {a missing file fails} -body {
    failure absent
} -match glob -result {1 {merge_fingers: error: no such file: *absent.spice}}
test merge-7.2 {a MOS line with missing nets fails} -body {
    failure garbled_nets
} -match glob -result {1 {merge_fingers: error: *garbled_nets.spice:4: X1 has 2 nets, not drain, gate, source and bulk}}
test merge-7.3 {a size that is no number fails} -body {
    failure garbled_size
} -match glob -result {1 {merge_fingers: error: *garbled_size.spice:3: cannot read the size l={lf} of X0}}
test merge-7.4 {a capacitor value that is no number fails} -body {
    failure garbled_capacitor
} -match glob -result {1 {merge_fingers: error: *garbled_capacitor.spice:3: cannot read the value fF of C0}}
test merge-7.5 {a line that is no element fails} -body {
    failure garbled_line
} -match glob -result {1 {merge_fingers: error: *garbled_line.spice:4: cannot parse the line: = a b 2f}}
test merge-7.6 {a failed run leaves no output, not even an earlier one} -body {
    set out [file join $work garbled_line.out.spice]
    close [open $out w]
    run garbled_line
    file exists $out
} -result 0
test merge-7.7 {a wrong number of arguments fails} -body {
    set status [catch {exec [info nameofexecutable] $script [file join $cases fingers.spice] 2>@1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {merge_fingers: error: usage: merge_fingers.tcl ?-ng? IN OUT}}

# Remove the private folder
file delete -force $work
cleanupTests
