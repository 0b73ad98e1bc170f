# Tests of the model figures
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error body} {*}$argv

# Find the library and a private folder
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_figures_test_[pid]]
file mkdir $work
unset -nocomplain env(SIGNOFF_DIR)
source [file join $root scripts model_figures.tcl]

# Write the cases
puts [exec [info nameofexecutable] [file join $root tests cases model make_cases.tcl] $work]
proc case {name} {file join $::work $name}

# Compare a figure with its expected value, within an absolute tolerance
proc near {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {return ok}
    return "$value is not within $tolerance of $expected"
}

# Compare a figure with its expected value, within a share of it
proc relative {value expected share} {
    near $value $expected [expr {abs($share * $expected)}]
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

# Copy a case with its text changed
proc changed {name copy map} {
    set text [read [set handle [open [case $name]]]][close $handle]
    set handle [open [case $copy] w]
    puts -nonewline $handle [string map $map $text]
    close $handle
    return [case $copy]
}

# Copy a case cut in the middle of its last row
proc cut {name copy} {
    set text [read [set handle [open [case $name]]]][close $handle]
    set handle [open [case $copy] w]
    puts -nonewline $handle [string range $text 0 end-20]
    close $handle
    return [case $copy]
}

# Copy a case with one number garbled on its third line
proc garbled {name copy} {
    set lines [split [read [set handle [open [case $name]]]][close $handle] \n]
    lset lines 2 [regsub {e([-+])} [lindex $lines 2] {e\1O}]
    set handle [open [case $copy] w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return [case $copy]
}

# Time the clock case
# Its last whole period runs from the clock's fall at 750 ns, where phi2 rises 2.3 ns later,
# to the fall at 1250 ns, and the clock rises at 1000 ns.
set clock [known clock_timing [case clock_normal.txt] 1.08]

test clock-1.1 {hold delay of the last whole period} {
    near [dict get $clock hold_delay] 2.3e-9 1e-12
} ok
test clock-1.2 {hold time from phi2's rise to the clock's rise} {
    near [dict get $clock hold_time] 247.7e-9 1e-12
} ok
test clock-1.3 {period between the last two falls} {
    near [dict get $clock period] 500e-9 1e-12
} ok
# The edges take 0.2 ns from rail to rail, so a level of 0.6 V instead of 0.54 V moves the
# clock's fall 11.1 ps earlier and phi2's rise 11.1 ps later.
test clock-1.4 {levels follow vdd} {
    near [dict get [clock_timing [case clock_normal.txt] 1.2] hold_delay] [expr {2.3e-9 + 2 * 0.2e-9 * 0.06 / 1.08}] 1e-13
} ok
test clock-1.5 {relative file name reads from the signoff run folder} -setup {
    set env(SIGNOFF_DIR) $work
} -body {
    near [dict get [clock_timing clock_normal.txt 1.08] hold_delay] 2.3e-9 1e-12
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result ok

test clock-2.1 {swapped phases} -body {
    fails clock_timing [case clock_swapped.txt] 1.08
} -match glob -result {error: *phi2 is already high when the clock falls at 7.5e-07 s, so the phases are swapped}
test clock-2.2 {overlapping phases} -body {
    fails clock_timing [case clock_overlap.txt] 1.08
} -match glob -result {error: *phi1 and phi2 are both above vdd/2 at 7.506* s, so the phases overlap}
test clock-2.3 {phi1 low through the high clock phase} -body {
    fails clock_timing [case clock_phi1_dead.txt] 1.08
} -match glob -result {error: *phi1 is not high at * in the middle of the high clock phase, so the phases are swapped}
test clock-2.4 {phi2 that never rises} -body {
    fails clock_timing [case clock_phi2_dead.txt] 1.08
} -match glob -result {error: *phi2 does not rise between the clock's fall at 7.5e-07 s and its rise at 1e-06 s*}
test clock-2.5 {file truncated after one clock fall} -body {
    fails clock_timing [case clock_short.txt] 1.08
} -match glob -result {error: *holds 1 clock falls, fewer than two*}
test clock-2.6 {file cut in the middle of a row} -body {
    fails clock_timing [cut clock_normal.txt clock_cut.txt] 1.08
} -match glob -result {error: * ends in the middle of a row}
test clock-2.7 {garbled number} -body {
    fails clock_timing [garbled clock_normal.txt clock_garbled.txt] 1.08
} -match glob -result {error: * line 3: *e-O09 is not a number}
test clock-2.8 {missing file} -body {
    fails clock_timing [case absent.txt] 1.08
} -match glob -result {error: no file *absent.txt}
test clock-2.9 {missing column} -body {
    fails clock_timing [changed clock_normal.txt clock_renamed.txt {phi2 phi3}] 1.08
} -match glob -result {error: * has no column phi2*}
test clock-2.10 {supply that is not a number} -body {
    fails clock_timing [case clock_normal.txt] 1.08V
} -result {error: vdd is "1.08V", not a finite number}

# Measure the exponential step of 0.4 V with a 30 ns time constant, read at 245, 100 and 980 ns
set tau 30e-9
set exponential [known step_figures [case step_exponential.txt] 500e-9 0.4 245e-9 100e-9 980e-9]
proc settled {time} {expr {0.4 * (1 - exp(-$time / $::tau))}}

test step-1.1 {end-of-hold output} {
    near [dict get $exponential hold_volts] [settled 245e-9] 1e-12
} ok
test step-1.2 {cut and long outputs} {
    list [near [dict get $exponential cut_volts] [settled 100e-9] 1e-12] \
        [near [dict get $exponential long_volts] [settled 980e-9] 1e-12]
} {ok ok}
test step-1.3 {exact end-of-hold error in mV} {
    near [dict get $exponential error_mv] [expr {1000 * ([settled 980e-9] - [settled 245e-9])}] 1e-9
} ok
test step-1.4 {exact error at the cut in mV} {
    near [dict get $exponential cut_error_mv] [expr {1000 * ([settled 980e-9] - [settled 100e-9])}] 1e-9
} ok
test step-1.5 {time constant of the settling} {
    relative [dict get $exponential time_constant] $tau 1e-6
} ok
# An exponential crosses 10% at tau ln(10/9) and 50% at tau ln 2.
test step-1.6 {slew rate of an exponential from its 10% and 50% crossings} {
    relative [dict get $exponential slew_rate] [expr {0.16 / ($tau * log(1.8))}] 1e-3
} ok

# Measure a falling step of 0.4 V from 0.2 V that slews at 13 V/us and settles with 5 ns
set slewing [known step_figures [case step_slewing.txt] 500e-9 -0.4 245e-9 100e-9 980e-9]

test step-2.1 {slew rate of a ramp} {
    relative [dict get $slewing slew_rate] 1.3e7 1e-9
} ok
test step-2.2 {time constant after the ramp} {
    relative [dict get $slewing time_constant] 5e-9 1e-6
} ok
test step-2.3 {falling step settles at its final value} {
    list [near [dict get $slewing hold_volts] -0.2 1e-12] [near [dict get $slewing error_mv] 0 1e-9]
} {ok ok}

# Measure the slewing segment up to a hand-over, where 0.1 V of the step is left
test step-2.4 {slew rate of a ramp up to the hand-over} {
    set result [step_figures [case step_slewing.txt] 500e-9 -0.4 245e-9 100e-9 980e-9 0.1]
    relative [dict get $result slew_rate] 1.3e7 1e-9
} ok
# An exponential crosses 75% at tau ln 4.
test step-2.5 {slew rate of an exponential up to the hand-over} {
    set result [step_figures [case step_exponential.txt] 500e-9 0.4 245e-9 100e-9 980e-9 0.1]
    relative [dict get $result slew_rate] [expr {0.26 / ($tau * (log(4) - log(10.0 / 9)))}] 1e-3
} ok
test step-2.6 {hand-over that leaves no slewing segment} -body {
    fails step_figures [case step_exponential.txt] 500e-9 0.4 245e-9 100e-9 980e-9 0.38
} -result {error: the hand-over of 0.38 V leaves no slewing segment in a step of 0.4 V}
test step-2.7 {negative hand-over} -body {
    fails step_figures [case step_exponential.txt] 500e-9 0.4 245e-9 100e-9 980e-9 -0.1
} -result {error: the hand-over of -0.1 V leaves no slewing segment in a step of 0.4 V}
test step-2.8 {hand-over that is not a number} -body {
    fails step_figures [case step_exponential.txt] 500e-9 0.4 245e-9 100e-9 980e-9 0.1V
} -result {error: handover is "0.1V", not a finite number}

test step-3.1 {output that does not move} -body {
    fails step_figures [case step_flat.txt] 500e-9 0.4 245e-9 100e-9 980e-9
} -match glob -result {error: *moves by 0 V, not within 2% of the step of 0.4 V, so it does not follow the step (swapped clock phases or an open loop)}
test step-3.2 {output that moves the wrong way} -body {
    fails step_figures [case step_wrong_way.txt] 500e-9 0.4 245e-9 100e-9 980e-9
} -match glob -result {error: *moves by -0.4 V, not within 2% of the step of 0.4 V, so it does not follow the step*}
test step-3.3 {falling step read as a rising one} -body {
    fails step_figures [case step_slewing.txt] 500e-9 0.4 245e-9 100e-9 980e-9
} -match glob -result {error: *does not follow the step*}
test step-3.4 {file truncated before the long read-out} -body {
    fails step_figures [case step_short.txt] 500e-9 0.4 245e-9 100e-9 980e-9
} -match glob -result {error: *ends at 1.0*e-06 s, before the long read-out at 1.48e-06 s}
test step-3.5 {output before the step missing} -body {
    fails step_figures [case step_late.txt] 500e-9 0.4 245e-9 100e-9 980e-9
} -match glob -result {error: *so the output before the step at 500e-9 s is missing}
test step-3.6 {too few samples for the time constant} -body {
    fails step_figures [case step_sparse.txt] 500e-9 0.4 245e-9 100e-9 980e-9
} -match glob -result {error: *2 samples settle between 0.04 V and 0.0004 V of the final value, fewer than 5*}
test step-3.7 {file cut in the middle of a row} -body {
    fails step_figures [cut step_exponential.txt step_cut.txt] 500e-9 0.4 245e-9 100e-9 980e-9
} -match glob -result {error: * ends in the middle of a row}
test step-3.8 {garbled number} -body {
    fails step_figures [garbled step_exponential.txt step_garbled.txt] 500e-9 0.4 245e-9 100e-9 980e-9
} -match glob -result {error: * line 3: * is not a number}
test step-3.9 {missing file} -body {
    fails step_figures [case absent.txt] 500e-9 0.4 245e-9 100e-9 980e-9
} -match glob -result {error: no file *absent.txt}
test step-3.10 {long read-out before the hold read-out} -body {
    fails step_figures [case step_exponential.txt] 500e-9 0.4 245e-9 100e-9 200e-9
} -result {error: long 200e-9 s does not follow hold 245e-9 s and cut 100e-9 s}
test step-3.11 {step of zero} -body {
    fails step_figures [case step_exponential.txt] 500e-9 0 245e-9 100e-9 980e-9
} -result {error: step is 0 V}

# Fit the transfer 20 uA tanh(v / 150 mV), swept over 600 mV each way
# Over 5 mV each way the cubic term of tanh lowers the fitted slope by 2e-4, and the end
# currents are 20 uA tanh(4), so the linear range is 150 mV tanh(4), 0.07% below 150 mV.
set gm [expr {20e-6 / 0.15}]
set tail [expr {20e-6 * tanh(4)}]
set transfer [known transfer_fit [case transfer_tanh.txt]]

test transfer-1.1 {gm of a tanh} {
    relative [dict get $transfer gm] $gm 5e-4
} ok
test transfer-1.2 {linear range of a tanh} {
    relative [dict get $transfer linear_range] 0.15 1e-3
} ok
test transfer-1.3 {end currents of a tanh} {
    list [relative [dict get $transfer current_high] $tail 1e-9] [relative [dict get $transfer current_low] $tail 1e-9]
} {ok ok}
test transfer-1.4 {sweep from the top down gives the same figures} {
    expr {[transfer_fit [case transfer_reversed.txt]] eq $transfer}
} 1

# Offset the current by 2 uA each way, so that one end carries 4 uA less than the other
set lower [expr {($tail - 2e-6) / [dict get $transfer gm]}]
test transfer-2.1 {higher current at the top end takes the bottom end as the worst} -body {
    set result [transfer_fit [case transfer_offset_up.txt]]
    list [relative [dict get $result current_high] [expr {$tail + 2e-6}] 1e-9] \
        [relative [dict get $result current_low] [expr {$tail - 2e-6}] 1e-9] \
        [relative [dict get $result linear_range] $lower 1e-9]
} -result {ok ok ok}
test transfer-2.2 {higher current at the bottom end takes the top end as the worst} -body {
    set result [transfer_fit [case transfer_offset_down.txt]]
    list [relative [dict get $result current_high] [expr {$tail - 2e-6}] 1e-9] \
        [relative [dict get $result current_low] [expr {$tail + 2e-6}] 1e-9] \
        [relative [dict get $result linear_range] $lower 1e-9]
} -result {ok ok ok}

test transfer-3.1 {swapped inputs} -body {
    fails transfer_fit [case transfer_swapped.txt]
} -match glob -result {error: *gm is -0.000133* S, not positive, so the inputs are swapped}
test transfer-3.2 {current of one sign at both ends} -body {
    fails transfer_fit [case transfer_offset_large.txt]
} -match glob -result {error: *the current at the smallest input is 5.01* A, not negative}
test transfer-3.3 {file truncated before the top of the sweep} -body {
    fails transfer_fit [case transfer_short.txt]
} -match glob -result {error: *at its high end is 74.9% of gm, over 2%, so the sweep does not reach the full tail current}
test transfer-3.4 {too few samples near zero} -body {
    fails transfer_fit [case transfer_coarse.txt]
} -match glob -result {error: *holds 1 samples within 5 mV of zero, fewer than 3}
test transfer-3.5 {file cut in the middle of a row} -body {
    fails transfer_fit [cut transfer_tanh.txt transfer_cut.txt]
} -match glob -result {error: * ends in the middle of a row}
test transfer-3.6 {garbled number} -body {
    fails transfer_fit [garbled transfer_tanh.txt transfer_garbled.txt]
} -match glob -result {error: * line 3: * is not a number}
test transfer-3.7 {missing file} -body {
    fails transfer_fit [case absent.txt]
} -match glob -result {error: no file *absent.txt}
test transfer-3.8 {empty file} -body {
    set handle [open [case transfer_empty.txt] w]
    close $handle
    fails transfer_fit [case transfer_empty.txt]
} -match glob -result {error: * is empty}

# Work out the crossover of a0 over two poles in closed form
# With y the square of the frequency, (1 + y / f1^2)(1 + y / f2^2) = (a0 feedback)^2 is a quadratic in y.
proc crossover {gain pole1 pole2 feedback} {
    set a [expr {1.0 / ($pole1 * $pole2) ** 2}]
    set b [expr {1.0 / $pole1 ** 2 + 1.0 / $pole2 ** 2}]
    set c [expr {1 - ($gain * $feedback) ** 2}]
    set frequency [expr {sqrt((-$b + sqrt($b ** 2 - 4 * $a * $c)) / (2 * $a))}]
    set lag [expr {(atan($frequency / $pole1) + atan($frequency / $pole2)) * 180 / acos(-1)}]
    return [list $frequency $lag]
}

# Fit 3000 over poles at 3 kHz and 150 MHz, swept from 10 Hz at 100 points a decade
set loop [known open_loop_fit [case loop_two_pole.txt] 0.97]
lassign [crossover 3000 3e3 150e6 0.97] frequency lag

test loop-1.1 {DC gain} {
    relative [dict get $loop dc_gain] 3000 1e-5
} ok
test loop-1.2 {both poles} {
    list [relative [dict get $loop pole1_hz] 3e3 1e-4] [relative [dict get $loop pole2_hz] 150e6 1e-4]
} {ok ok}
test loop-1.3 {crossover and its lag} {
    list [relative [dict get $loop crossover_hz] $frequency 1e-4] [near [dict get $loop lag_deg] $lag 1e-3]
} {ok ok}
test loop-1.4 {half the feedback halves the crossover and keeps the poles} -body {
    set result [open_loop_fit [case loop_two_pole.txt] 0.5]
    lassign [crossover 3000 3e3 150e6 0.5] frequency lag
    list [relative [dict get $result crossover_hz] $frequency 1e-4] [near [dict get $result lag_deg] $lag 1e-3] \
        [relative [dict get $result pole1_hz] 3e3 1e-4] [relative [dict get $result pole2_hz] 150e6 1e-4]
} -result {ok ok ok ok}

# Fit 1000 over poles at 10 kHz and 20 MHz, with the phase starting at 180 and -180 degrees
lassign [crossover 1000 10e3 20e6 0.97] frequency lag
foreach {number name turn} {2.1 loop_inverted.txt 180 2.2 loop_below.txt -180} {
    test loop-$number "phase starting at $turn degrees" -body {
        set result [open_loop_fit [case $name] 0.97]
        list [relative [dict get $result dc_gain] 1000 1e-5] [relative [dict get $result pole1_hz] 10e3 1e-4] \
            [relative [dict get $result pole2_hz] 20e6 1e-4] [relative [dict get $result crossover_hz] $frequency 1e-4] \
            [near [dict get $result lag_deg] $lag 1e-3]
    } -result {ok ok ok ok ok}
}

# Fit the same loop with a high-pass corner at 30 Hz, which lowers its top by 1%
test loop-2.3 {a high-pass corner below the first pole} -body {
    set result [open_loop_fit [case loop_lead.txt] 0.97]
    list [relative [dict get $result dc_gain] 2970.3 1e-3] [relative [dict get $result pole1_hz] 3e3 0.02] \
        [relative [dict get $result pole2_hz] 150e6 0.02]
} -result {ok ok ok}

test loop-3.1 {phase starting off a multiple of 180 degrees} -body {
    fails open_loop_fit [case loop_phase_off.txt] 0.97
} -match glob -result {error: *the phase at the top of the gain is 4.48*e+01 degrees, not within 10 degrees of a multiple of 180}
test loop-3.2 {sweep starting above 1 kHz} -body {
    fails open_loop_fit [case loop_late_start.txt] 0.97
} -match glob -result {error: *starts at 1.0*e+04 Hz, above 1 kHz, so the sweep starts above the first pole}
test loop-3.3 {sweep starting above the first pole} -body {
    fails open_loop_fit [case loop_above_pole.txt] 0.97
} -match glob -result {error: *over the step after its top, more than 0.1 dB, so the sweep starts above the first pole}
test loop-3.4 {file truncated before the crossover} -body {
    fails open_loop_fit [case loop_short.txt] 0.97
} -match glob -result {error: *the loop gain with feedback 0.97 never falls through 0 dB}
test loop-3.5 {one pole leaves less than 90 degrees of lag} -body {
    fails open_loop_fit [case loop_one_pole.txt] 0.97
} -match glob -result {error: *the lag at the crossover of 8.73e+06 Hz is 89.98* degrees, not between 90 and 180}
test loop-3.6 {three poles leave more than 180 degrees of lag} -body {
    fails open_loop_fit [case loop_three_pole.txt] 0.97
} -match glob -result {error: *the lag at the crossover of * Hz is 19*.* degrees, not between 90 and 180}
test loop-3.7 {file cut in the middle of a row} -body {
    fails open_loop_fit [cut loop_two_pole.txt loop_cut.txt] 0.97
} -match glob -result {error: * ends in the middle of a row}
test loop-3.8 {garbled number} -body {
    fails open_loop_fit [garbled loop_two_pole.txt loop_garbled.txt] 0.97
} -match glob -result {error: * line 3: * is not a number}
test loop-3.9 {missing file} -body {
    fails open_loop_fit [case absent.txt] 0.97
} -match glob -result {error: no file *absent.txt}
test loop-3.10 {feedback above 1} -body {
    fails open_loop_fit [case loop_two_pole.txt] 1.03
} -result {error: feedback is 1.03, more than 1}

# Reduce a hold network with Cs 1 pF, 0.25 pF at the OTA input, 0.6 pF at its output and 1 pF of load
test network-1.1 {feedback and load of a known network} -body {
    set result [network_figures 1e-12 0.25e-12 0.6e-12 1e-12]
    list [relative [dict get $result feedback] 0.8 1e-12] [relative [dict get $result load] 1.8e-12 1e-12]
} -result {ok ok}
test network-1.2 {input and output capacitances are not interchangeable} -body {
    set result [network_figures 1e-12 0.6e-12 0.25e-12 1e-12]
    list [relative [dict get $result feedback] 0.625 1e-12] [relative [dict get $result load] [expr {1.25e-12 + 0.375e-12}] 1e-12]
} -result {ok ok}
test network-1.3 {zero capacitance} -body {
    fails network_figures 1e-12 0 0.6e-12 1e-12
} -result {error: cin is 0, not a positive number}
test network-1.4 {capacitance that is not a number} -body {
    fails network_figures 1e-12 0.25e-12 0.6e-12 1p
} -result {error: cload is "1p", not a finite number}

# Give the noise at 358.15 K with Cs 1 pF, feedback 0.97, 2.4 pF of load, gm 120, 200 and
# 150 uS and gamma 0.8: 2kT (1e12 + 3.9167 0.8 / (0.97 2.4e-12)) is 2.3200e-8 V^2.
test noise-1.1 {sampled noise of a known network} {
    relative [sampled_noise 358.15 1e-12 0.97 2.4e-12 120e-6 200e-6 150e-6 0.8] 1.5231650683376e-4 1e-9
} ok
test noise-1.2 {gm2 and gm1 in the other order give another figure} {
    relative [sampled_noise 358.15 1e-12 0.97 2.4e-12 200e-6 120e-6 150e-6 0.8] 1.337012582858642e-4 1e-9
} ok
test noise-1.3 {negative temperature} -body {
    fails sampled_noise -358.15 1e-12 0.97 2.4e-12 120e-6 200e-6 150e-6 0.8
} -result {error: temperature is -358.15, not a positive number}
test noise-1.4 {gamma that is not a number} -body {
    fails sampled_noise 358.15 1e-12 0.97 2.4e-12 120e-6 200e-6 150e-6 {}
} -result {error: gamma is "", not a finite number}

# Give the noise factor of a device with gm 120 uS whose drain noise is 4kT 0.8 gm at 300 K
test gamma-1.1 {noise factor of a known density} {
    relative [noise_factor [expr {4 * 1.380649e-23 * 300 * 0.8 * 120e-6}] 120e-6 300] 0.8 1e-12
} ok
test gamma-1.2 {twice the gm halves the factor} {
    relative [noise_factor [expr {4 * 1.380649e-23 * 300 * 0.8 * 120e-6}] 240e-6 300] 0.4 1e-12
} ok
test gamma-1.3 {zero gm} -body {
    fails noise_factor 1e-24 0 300
} -result {error: gm is 0, not a positive number}
test gamma-1.4 {density that is not a number} -body {
    fails noise_factor 1e-24V 120e-6 300
} -result {error: drain_noise is "1e-24V", not a finite number}

# Score model errors against transistor errors
test agreement-1.1 {large transistor error scales by 0.3 of itself} {
    relative [agreement 1.2 1.0] [expr {0.2 / 0.3}] 1e-12
} ok
test agreement-1.2 {the other order scales by 0.3 of the larger figure} {
    relative [agreement 1.0 1.2] [expr {0.2 / 0.36}] 1e-12
} ok
test agreement-1.3 {small transistor error scales by the 0.1 mV floor} {
    relative [agreement 0.045 0.05] 0.05 1e-9
} ok
test agreement-1.4 {model error that is not a number} -body {
    fails agreement nan 0.05
} -result {error: model is "nan", not a finite number}

# Remove the private folder
file delete -force $work
cleanupTests
