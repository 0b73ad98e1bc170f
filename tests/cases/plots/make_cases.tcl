#!/usr/bin/env tclsh
# Datasheet plot cases
# This script writes a run folder for tests/datasheet_plots.test into the folder named on its
# command line, laid out as a sign-off run. Every figure is a known function of its bench and
# corner, and the bias traces are piecewise constant, so their period averages are exact.

if {[llength $argv] != 1} {
    puts "usage: make_cases.tcl FOLDER"
    exit 1
}
set folder [lindex $argv 0]
set pi [expr {acos(-1)}]
set written 0

# Name the corners, their supplies and their Circuit lines
set corners {tt ss_cold ss_hot ff_hot}
set circuits {
    tt {* run at tt, 1.2 v, 27 c}
    ss_cold {* run at ss, 1.08 v, -40 c, res wcs, cap wcs, hbt wcs}
    ss_hot {* run at ss, 1.08 v, 85 c, res wcs, cap wcs, hbt wcs}
    ff_hot {* run at ff, 1.32 v, 85 c, res bcs, cap bcs, hbt bcs}
}
set supplies {tt 1.2 ss_cold 1.08 ss_hot 1.08 ff_hot 1.32}

# Write a file under the folder
proc write {name text} {
    set path [file join $::folder $name]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    incr ::written
}

# Write a log as ngspice does, with its Circuit line and figures
proc log {name corner figures} {
    set text "\nNote: No compatibility mode selected!\n\n\nCircuit: [dict get $::circuits $corner]\n\n"
    append text "supply              =  -4.171982e-05 from=  1.600000e-05 to=  1.700010e-05\n"
    dict for {figure value} $figures {append text "$figure = $value\n"}
    append text "Note: Simulation executed from .control section \n"
    write $name $text
}

# Write the settle benches
# error_mv is 0.001 times the bench's and the corner's place, counted from 1, and the whole
# circuit draws 2.5 uA a MS/s plus the corner's place in uA.
set bench_place 1
foreach {bench rate} {settle_200k 0.2 settle_1m 1.0 settle_2m 2.0} {
    set corner_place 1
    foreach corner $corners {
        set current [expr {2.5 * $rate + $corner_place}]
        log run/spec/$bench/$corner/run.log $corner [dict create \
            error_mv [expr {0.001 * $bench_place * $corner_place}] \
            offset_mv 0.0185 \
            power_uw [expr {$current * [dict get $supplies $corner]}]]
        incr corner_place
    }
    incr bench_place
}

# Write the mismatch samples of settle_2m, offset 0.5 mV times the sample, less 1 mV
for {set sample 1} {$sample <= 5} {incr sample} {
    log run/spec/settle_2m/tt_sample_$sample/run.log tt [dict create \
        error_mv 0.005 offset_mv [expr {0.5 * $sample - 1.0}] power_uw 50.0]
}

# Write the bias bench's figures, 4 uA and 40 uA plus the corner's place
set corner_place 1
foreach corner $corners {
    write run/spec/bias/$corner/post.log [format "ratio = 9.9\nfinal_200k_ua = %.5f\nfinal_2m_ua = %.5f\n" \
        [expr {4.0 + $corner_place}] [expr {40.0 + $corner_place}]]
    incr corner_place
}

# Give the start-up in final currents by period: off to period 5, half to period 10, 1.1 in
# period 10, then final, and 1.05 after the reference step at period 70
proc level {period} {
    if {$period < 5} {return 0.0}
    if {$period < 10} {return 0.5}
    if {$period == 10} {return 1.1}
    if {$period < 70} {return 1.0}
    return 1.05
}

# Write one bias trace
# Each period draws twice its level in its first quarter and two thirds of it after, so the
# period average is the level. The first quarter is sampled eight times as densely, so a mean
# over rows would read high.
proc bias_trace {name clock_period final} {
    set enable 1e-6
    set step [expr {$enable + 70 * $clock_period}]
    set columns {time current period enable step run timer supply probe charge reference}
    set text ""
    foreach column $columns {append text [format " %-17s" $column]}
    append text "\n"
    set rows [list [list 0.0 0.0] [list $enable 0.0]]
    for {set period 0} {$period < 95} {incr period} {
        set start [expr {$enable + $period * $clock_period}]
        set high [expr {2.0 * $final * [level $period]}]
        set low [expr {2.0 / 3.0 * $final * [level $period]}]
        for {set index 0} {$index <= 8} {incr index} {
            lappend rows [list [expr {$start + $index * $clock_period / 32}] $high]
        }
        lappend rows [list [expr {$start + $clock_period / 4}] $low]
        lappend rows [list [expr {$start + 5 * $clock_period / 8}] $low]
        lappend rows [list [expr {$start + $clock_period}] $low]
    }
    foreach row $rows {
        lassign $row time current
        append text [format " %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e \n" \
            $time $current $clock_period $enable $step 0.0 1.2 1.2 0.5 8e-13 0.4]
    }
    write $name $text
}
bias_trace run/spec/bias/tt/bias_200k.txt 5e-6 5.0e-6
bias_trace run/spec/bias/tt/bias_2m.txt 500e-9 41.0e-6

# Write the model's held samples, a 0.4 V sine at bin 2047 and a tone 60 dB down at bin 2045
proc samples {name count} {
    set text "held\n"
    for {set index 0} {$index < $count} {incr index} {
        append text [format "%.12e\n" [expr {0.4 * sin(2 * $::pi * 2047 * $index / 4096.0 + 0.3)
            + 0.4e-3 * sin(2 * $::pi * 2045 * $index / 4096.0 + 1.1)}]]
    }
    write $name $text
}
samples model/model/tt/verilator/model_samples.txt 4096
samples short/model/tt/verilator/model_samples.txt 4095

puts "make_cases.tcl wrote $written files into $folder"
