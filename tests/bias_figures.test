# Tests of the bias figures
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error body} {*}$argv

# Find the script and a private folder
set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts bias_figures.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bias_figures_test_[pid]]
file mkdir $work
unset -nocomplain env(SIGNOFF_DIR)

# Name the two clock periods
set slow_period 5e-6
set fast_period 500e-9

# Give the responses, in final currents against periods since enable
# Each is a pair: the current, and its integral from enable
proc exponential {tau} {
    list [list u "1 - exp(-\$u / $tau)"] \
        [list u "\$u - $tau * (1 - exp(-\$u / $tau))"]
}
proc ringing {alpha omega} {
    set norm [expr {$alpha ** 2 + $omega ** 2}]
    list [list u "1 - exp(-$alpha * \$u) * (cos($omega * \$u) + $alpha / $omega * sin($omega * \$u))"] \
        [list u "\$u - (exp(-$alpha * \$u) * ($omega * sin($omega * \$u) - $alpha * cos($omega * \$u)) + $alpha) / $norm
            - $alpha / $omega * ($omega - exp(-$alpha * \$u) * ($alpha * sin($omega * \$u) + $omega * cos($omega * \$u))) / $norm"]
}
proc evaluate {expression u} {
    lassign $expression argument body
    return [expr $body]
}

# Average a response over periods, from its integral
proc average {response first last} {
    set integral [lindex $response 1]
    expr {([evaluate $integral $last] - [evaluate $integral $first]) / ($last - $first)}
}

# Average a start-up with a step of the given size at period 70
proc average_stepped {response step first last} {
    lassign $step stepping size
    set value [average $response $first $last]
    if {$first >= 70} {set value [expr {$value + $size * [average $stepping [expr {$first - 70}] [expr {$last - 70}]]}]}
    return $value
}

# Work out the figures a response should give
proc expected {response {step {}}} {
    if {$step eq ""} {set step $::step_default}
    set final [average $response 60 70]
    set largest $final
    for {set index 0} {$index < 70} {incr index} {
        set largest [expr {max($largest, [average $response $index [expr {$index + 1}]])}]
    }
    set stepped [average_stepped $response $step 85 95]
    set step_largest $stepped
    for {set index 70} {$index < 95} {incr index} {
        set step_largest [expr {max($step_largest, [average_stepped $response $step $index [expr {$index + 1}]])}]
    }
    dict create final $final \
        early [expr {100 * ([average $response 30 40] - $final) / $final}] \
        error [expr {100 * abs([average $response 50 51] - $final) / $final}] \
        overshoot [expr {100 * ($largest - $final) / $final}] \
        step [expr {100 * ($stepped - $final) / $final}] \
        step_overshoot [expr {100 * ($step_largest - $stepped) / ($stepped - $final)}]
}

# Write a file as given
proc write {name text} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Write a trace as wrdata does, dead before enable, on uneven time steps, with a step at period 70
proc trace {name response final period {span 95} {knots {}} {gap {0 0}} {step {}} {step_at 70}} {
    if {$step eq ""} {set step $::step_default}
    lassign $step stepping size
    set enable [expr {2.5 * $period}]
    set text [format "%-16s%-16s%-16s%-16s%-16s%-16s%-16s%-16s%-16s%-16s%-16s\n" \
        " time" current period enable step run timer supply probe charge reference]
    # Size the probe's charge so that 29.25 f Cref vref is the nominal final current at 0.4 V
    set charge [expr {abs($final) * $period / 29.25}]
    set phases {}
    # Place 150 points a period, crowded at its start and off its edges
    for {set index 0} {$index < 150} {incr index} {lappend phases [expr {(($index + 0.37) / 150) ** 1.5}]}
    set points {-2.5 -2.0 -1.0 0.0}
    for {set index 0} {$index < ceil($span)} {incr index} {
        foreach phase $phases {
            set u [expr {$index + $phase}]
            # Leave the gap to the knots alone
            if {$u < $span && ($u <= [lindex $gap 0] || $u >= [lindex $gap 1])} {lappend points $u}
        }
    }
    if {$span > 70} {lappend points 70.0}
    lappend points $span {*}$knots
    foreach u [lsort -real -unique $points] {
        set current [expr {$u > 0 ? [evaluate [lindex $response 0] $u] : 0.0}]
        if {$u > 70} {set current [expr {$current + $size * [evaluate [lindex $stepping 0] [expr {$u - 70}]]}]}
        # Hand over at period 21.5, and charge the probe by period -2
        set run [expr {$u > 0 && $u <= 21.5 ? 1.2 : 0.0}]
        set timer [expr {$u > 21.5 ? 1.2 : 0.0}]
        set probe [expr {$u >= -2.0 ? 0.4 : 0.0}]
        append text [format " %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e \n" \
            [expr {$enable + $u * $period}] [expr {$final * $current}] $period $enable \
            [expr {$enable + $step_at * $period}] $run $timer 1.2 $probe $charge 0.4]
    }
    return [write $name $text]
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

# Collect the printed figures
proc figures {args} {
    lassign [run {*}$args] code output
    if {$code != 0} {return [dict create status "exit $code: $output"]}
    set result [dict create status ok]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set result $name $value}
    }
    return $result
}

# Compare a figure with its expected value
proc near {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {return ok}
    return "$value is not within $tolerance of $expected"
}

# Describe a void run, one Error line and a non-zero exit
proc void {args} {
    lassign [run {*}$args] code output
    if {$code != 0 && [regexp {^Error: [^\n]+$} $output]} {return "void: $output"}
    return "not void, exit $code: $output"
}

# Step the reference by 5% with a time constant of 3 periods, unless a test says otherwise
set step_default [list [exponential 3.0] 0.05]

# Pair an exponential start at 200 kS/s with a ringing start at 2 MS/s
# A time constant of 8 periods would fail the settling rule (1.3% in periods 30 to 40), so take 7
set slow [exponential 7.0]
set fast [ringing 0.25 [expr {2 * acos(-1) / 16}]]
set slow_expected [expected $slow]
set fast_expected [expected $fast]
set slow_file [trace slow.dat $slow 1.6e-6 $slow_period]
set fast_file [trace fast.dat $fast 16.3e-6 $fast_period]
set pair [figures $slow_file $fast_file]
set swapped [figures $fast_file $slow_file]

test bias-1.1 {pair runs clean} {
    dict get $pair status
} ok
test bias-1.2 {exponential start gives its error at period 50} {
    near [dict get $pair error_200k_pct] [dict get $slow_expected error] 0.002
} ok
test bias-1.3 {expected error at period 50 is a real test} {
    near [dict get $slow_expected error] 0.065 0.01
} ok
test bias-1.4 {exponential start barely overshoots} {
    near [dict get $pair overshoot_200k_pct] [dict get $slow_expected overshoot] 0.0002
} ok
test bias-1.5 {exponential start settles at its final current} {
    near [dict get $pair final_200k_ua] [expr {1.6 * [dict get $slow_expected final]}] 0.0001
} ok
test bias-1.6 {ringing start gives its overshoot} {
    near [dict get $pair overshoot_2m_pct] [dict get $fast_expected overshoot] 0.002
} ok
test bias-1.7 {expected overshoot is a real test} {
    near [dict get $fast_expected overshoot] 13.1 0.5
} ok
test bias-1.8 {ringing start gives its error at period 50} {
    near [dict get $pair error_2m_pct] [dict get $fast_expected error] 0.002
} ok
test bias-1.9 {ringing start settles at its final current} {
    near [dict get $pair final_2m_ua] [expr {16.3 * [dict get $fast_expected final]}] 0.001
} ok
test bias-1.10 {ratio is the 2 MS/s current over the 200 kS/s current} {
    near [dict get $pair ratio] [expr {16.3 / 1.6 * [dict get $fast_expected final] / [dict get $slow_expected final]}] 0.0001
} ok
test bias-1.11 {swapped files give the inverse ratio} {
    near [dict get $swapped ratio] [expr {1 / [dict get $pair ratio]}] 0.00002
} ok
test bias-1.12 {swapped files swap the overshoots} {
    list [dict get $swapped overshoot_200k_pct] [dict get $swapped overshoot_2m_pct]
} [list [dict get $pair overshoot_2m_pct] [dict get $pair overshoot_200k_pct]]

test bias-1.13 {exponential start gives its signed error over periods 30 to 40} {
    near [dict get $pair early_200k_pct] [dict get $slow_expected early] 0.0005
} ok
test bias-1.14 {expected error over periods 30 to 40 is a real test, below the final} {
    near [dict get $slow_expected early] -0.73 0.01
} ok
test bias-1.15 {ringing start gives its signed error over periods 30 to 40} {
    near [dict get $pair early_2m_pct] [dict get $fast_expected early] 0.0005
} ok
test bias-1.16 {swapped files swap the errors over periods 30 to 40} {
    list [dict get $swapped early_200k_pct] [dict get $swapped early_2m_pct]
} [list [dict get $pair early_2m_pct] [dict get $pair early_200k_pct]]

# Place a bump of 5% in period 50 alone, on a flat current
test bias-2.1 {bump in period 50 gives its error, and no other period does} -body {
    set flat [list {u 1.0} {u $u}]
    set bump [list {u {1.0 + 0.2 * max(0.0, 1 - abs($u - 50.5) / 0.25)}} {}]
    set file [trace bump.dat $bump 1.6e-6 $slow_period 95 {50.25 50.5 50.75}]
    set result [figures $file [trace flat.dat $flat 16e-6 $fast_period]]
    list [near [dict get $result error_200k_pct] 5.0 0.001] [near [dict get $result overshoot_200k_pct] 5.0 0.001] \
        [near [dict get $result error_2m_pct] 0 0.0001] [near [dict get $result overshoot_2m_pct] 0 0.0001]
} -result {ok ok ok ok}

# Ramp up and down across the edges of period 50, sampled only at the corners
test bias-2.2 {coarse steps across the period edges are interpolated} -body {
    set ramp [list {u {1.0 + 0.1 * max(0.0, min(1.0, ($u - 49.6) / 0.8, (51.4 - $u) / 0.8))}} {}]
    set file [trace ramp.dat $ramp 1.6e-6 $slow_period 95 {49.6 50.4 50.6 51.4} {49.6 51.4}]
    set result [figures $file $fast_file]
    list [near [dict get $result error_200k_pct] 8.0 0.001] [near [dict get $result overshoot_200k_pct] 8.0 0.001]
} -result {ok ok}

# Void a start-up that still moves
test bias-3.1 {slow start with a time constant of 30 periods is void} -body {
    void [trace creep.dat [exponential 30.0] 1.6e-6 $slow_period] $fast_file
} -match glob -result {void: Error: *periods 30 to 40 differ from the final current by *}
test bias-3.2 {step of 3% in period 68 is void by the single-period rule} -body {
    set step [list {u {$u < 68 ? 1.0 : 1.03}} {}]
    void $slow_file [trace step.dat $step 16e-6 $fast_period 95 {67.9999 68.0}]
} -match glob -result {void: Error: *period 6? differs from the final current by *}
test bias-3.3 {file that stops in period 69 is void} -body {
    void [trace stopped.dat $slow 1.6e-6 $slow_period 69.5] $fast_file
} -match glob -result {void: Error: * stops at period 69.50, before period 95}
test bias-3.4 {file that stops in period 94 is void} -body {
    void $slow_file [trace stopped_step.dat $fast 16.3e-6 $fast_period 94.5]
} -match glob -result {void: Error: * stops at period 94.50, before period 95}

# Give a ringing step at 2 MS/s and the default exponential one at 200 kS/s
set ringing_step [list [ringing 0.3 [expr {2 * acos(-1) / 10}]] 0.05]
set ringing_expected [expected $fast $ringing_step]
set ringing_file [trace ringing_step.dat $fast 16.3e-6 $fast_period 95 {} {0 0} $ringing_step]
set stepped [figures $slow_file $ringing_file]
set stepped_swapped [figures $ringing_file $slow_file]

test bias-5.1 {stepped pair runs clean} {
    dict get $stepped status
} ok
test bias-5.2 {ringing step gives its overshoot in per cent of the step} {
    near [dict get $stepped step_overshoot_2m_pct] [dict get $ringing_expected step_overshoot] 0.01
} ok
test bias-5.3 {expected step overshoot is a real test} {
    near [dict get $ringing_expected step_overshoot] 20.6 1.0
} ok
test bias-5.4 {exponential step barely overshoots} {
    near [dict get $stepped step_overshoot_200k_pct] [dict get $slow_expected step_overshoot] 0.01
} ok
test bias-5.5 {expected exponential overshoot is small} {
    expr {[dict get $slow_expected step_overshoot] >= 0 && [dict get $slow_expected step_overshoot] < 1}
} 1
test bias-5.6 {step size is printed in per cent of the final current} {
    list [near [dict get $stepped step_200k_pct] [dict get $slow_expected step] 0.001] \
        [near [dict get $stepped step_2m_pct] [dict get $ringing_expected step] 0.001]
} {ok ok}
test bias-5.7 {swapped files swap the step overshoots} {
    list [dict get $stepped_swapped step_overshoot_200k_pct] [dict get $stepped_swapped step_overshoot_2m_pct]
} [list [dict get $stepped step_overshoot_2m_pct] [dict get $stepped step_overshoot_200k_pct]]
test bias-5.8 {start-up figures ignore the step} {
    list [near [dict get $stepped overshoot_2m_pct] [dict get $fast_expected overshoot] 0.002] \
        [near [dict get $stepped error_2m_pct] [dict get $fast_expected error] 0.002]
} {ok ok}

# Void a step that is too small, of the wrong sign, unsettled or misplaced
test bias-6.1 {step of 2% is void} -body {
    void [trace small_step.dat $slow 1.6e-6 $slow_period 95 {} {0 0} [list [exponential 3.0] 0.02]] $fast_file
} -match glob -result {void: Error: *moves the current by 2.0*%, not by 4 to 6%}
test bias-6.2 {falling step is void} -body {
    void $slow_file [trace falling_step.dat $fast 16.3e-6 $fast_period 95 {} {0 0} [list [exponential 3.0] -0.05]]
} -match glob -result {void: Error: *moves the current by -4.99*%, not by 4 to 6%}
test bias-6.3 {step with a time constant of 8 periods has not settled} -body {
    void [trace slow_step.dat $slow 1.6e-6 $slow_period 95 {} {0 0} [list [exponential 8.0] 0.05]] $fast_file
} -match glob -result {void: Error: *periods 80 to 85 differ from the stepped current by *% of the step, so the loop still moves}
test bias-6.4 {step at period 71 is void} -body {
    void [trace late_step.dat $slow 1.6e-6 $slow_period 95 {} {0 0} {} 71] $fast_file
} -match glob -result {void: Error: *steps the reference at period 71.0000, not at period 70}

# Read the stepped current from the last ten periods of a longer run
test bias-7.1 {slow step settles in a run of 115 periods} -body {
    set slow_step [list [exponential 8.0] 0.05]
    set file [trace long_step.dat $slow 1.6e-6 $slow_period 115 {} {0 0} $slow_step]
    set result [figures $file $fast_file]
    set stepped [expr {[average_stepped $slow $slow_step 105 115] / [average $slow 60 70] - 1}]
    list [dict get $result status] [near [dict get $result step_200k_pct] [expr {100 * $stepped}] 0.001] \
        [expr {[dict get $result step_overshoot_200k_pct] < 1}]
} -result {ok ok 1}
test bias-7.2 {same slow step is void when the run stops at period 95} -body {
    void [trace short_step.dat $slow 1.6e-6 $slow_period 95 {} {0 0} [list [exponential 8.0] 0.05]] $fast_file
} -match glob -result {void: Error: *periods 80 to 85 differ from the stepped current by *}

# Read the committed cases, which tests/cases/bias/make_cases.tcl writes
set cases [file join $root tests cases bias]
set normal_slow [file join $cases normal_200k.txt]
set normal_fast [file join $cases normal_2m.txt]
set normal [figures $normal_slow $normal_fast]

test bias-8.1 {clean cases run clean} {
    dict get $normal status
} ok
test bias-8.2 {hand-over is the first fall of run through half the supply} {
    list [near [dict get $normal handover_200k_periods] 21.5 0.001] [near [dict get $normal handover_2m_periods] 22.5 0.001]
} {ok ok}
test bias-8.3 {clock-edge spikes leave no ripple} {
    list [near [dict get $normal ripple_200k_pct] 0 0.0001] [near [dict get $normal ripple_2m_pct] 0 0.0001]
} {ok ok}
test bias-8.4 {scale is the final current over 29.25 f Cref vref} {
    list [near [dict get $normal scale_200k] 1.03 0.0001] [near [dict get $normal scale_2m] 1.02 0.0001]
} {ok ok}

# Void a missing or late hand-over, and a timer short of the supply
test bias-8.5 {run that never hands over is void} -body {
    void [file join $cases never_hands_over_200k.txt] $normal_fast
} -match glob -result {void: Error: *never_hands_over_200k.txt: run never falls through half the supply, so the start-up never hands over to the main loop}
test bias-8.6 {hand-over at period 31 is void} -body {
    void $normal_slow [file join $cases late_handover_2m.txt]
} -match glob -result {void: Error: *late_handover_2m.txt hands over at period 31.00, after period 30}
test bias-8.7 {timer that ends 80 mV short of the supply is void} -body {
    void [file join $cases timer_short_200k.txt] $normal_fast
} -match glob -result {void: Error: *timer_short_200k.txt ends with the timer at 1.1200 V, not within 0.05 V of the supply at 1.2000 V}

# Measure a sawtooth of 3% that rises through each period, beside the edge spikes
# Windows 1 to 19 without window 10 span 18 twentieths of the sawtooth, so the spread is 2.7%.
set rippled [figures $normal_slow [file join $cases ripple_2m.txt]]
test bias-9.1 {ripple above 1% does not void the run} {
    dict get $rippled status
} ok
test bias-9.2 {sawtooth of 3% gives a ripple of 2.7%} {
    near [dict get $rippled ripple_2m_pct] 2.7 0.005
} ok
test bias-9.3 {ripple leaves the other rate alone} {
    near [dict get $rippled ripple_200k_pct] 0 0.0001
} ok

# Void a final current far from 29.25 f Cref vref
test bias-10.1 {final current 25% above 29.25 f Cref vref is void} -body {
    void [file join $cases scale_high_200k.txt] $normal_fast
} -match glob -result {void: Error: *scale_high_200k.txt: the final current is 1.2500 times 29.25 f Cref vref with Cref *, not 0.8 to 1.2 times}
test bias-10.3 {final current 25% below 29.25 f Cref vref is void} -body {
    void [file join $cases scale_low_200k.txt] $normal_fast
} -match glob -result {void: Error: *scale_low_200k.txt: the final current is 0.7500 times 29.25 f Cref vref with Cref *, not 0.8 to 1.2 times}

# Check that the committed cases are what their writer writes
test bias-10.2 {case writer gives the committed cases} -body {
    set written [file join $work cases]
    exec [info nameofexecutable] [file join $cases make_cases.tcl] $written
    set differ {}
    set committed [lmap path [lsort [glob -directory $cases *.txt]] {file tail $path}]
    set fresh [lmap path [lsort [glob -directory $written *.txt]] {file tail $path}]
    if {$committed ne $fresh} {lappend differ "files $fresh against $committed"}
    foreach name $committed {
        set old [read [set handle [open [file join $cases $name]]]][close $handle]
        set new [read [set handle [open [file join $written $name]]]][close $handle]
        if {$old ne $new} {lappend differ $name}
    }
    set differ
} -result {}

# Void every broken input
test bias-4.1 {missing file} -body {
    void $slow_file [file join $work absent.dat]
} -match glob -result {void: Error: no file *absent.dat}
test bias-4.2 {empty file} -body {
    void [write empty.dat ""] $fast_file
} -match glob -result {void: Error: * is empty}
test bias-4.3 {garbled number} -body {
    set text [read [set handle [open $slow_file]]][close $handle]
    void [write garbled.dat [regsub {(\n \S+  )1\.} $text {\1l.}]] $fast_file
} -match glob -result {void: Error: * is not a number}
test bias-4.4 {file cut in the middle of a row} -body {
    set text [read [set handle [open $slow_file]]][close $handle]
    void [write cut.dat [string range $text 0 end-20]] $fast_file
} -match glob -result {void: Error: * ends in the middle of a row}
test bias-4.5 {missing column} -body {
    set text [read [set handle [open $fast_file]]][close $handle]
    void $slow_file [write renamed.dat [string map {current supply} $text]]
} -match glob -result {void: Error: * has no column current*}
test bias-4.6 {NaN current} -body {
    set text [read [set handle [open $slow_file]]][close $handle]
    set lines [split $text \n]
    lset lines 500 [lreplace [lindex $lines 500] 1 1 -nan]
    void [write nan.dat [join $lines \n]] $fast_file
} -match glob -result {void: Error: * line 501 holds -nan}
test bias-4.7 {period that changes is void} -body {
    set text [read [set handle [open $slow_file]]][close $handle]
    set lines [split $text \n]
    lset lines 900 [lreplace [lindex $lines 900] 2 2 5.1e-06]
    void [write changing.dat [join $lines \n]] $fast_file
} -match glob -result {void: Error: column period is not constant*}
test bias-4.8 {negative current, as from a source that sinks it} -body {
    void $slow_file [trace negative.dat $fast -16.3e-6 $fast_period]
} -match glob -result {void: Error: * has final current -1.63e-05 A, not a positive one}
test bias-4.9 {one file named} -body {
    void $slow_file
} -match glob -result {void: Error: usage: *}

# Remove the private folder
file delete -force $work
cleanupTests
