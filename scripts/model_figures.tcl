# Model parameters from transistor runs

# Read column files
source [file join [file dirname [info script]] columns.tcl]

# Keep the helpers apart from the bench's own procs
namespace eval ::model_figures {}

# Check a number
proc ::model_figures::number {name value} {
    # Test for NaN and infinity by name, as arithmetic on NaN raises its own error
    if {![string is double -strict $value] || [regexp -nocase {(nan|inf)} $value] || !(abs($value) < 1e300)} {
        error "$name is \"$value\", not a finite number"
    }
    return $value
}

# Print a time or a level in a message
proc ::model_figures::shown {value} {
    format %.9g $value
}

# Check a positive number
proc ::model_figures::positive {name value} {
    number $name $value
    if {!($value > 0)} {error "$name is $value, not a positive number"}
    return $value
}

# Check that time or frequency never falls
proc ::model_figures::ordered {path name values {least 2}} {
    if {[llength $values] < $least} {error "$path holds [llength $values] samples, fewer than $least"}
    set previous [lindex $values 0]
    foreach value $values {
        if {$value < $previous} {error "$path: $name goes back from $previous to $value"}
        set previous $value
    }
}

# Read a column at one time
proc ::model_figures::value_at {path times values time} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$time < $first} {error "$path starts at $first s, after [shown $time] s"}
    # Accept a rounding past the last sample, as a bench that stops at the read-out time leaves one
    if {$time > $last} {
        if {$time - $last > 1e-9 * ($last - $first)} {error "$path ends at $last s, before [shown $time] s"}
        return [lindex $values end]
    }
    set index [lsearch -sorted -real -bisect $times $time]
    set start [lindex $times $index]
    if {$start == $time || $index == [llength $times] - 1} {return [lindex $values $index]}
    set end [lindex $times $index+1]
    set value [lindex $values $index]
    return [expr {$value + ([lindex $values $index+1] - $value) * ($time - $start) / ($end - $start)}]
}

# List the crossings of a level in one direction
# A sample exactly on the level counts as above it.
proc ::model_figures::crossings {times values level direction} {
    set rising [expr {$direction eq "rise"}]
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    set previous_above [expr {$previous_value >= $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set above [expr {$value >= $level}]
        if {$above != $previous_above && $above == $rising} {
            lappend found [expr {$previous_time + ($time - $previous_time) * ($level - $previous_value) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
        set previous_above $above
    }
    return $found
}

# Fit a least-squares line, returning its slope and intercept
proc ::model_figures::line {what inputs outputs} {
    set count [llength $inputs]
    set mean_input [expr {[tcl::mathop::+ 0.0 {*}$inputs] / $count}]
    set mean_output [expr {[tcl::mathop::+ 0.0 {*}$outputs] / $count}]
    set spread 0.0
    set product 0.0
    foreach input $inputs output $outputs {
        set spread [expr {$spread + ($input - $mean_input) ** 2}]
        set product [expr {$product + ($input - $mean_input) * ($output - $mean_output)}]
    }
    if {!($spread > 0)} {error "the $count points of $what do not determine a line"}
    set slope [expr {$product / $spread}]
    return [list $slope [expr {$mean_output - $slope * $mean_input}]]
}

# Measure the clock generator's hold phase
proc clock_timing {path vdd} {
    ::model_figures::positive vdd $vdd
    set table [read_columns $path {time clk phi1 phi2}]
    set times [dict get $table time]
    ::model_figures::ordered $path time $times
    set clocks [dict get $table clk]
    set phi1s [dict get $table phi1]
    set phi2s [dict get $table phi2]
    set half [expr {$vdd / 2.0}]

    # Reject overlapping phases
    foreach time $times phi1 $phi1s phi2 $phi2s {
        if {$phi1 > $half && $phi2 > $half} {
            error "$path: phi1 and phi2 are both above vdd/2 at $time s, so the phases overlap"
        }
    }

    # Take the last whole period, between the last two clock falls
    set falls [::model_figures::crossings $times $clocks $half fall]
    if {[llength $falls] < 2} {
        error "$path holds [llength $falls] clock falls, fewer than two, so it has no whole clock period"
    }
    set fall [lindex $falls end-1]
    set next_fall [lindex $falls end]
    set rise {}
    foreach time [::model_figures::crossings $times $clocks $half rise] {
        if {$time > $fall} {set rise $time; break}
    }
    if {$rise eq "" || $rise >= $next_fall} {
        error "$path: the clock does not rise between its falls at [::model_figures::shown $fall] s and [::model_figures::shown $next_fall] s"
    }

    # Find phi2's rise in the low clock phase
    if {[::model_figures::value_at $path $times $phi2s $fall] > $half} {
        error "$path: phi2 is already high when the clock falls at [::model_figures::shown $fall] s, so the phases are swapped"
    }
    set phi2_rise {}
    foreach time [::model_figures::crossings $times $phi2s $half rise] {
        if {$time >= $fall} {set phi2_rise $time; break}
    }
    if {$phi2_rise eq "" || $phi2_rise > $rise} {
        error "$path: phi2 does not rise between the clock's fall at [::model_figures::shown $fall] s and its rise at [::model_figures::shown $rise] s, so the phases are swapped"
    }

    # Check phi1 in the high clock phase
    set middle [expr {($rise + $next_fall) / 2}]
    if {!([::model_figures::value_at $path $times $phi1s $middle] > $half)} {
        error "$path: phi1 is not high at [::model_figures::shown $middle] s, in the middle of the high clock phase, so the phases are swapped"
    }
    return [dict create hold_delay [expr {$phi2_rise - $fall}] hold_time [expr {$rise - $phi2_rise}] \
        period [expr {$next_fall - $fall}]]
}

# Measure the hold network's response to a step
proc step_figures {path start step hold cut long {handover 0}} {
    foreach name {start step} {::model_figures::number $name [set $name]}
    foreach name {hold cut long} {::model_figures::positive $name [set $name]}
    if {$step == 0} {error "step is 0 V"}
    if {$long <= max($hold, $cut)} {error "long $long s does not follow hold $hold s and cut $cut s"}
    set table [read_columns $path {time output}]
    set times [dict get $table time]
    ::model_figures::ordered $path time $times
    set outputs [dict get $table output]

    # Check the span, with the same rounding allowance as each read-out
    set last [lindex $times end]
    if {$start + $long - $last > 1e-9 * ($last - [lindex $times 0])} {
        error "$path ends at $last s, before the long read-out at [::model_figures::shown [expr {$start + $long}]] s"
    }

    # Take the last sample before the step
    set before [lsearch -sorted -real -bisect $times $start]
    while {$before >= 0 && [lindex $times $before] >= $start} {incr before -1}
    if {$before < 0} {error "$path starts at [lindex $times 0] s, so the output before the step at $start s is missing"}
    set initial [lindex $outputs $before]

    # Read the output at the three times
    foreach name {hold cut long} {
        set volts($name) [::model_figures::value_at $path $times $outputs [expr {$start + [set $name]}]]
    }

    # Check that the output follows the step
    set moved [expr {$volts(long) - $initial}]
    if {abs($moved - $step) > 0.02 * abs($step)} {
        error [format "%s: the output moves by %.6g V, not within 2%% of the step of %.6g V, so it does not follow the step (swapped clock phases or an open loop)" \
            $path $moved $step]
    }

    # Time the slewing segment, from 10% of the step to 50% or to the hand-over
    # Both levels count from the output before the step, which a flip-around hold may leave at once.
    # With a hand-over, the segment ends where the step left to go equals it, so that the rate is
    # the mean over the part of the step that a piecewise model slews.
    ::model_figures::number handover $handover
    set end_share 0.5
    if {$handover != 0} {
        if {!($handover > 0 && $handover < 0.9 * abs($step))} {
            error "the hand-over of $handover V leaves no slewing segment in a step of $step V"
        }
        set end_share [expr {1.0 - $handover / abs($step)}]
    }
    set direction [expr {$step > 0 ? "rise" : "fall"}]
    set after_times [lrange $times $before end]
    set after_outputs [lrange $outputs $before end]
    foreach share [list 0.1 $end_share] {
        set level [expr {$initial + $share * $step}]
        set found [::model_figures::crossings $after_times $after_outputs $level $direction]
        if {![llength $found]} {error [format "%s: the output never crosses %.4g%% of the step after %s s" $path [expr {100 * $share}] $start]}
        set crossing($share) [lindex $found 0]
    }
    if {!($crossing($end_share) > $crossing(0.1))} {
        error [format "%s: the output crosses 10%% and %.4g%% of the step at once" $path [expr {100 * $end_share}]]
    }
    set slew_rate [expr {($end_share - 0.1) * abs($step) / ($crossing($end_share) - $crossing(0.1))}]

    # Fit the settling error's logarithm against time, from 10% down to 0.1% of the step
    set final $volts(long)
    set upper [expr {0.1 * abs($step)}]
    set lower [expr {1e-3 * abs($step)}]
    set fit_times {}
    set logarithms {}
    foreach time $after_times output $after_outputs {
        if {$time <= $start || $time > $start + $long} continue
        set distance [expr {abs($output - $final)}]
        if {$distance >= $lower && $distance <= $upper} {
            lappend fit_times [expr {$time - $start}]
            lappend logarithms [expr {log($distance)}]
        }
    }
    if {[llength $fit_times] < 5} {
        error [format "%s: %d samples settle between %.4g V and %.4g V of the final value, fewer than 5 for the time constant" \
            $path [llength $fit_times] $upper $lower]
    }
    set slope [lindex [::model_figures::line "the settling error" $fit_times $logarithms] 0]
    if {!($slope < 0)} {error "$path: the settling error does not fall"}

    return [dict create hold_volts $volts(hold) cut_volts $volts(cut) long_volts $volts(long) \
        error_mv [expr {1000 * abs($volts(hold) - $final)}] cut_error_mv [expr {1000 * abs($volts(cut) - $final)}] \
        slew_rate $slew_rate time_constant [expr {-1.0 / $slope}]]
}

# Measure the OTA's transfer from its differential input to its output current
proc transfer_fit {path} {
    set table [read_columns $path {input current}]
    set pairs [lsort -real -index 0 [lmap input [dict get $table input] current [dict get $table current] {
        list $input $current
    }]]
    set count [llength $pairs]
    if {$count < 3} {error "$path holds $count samples, fewer than 3"}

    # Fit gm within 5 mV of zero
    set inputs {}
    set currents {}
    foreach pair $pairs {
        lassign $pair input current
        if {abs($input) <= 5e-3} {lappend inputs $input; lappend currents $current}
    }
    if {[llength $inputs] < 3} {error "$path holds [llength $inputs] samples within 5 mV of zero, fewer than 3"}
    set gm [lindex [::model_figures::line "the gm fit" $inputs $currents] 0]
    if {!($gm > 0)} {error [format "%s: gm is %.6g S, not positive, so the inputs are swapped" $path $gm]}

    # Take the end currents
    set lowest [lindex $pairs 0 0]
    set highest [lindex $pairs end 0]
    set current_high [lindex $pairs end 1]
    set current_low [expr {-[lindex $pairs 0 1]}]
    if {!($current_high > 0)} {error [format "%s: the current at the largest input is %.6g A, not positive" $path $current_high]}
    if {!($current_low > 0)} {error [format "%s: the current at the smallest input is %.6g A, not negative" $path [expr {-$current_low}]]}

    # Check that both ends of the sweep are flat
    set span [expr {$highest - $lowest}]
    foreach end {high low} {
        set inputs {}
        set currents {}
        foreach pair $pairs {
            lassign $pair input current
            if {$end eq "high" ? $input >= $highest - 0.05 * $span : $input <= $lowest + 0.05 * $span} {
                lappend inputs $input
                lappend currents $current
            }
        }
        if {[llength $inputs] < 2} {error "$path holds [llength $inputs] samples in the last 5% of the sweep at its $end end, fewer than 2"}
        set slope [lindex [::model_figures::line "the $end end" $inputs $currents] 0]
        if {abs($slope) > 0.02 * $gm} {
            error [format "%s: the slope over the last 5%% of the sweep at its %s end is %.3g%% of gm, over 2%%, so the sweep does not reach the full tail current" \
                $path $end [expr {100 * $slope / $gm}]]
        }
    }

    # Take the smaller side as the worst
    return [dict create gm $gm current_high $current_high current_low $current_low \
        linear_range [expr {min($current_high, $current_low) / $gm}]]
}

# Fit two poles to the OTA's open-loop gain
proc open_loop_fit {path feedback} {
    ::model_figures::positive feedback $feedback
    if {$feedback > 1} {error "feedback is $feedback, more than 1"}
    set table [read_columns $path {frequency gain_db gain_deg}]
    set frequencies [dict get $table frequency]
    ::model_figures::ordered $path frequency $frequencies
    set gains [dict get $table gain_db]
    set phases [dict get $table gain_deg]
    set pi [expr {acos(-1)}]

    # Take the DC gain at the top of the flat start
    # The top is the largest gain at or below 1 kHz. Leakage on the floating input nodes brings a
    # high-pass corner near 100 Hz at ff_hot, which lowers the first points and leads their phase.
    set first [lindex $frequencies 0]
    if {!($first > 0)} {error "$path starts at $first Hz, not a positive frequency"}
    if {$first > 1e3} {error "$path starts at $first Hz, above 1 kHz, so the sweep starts above the first pole"}
    set top 0
    for {set index 1} {$index < [llength $frequencies] && [lindex $frequencies $index] <= 1e3} {incr index} {
        if {[lindex $gains $index] > [lindex $gains $top]} {set top $index}
    }
    if {$top + 1 >= [llength $gains]} {error "$path ends at its largest gain"}
    if {abs([lindex $gains $top] - [lindex $gains $top+1]) > 0.1} {
        error "$path: the gain moves from [lindex $gains $top] dB to [lindex $gains $top+1] dB over the step after its top, more than 0.1 dB, so the sweep starts above the first pole"
    }
    set dc_gain [expr {10 ** ([lindex $gains $top] / 20.0)}]

    # Normalise the phase to a lag from the nearest multiple of 180 degrees at the top
    set top_phase [lindex $phases $top]
    set turns [expr {round($top_phase / 180.0)}]
    if {abs($top_phase - 180 * $turns) > 10} {
        error "$path: the phase at the top of the gain is $top_phase degrees, not within 10 degrees of a multiple of 180"
    }
    set lags [lmap phase $phases {expr {180 * $turns - $phase}}]

    # Find the crossover on log frequency
    set loop [expr {20 * log10($feedback)}]
    set crossover {}
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set above [expr {[lindex $gains $index-1] + $loop}]
        set below [expr {[lindex $gains $index] + $loop}]
        if {$above >= 0 && $below < 0} {
            set share [expr {$above / ($above - $below)}]
            set low [lindex $frequencies $index-1]
            set crossover [expr {$low * ([lindex $frequencies $index] / $low) ** $share}]
            set lag [expr {[lindex $lags $index-1] + $share * ([lindex $lags $index] - [lindex $lags $index-1])}]
            break
        }
    }
    if {$crossover eq ""} {error "$path: the loop gain with feedback $feedback never falls through 0 dB"}
    if {!($lag > 90 && $lag < 180)} {
        error [format "%s: the lag at the crossover of %.6g Hz is %.4f degrees, not between 90 and 180" $path $crossover $lag]
    }

    # Iterate the two poles from the magnitude and the lag at crossover
    # Each ratio is the crossover over one pole. The loop gain a0 feedback equals the product of
    # both poles' magnitudes there, and the lag their sum of angles.
    set loop_dc [expr {$dc_gain * $feedback}]
    set lag_radians [expr {$lag * $pi / 180}]
    set ratio1 0.0
    set ratio2 0.0
    set converged 0
    for {set step 0} {$step < 100 && !$converged} {incr step} {
        set square [expr {$loop_dc ** 2 / (1 + $ratio2 ** 2) - 1}]
        if {!($square > 0)} {error "$path: the loop gain $loop_dc cannot reach the crossover through two poles"}
        set next1 [expr {sqrt($square)}]
        set angle [expr {$lag_radians - atan($next1)}]
        if {!($angle > 0 && $angle < $pi / 2)} {
            error [format "%s: the lag of %.4f degrees leaves no second pole beside a first at %.6g times below crossover" $path $lag $next1]
        }
        set next2 [expr {tan($angle)}]
        set converged [expr {abs($next1 - $ratio1) < 1e-9 * $next1 && abs($next2 - $ratio2) < 1e-9 * $next2}]
        set ratio1 $next1
        set ratio2 $next2
    }
    if {!$converged} {error "$path: the two-pole fit does not converge in 100 steps"}
    return [dict create dc_gain $dc_gain pole1_hz [expr {$crossover / $ratio1}] pole2_hz [expr {$crossover / $ratio2}] \
        crossover_hz $crossover lag_deg $lag]
}

# Reduce the hold network's capacitances
proc network_figures {cs cin cout cload} {
    foreach name {cs cin cout cload} {::model_figures::positive $name [set $name]}
    set series [expr {$cs * $cin / ($cs + $cin)}]
    return [dict create feedback [expr {$cs / ($cs + $cin)}] load [expr {$cload + $cout + $series}]]
}

# Give the channel noise factor from a drain noise density in A^2/Hz
proc noise_factor {drain_noise gm temperature} {
    foreach name {drain_noise gm temperature} {::model_figures::positive $name [set $name]}
    set boltzmann 1.380649e-23
    return [expr {$drain_noise / (4 * $boltzmann * $temperature * $gm)}]
}

# Give the sampled noise in V rms
proc sampled_noise {temperature cs feedback load gm1 gm2 gm3 gamma} {
    foreach name {temperature cs feedback load gm1 gm2 gm3 gamma} {::model_figures::positive $name [set $name]}
    set boltzmann 1.380649e-23
    set factor [expr {1 + double($gm2) / $gm1 + double($gm3) / $gm1}]
    return [expr {sqrt(2 * $boltzmann * $temperature * (1.0 / $cs + $factor * $gamma / ($feedback * $load)))}]
}

# Score the model's end-of-hold error against the transistors'
# The floor of 0.1 mV keeps a tiny transistor error from asking for a tiny difference.
proc agreement {model transistor} {
    ::model_figures::number model $model
    ::model_figures::number transistor $transistor
    return [expr {abs($model - $transistor) / max(0.1, 0.3 * abs($transistor))}]
}
