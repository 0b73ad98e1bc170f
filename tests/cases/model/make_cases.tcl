#!/usr/bin/env tclsh
# Model figure cases
# This script writes the column files for tests/model_figures.test and tests/spectrum.test into
# the folder named on its command line. Each file holds a waveform whose figures are known in
# closed form. Clock edges are straight lines between knots, and every knot is a row, so that
# linear interpolation reads them exactly.

if {[llength $argv] != 1} {
    puts "usage: make_cases.tcl FOLDER"
    exit 1
}
set folder [lindex $argv 0]
file mkdir $folder
set pi [expr {acos(-1)}]
set written 0

# Write a file as wrdata does, one header of names and one row a sample
proc write {name columns rows} {
    set text ""
    foreach column $columns {append text [format " %-19s" $column]}
    append text "\n"
    foreach row $rows {
        foreach value $row {append text [format " %.12e " $value]}
        append text "\n"
    }
    set handle [open [file join $::folder $name] w]
    puts -nonewline $handle $text
    close $handle
    incr ::written
}

# Evaluate a piecewise-linear waveform given as time and value pairs
proc pwl {knots time} {
    lassign [lindex $knots 0] previous_time previous_value
    if {$time <= $previous_time} {return $previous_value}
    foreach knot [lrange $knots 1 end] {
        lassign $knot knot_time knot_value
        if {$time <= $knot_time} {
            return [expr {$previous_value + ($knot_value - $previous_value) * ($time - $previous_time) / ($knot_time - $previous_time)}]
        }
        set previous_time $knot_time
        set previous_value $knot_value
    }
    return $previous_value
}

# Add one edge of the given width, centred on its 50% time
proc edge {knots_name centre from to width} {
    upvar $knots_name knots
    lappend knots [list [expr {$centre - $width / 2}] $from] [list [expr {$centre + $width / 2}] $to]
}

# Name the clock cases' timing
# The clock runs at 2 MS/s and is high first. phi1 rises 1.5 ns after the clock and falls
# 0.8 ns after it, phi2 rises after the clock's fall by the delay of that period and falls
# 0.6 ns after the clock's next rise. The file covers 3.4 periods, so its last whole period
# runs from the fall at 750 ns to the fall at 1250 ns, and phi2's delay there is 2.3 ns.
set clock_period 500e-9
set clock_vdd 1.08
set clock_edge 0.2e-9
set clock_span [expr {3.4 * $clock_period}]

# Write one clock case
# The options are phi2's delay in each period, phi1 and phi2 swapped, either phase held low,
# and the file's end.
proc clock_case {name args} {
    set options [dict merge {delays {4.0e-9 2.3e-9 3.1e-9 2.9e-9} swap 0 dead {} span {}} $args]
    set period $::clock_period
    set vdd $::clock_vdd
    set width $::clock_edge
    set span [expr {[dict get $options span] eq "" ? $::clock_span : [dict get $options span]}]
    set clock [list [list 0.0 $vdd]]
    set phi1 [list [list 0.0 $vdd]]
    set phi2 [list [list 0.0 0.0]]
    for {set index 0} {$index < 4} {incr index} {
        set rise [expr {$index * $period}]
        set fall [expr {$rise + $period / 2}]
        if {$index > 0} {
            edge clock $rise 0.0 $vdd $width
            edge phi2 [expr {$rise + 0.6e-9}] $vdd 0.0 $width
            edge phi1 [expr {$rise + 1.5e-9}] 0.0 $vdd $width
        }
        edge clock $fall $vdd 0.0 $width
        edge phi1 [expr {$fall + 0.8e-9}] $vdd 0.0 $width
        edge phi2 [expr {$fall + [lindex [dict get $options delays] $index]}] 0.0 $vdd $width
    }
    # Hold a dead phase low
    foreach phase [dict get $options dead] {set $phase [list [list 0.0 0.0]]}

    # Sample every knot and a 5 ns grid
    set times {}
    foreach knot [concat $clock $phi1 $phi2] {lappend times [lindex $knot 0]}
    for {set index 0} {$index * 5e-9 <= $span} {incr index} {lappend times [expr {$index * 5e-9}]}
    set rows {}
    foreach time [lsort -real -unique $times] {
        if {$time > $span} break
        set values [list [pwl $clock $time] [pwl $phi1 $time] [pwl $phi2 $time]]
        if {[dict get $options swap]} {set values [lreplace $values 1 2 [lindex $values 2] [lindex $values 1]]}
        lappend rows [list $time {*}$values]
    }
    write $name {time clk phi1 phi2} $rows
}

clock_case clock_normal.txt
clock_case clock_swapped.txt swap 1
clock_case clock_overlap.txt delays {4.0e-9 0.5e-9 3.1e-9 2.9e-9}
clock_case clock_phi1_dead.txt dead phi1
clock_case clock_phi2_dead.txt dead phi2
clock_case clock_short.txt span 600e-9

# Name the step cases' timing
# Rows lie every 0.5 ns from 20 ns before the step to 1 us after it, so the read-outs at
# 100, 245 and 980 ns fall on rows.
set step_start 500e-9
set step_spacing 0.5e-9

# Write one step case from a response of the time after the step
proc step_case {name initial response {first -40} {last 2040} {spacing {}}} {
    if {$spacing eq ""} {set spacing $::step_spacing}
    set rows {}
    for {set index $first} {$index <= $last} {incr index} {
        set after [expr {$index * $spacing}]
        set output [expr {$after <= 0 ? $initial : $initial + [{*}$response $after]}]
        lappend rows [list [expr {$::step_start + $after}] $output]
    }
    write $name {time output} $rows
}

# Give an exponential settling
proc exponential {step tau after} {
    expr {$step * (1 - exp(-$after / $tau))}
}

# Give a slewing ramp that hands over to an exponential with the same slope
proc slewing {step rate tau after} {
    set sign [expr {$step > 0 ? 1.0 : -1.0}]
    set handover [expr {abs($step) / $rate - $tau}]
    if {$after <= $handover} {return [expr {$sign * $rate * $after}]}
    expr {$step - $sign * $rate * $tau * exp(-($after - $handover) / $tau)}
}

step_case step_exponential.txt 0.0 {exponential 0.4 30e-9}
step_case step_slewing.txt 0.2 {slewing -0.4 1.3e7 5e-9}
step_case step_flat.txt 0.0 {exponential 0.0 30e-9}
step_case step_wrong_way.txt 0.0 {exponential -0.4 30e-9}
step_case step_short.txt 0.0 {exponential 0.4 30e-9} -40 1000
step_case step_late.txt 0.0 {exponential 0.4 30e-9} 1 2040
step_case step_sparse.txt 0.0 {exponential 0.4 5e-9} -2 102 10e-9

# Write one transfer case, I0 tanh(v / V0) plus an offset current, over a sweep
proc transfer_case {name peak width offset first last spacing} {
    set rows {}
    set count [expr {int(round(($last - $first) / $spacing))}]
    for {set index 0} {$index <= $count} {incr index} {
        set input [expr {$first + $index * $spacing}]
        lappend rows [list $input [expr {$peak * tanh($input / $width) + $offset}]]
    }
    write $name {input current} $rows
}

transfer_case transfer_tanh.txt 20e-6 0.15 0.0 -0.6 0.6 1e-3
transfer_case transfer_reversed.txt 20e-6 0.15 0.0 0.6 -0.6 -1e-3
transfer_case transfer_offset_up.txt 20e-6 0.15 2e-6 -0.6 0.6 1e-3
transfer_case transfer_offset_down.txt 20e-6 0.15 -2e-6 -0.6 0.6 1e-3
transfer_case transfer_swapped.txt -20e-6 0.15 0.0 -0.6 0.6 1e-3
transfer_case transfer_offset_large.txt 20e-6 0.15 25e-6 -0.6 0.6 1e-3
transfer_case transfer_short.txt 20e-6 0.15 0.0 -0.6 0.1 1e-3
transfer_case transfer_coarse.txt 20e-6 0.15 0.0 -0.6 0.6 10e-3

# Write one open-loop case, a0 over a product of poles, 100 points a decade from 10 Hz to 10 GHz
proc loop_case {name gain poles {turn 0.0} {first 1.0} {last 10.0} {lead 0.0}} {
    set rows {}
    set count [expr {int(round(($last - $first) * 100))}]
    for {set index 0} {$index <= $count} {incr index} {
        set frequency [expr {10 ** ($first + $index / 100.0)}]
        set magnitude $gain
        set lag 0.0
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1, $frequency / $pole)}]
            set lag [expr {$lag + atan($frequency / $pole) * 180 / $::pi}]
        }
        # Add a high-pass corner, as leakage on floating inputs brings
        if {$lead > 0} {
            set magnitude [expr {$magnitude * ($frequency / $lead) / hypot(1, $frequency / $lead)}]
            set lag [expr {$lag - 90 + atan($frequency / $lead) * 180 / $::pi}]
        }
        lappend rows [list $frequency [expr {20 * log10($magnitude)}] [expr {$turn - $lag}]]
    }
    write $name {frequency gain_db gain_deg} $rows
}

loop_case loop_two_pole.txt 3000 {3e3 150e6}
loop_case loop_inverted.txt 1000 {10e3 20e6} 180.0
loop_case loop_below.txt 1000 {10e3 20e6} -180.0
loop_case loop_phase_off.txt 3000 {3e3 150e6} 45.0
loop_case loop_late_start.txt 3000 {3e3 150e6} 0.0 4.0
loop_case loop_above_pole.txt 3000 {300 150e6} 0.0 3.0
loop_case loop_short.txt 3000 {3e3 150e6} 0.0 1.0 6.0
loop_case loop_one_pole.txt 3000 {3e3}
loop_case loop_three_pole.txt 3000 {3e3 2e6 3e6}
loop_case loop_lead.txt 3000 {3e3 150e6} 0.0 1.0 10.0 30.0

# Write one spectrum case of tones given as bin, peak and phase, plus an offset
proc spectrum_case {name tones {offset 0.0} {count 4096}} {
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set value $offset
        foreach tone $tones {
            lassign $tone bin peak phase
            set value [expr {$value + $peak * sin(2 * $::pi * $bin * $index / 4096 + $phase)}]
        }
        lappend rows [list $value]
    }
    write $name {held} $rows
}

# Place the second tone at bin 2045, where the third harmonic of bin 2047 folds
spectrum_case spectrum_known.txt {{2047 0.4 0.3} {2045 0.4e-3 1.1}}
spectrum_case spectrum_doubled.txt {{2047 0.4 0.3} {2045 0.8e-3 1.1}}
spectrum_case spectrum_offset.txt {{2047 0.4 0.3} {2045 0.4e-3 1.1}} 0.25
# Give the N/2 tone a phase of a quarter turn, as its samples are then plus and minus its peak
spectrum_case spectrum_nyquist.txt [list {2047 0.4 0.3} [list 2048 [expr {0.4e-3 / sqrt(2)}] [expr {$pi / 2}]]]
spectrum_case spectrum_low_first.txt {{100 0.4 0.7} {2047 0.04 0.3}}
spectrum_case spectrum_high_first.txt {{100 0.04 0.7} {2047 0.4 0.3}}
spectrum_case spectrum_short.txt {{2047 0.4 0.3} {2045 0.4e-3 1.1}} 0.0 4095

puts "make_cases.tcl wrote $written files into $folder"
