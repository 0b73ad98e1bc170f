#!/usr/bin/env tclsh
# Bias bench cases
# This script writes the column files beside it, or into the folder named on its command line,
# for tests/bias_figures.test. Each file holds a run of benches/bias.sp as wrdata writes it, drawn
# as straight lines between knots, so that every figure has an exact answer.

set folder [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [info script]]}]
file mkdir $folder

# Name the common values
set supply 1.2
set reference 0.4
set core_ratio 29.25
set charge 0.8e-12
set enable_periods 2.5
set span 95

# Give the current in units of the final current at u periods after enable
# It ramps up over 5 periods, stays flat, and steps by 5% at period 70 within a hundredth of a period.
# In periods 60 to 70 a sawtooth of the given size rises through each period, and a spike of 20%
# marks each clock edge, up in window 0 and down in window 10, so that each period's charge stays.
proc current {u ripple} {
    if {$u <= 0} {return 0.0}
    if {$u < 5} {return [expr {$u / 5.0}]}
    if {$u >= 70} {return [expr {1.0 + 0.05 * min(1.0, ($u - 70) / 0.01)}]}
    if {$u < 60} {return 1.0}
    set phase [expr {$u - floor($u)}]
    set value [expr {1.0 + $ripple * ($phase - 0.5)}]
    foreach edge {0.0 0.5} sign {1 -1} {
        set offset [expr {abs($phase - $edge - 0.01)}]
        if {$offset < 0.005} {set value [expr {$value + $sign * 0.2 * (1 - $offset / 0.005)}]}
    }
    return $value
}

# List the knots of the current, in periods after enable
proc knots {ripple} {
    set knots {-2.5 -2.0 -1.0 0.0 5.0 30.0 50.0 59.0 69.9999 70.0 70.01 80.0 95.0}
    for {set index 60} {$index < 70} {incr index} {
        # Keep the sawtooth's fall within a ten-thousandth of a period
        foreach phase {0.0 0.005 0.01 0.015 0.505 0.51 0.515 0.9999} {
            lappend knots [expr {$index + $phase}]
        }
    }
    return $knots
}

# Write one case
# The options are the hand-over period (none for a run that never hands over), the timer's end,
# the sawtooth's size and the final current's scale against 29.25 f Cref vref.
proc case {name period final options} {
    set handover [expr {[dict exists $options handover] ? [dict get $options handover] : 21.5}]
    set timer_end [expr {[dict exists $options timer_end] ? [dict get $options timer_end] : $::supply}]
    set ripple [expr {[dict exists $options ripple] ? [dict get $options ripple] : 0.0}]
    set scale [expr {[dict exists $options scale] ? [dict get $options scale] : 1.03}]
    set enable [expr {$::enable_periods * $period}]
    set step [expr {$enable + 70 * $period}]
    # Size the probe so that the expected current is the final over the scale
    set capacitance [expr {$final * $period / ($::core_ratio * $::reference * $scale)}]
    set probe [expr {$::charge / $capacitance}]

    # Place the hand-over's knots
    set knots [knots $ripple]
    if {$handover ne "none"} {lappend knots [expr {$handover - 0.01}] [expr {$handover + 0.01}]}
    lappend knots 0.01 94.0

    set text [format "%-16s%-16s%-16s%-16s%-16s%-16s%-16s%-16s%-16s%-16s%-16s\n" \
        " time" current period enable step run timer supply probe charge reference]
    foreach u [lsort -real -unique $knots] {
        # Raise run after enable and drop it at the hand-over, when the timer reaches its end
        set running [expr {$u > 0 && ($handover eq "none" || $u <= $handover - 0.01)}]
        set run [expr {$running ? $::supply : 0.0}]
        set timer [expr {$handover ne "none" && $u >= $handover + 0.01 ? $timer_end : 0.0}]
        # Charge the probe from the start to period -2
        set charged [expr {$u >= -2.0 ? $probe : 0.0}]
        append text [format " %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e \n" \
            [expr {$enable + $u * $period}] [expr {$final * [current $u $ripple]}] $period $enable $step \
            $run $timer $::supply $charged $::charge $::reference]
    }
    set path [file join $::folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $path"
}

# Write a clean pair, then one fault a file
case normal_200k.txt 5e-6 3.6e-6 {}
case normal_2m.txt 500e-9 36e-6 {handover 22.5 scale 1.02}
case never_hands_over_200k.txt 5e-6 3.6e-6 {handover none}
case late_handover_2m.txt 500e-9 36e-6 {handover 31.0}
case timer_short_200k.txt 5e-6 3.6e-6 {timer_end 1.12}
case ripple_2m.txt 500e-9 36e-6 {ripple 0.03}
case scale_high_200k.txt 5e-6 3.6e-6 {scale 1.25}
case scale_low_200k.txt 5e-6 3.6e-6 {scale 0.75}
