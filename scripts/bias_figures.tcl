#!/usr/bin/env tclsh
# Reduce the bias bench's supply currents

# Name the limits in per cent
set settle_limit 1.0

# Name the reference step's checks, its size in per cent of the current and its settling in per cent of the step
set step_low 4.0
set step_high 6.0
set step_settle_limit 10.0

# Name the periods: the start-up ends at period 70, and the step runs at least 25 periods
set last_period 70
set step_periods 25

# Read column files
source [file join [file dirname [info script]] columns.tcl]

# Load one file and check that it spans the start-up and the step
proc load {name} {
    set table [read_columns $name {time current period enable step}]
    set times [dict get $table time]
    if {[llength $times] < 2} {error "$name holds [llength $times] samples"}
    set period [constant $table period]
    set enable [constant $table enable]
    if {$period <= 0} {error "$name has period $period"}
    set slack [expr {1e-6 * $period}]
    if {[lindex $times 0] > $enable + $slack} {error "$name starts at [lindex $times 0] s, after enable at $enable s"}

    # Check that the step lands on the boundary of period 70
    set step [expr {([constant $table step] - $enable) / $period}]
    if {abs($step - $::last_period) > 1e-6} {
        error [format "%s steps the reference at period %.4f, not at period %d" $name $step $::last_period]
    }
    set end [expr {$::last_period + $::step_periods}]
    set reached [expr {([lindex $times end] - $enable) / $period}]
    if {$reached < $end - 1e-6} {error [format "%s stops at period %.2f, before period %d" $name $reached $end]}
    set last [expr {int(floor($reached + 1e-6))}]

    # Integrate the current by trapezoids
    set area 0.0
    set areas {}
    set previous_time [lindex $times 0]
    set previous_current [lindex [dict get $table current] 0]
    foreach time $times current [dict get $table current] {
        if {$time < $previous_time} {error "$name goes back in time at $time s"}
        set area [expr {$area + ($time - $previous_time) * ($current + $previous_current) / 2}]
        lappend areas $area
        set previous_time $time
        set previous_current $current
    }
    return [dict create name $name times $times currents [dict get $table current] areas $areas \
        period $period enable $enable last $last]
}

# Integrate the current up to one instant
proc area_at {trace time} {
    set times [dict get $trace times]
    set currents [dict get $trace currents]
    set index [expr {max(0, [lsearch -sorted -real -bisect $times $time])}]
    set start [lindex $times $index]
    set start_current [lindex $currents $index]
    # Interpolate inside the step, or hold the last current for a rounding past the end
    if {$index < [llength $times] - 1} {
        set end [lindex $times $index+1]
        set current [expr {$start_current + ([lindex $currents $index+1] - $start_current) * ($time - $start) / ($end - $start)}]
    } else {
        set current $start_current
    }
    return [expr {[lindex [dict get $trace areas] $index] + ($time - $start) * ($start_current + $current) / 2}]
}

# Average the current from the start of one period to the start of another
proc average {trace first last} {
    set start [expr {[dict get $trace enable] + $first * [dict get $trace period]}]
    set end [expr {[dict get $trace enable] + $last * [dict get $trace period]}]
    return [expr {([area_at $trace $end] - [area_at $trace $start]) / ($end - $start)}]
}

# Reduce one file to its final current, error and overshoot
proc reduce {name} {
    set trace [load $name]
    set final [average $trace 60 70]
    if {!($final > 0)} {error [format "%s has final current %.4g A, not a positive one" $name $final]}

    # Check that the current has settled
    set early [expr {100 * abs([average $trace 30 40] - $final) / $final}]
    if {$early > $::settle_limit} {
        error [format "%s: periods 30 to 40 differ from the final current by %.3f%%, so the bias still moves" $name $early]
    }
    for {set index 60} {$index < 70} {incr index} {
        set drift [expr {100 * abs([average $trace $index [expr {$index + 1}]] - $final) / $final}]
        if {$drift > $::settle_limit} {
            error [format "%s: period %d differs from the final current by %.3f%%" $name $index $drift]
        }
    }

    # Measure period 50 and the largest period
    set error [expr {100 * abs([average $trace 50 51] - $final) / $final}]
    set largest $final
    for {set index 0} {$index < 70} {incr index} {
        set largest [expr {max($largest, [average $trace $index [expr {$index + 1}]])}]
    }
    set overshoot [expr {100 * ($largest - $final) / $final}]

    # Measure the step from the settled current to the last ten whole periods
    set step_start $::last_period
    set step_end [dict get $trace last]
    set stepped [average $trace [expr {$step_end - 10}] $step_end]
    set size [expr {$stepped - $final}]
    set size_pct [expr {100 * $size / $final}]
    if {!($size_pct >= $::step_low && $size_pct <= $::step_high)} {
        error [format "%s: the reference step moves the current by %.3f%%, not by %g to %g%%" \
            $name $size_pct $::step_low $::step_high]
    }
    set early [expr {100 * abs([average $trace [expr {$step_end - 15}] [expr {$step_end - 10}]] - $stepped) / $size}]
    if {$early > $::step_settle_limit} {
        error [format "%s: periods %d to %d differ from the stepped current by %.2f%% of the step, so the loop still moves" \
            $name [expr {$step_end - 15}] [expr {$step_end - 10}] $early]
    }
    for {set index [expr {$step_end - 10}]} {$index < $step_end} {incr index} {
        set drift [expr {100 * abs([average $trace $index [expr {$index + 1}]] - $stepped) / $size}]
        if {$drift > $::step_settle_limit} {
            error [format "%s: period %d differs from the stepped current by %.2f%% of the step" $name $index $drift]
        }
    }

    # Take the largest period after the step
    set largest $stepped
    for {set index $step_start} {$index < $step_end} {incr index} {
        set largest [expr {max($largest, [average $trace $index [expr {$index + 1}]])}]
    }
    set step_overshoot [expr {100 * ($largest - $stepped) / $size}]
    return [dict create final $final error $error overshoot $overshoot \
        step $size_pct step_overshoot $step_overshoot stepped $stepped]
}

# Reduce both files and print the figures
proc main {argv} {
    if {[llength $argv] != 2} {error "usage: bias_figures.tcl FILE_200K FILE_2M"}
    lassign [lmap name $argv {reduce $name}] slow fast
    puts [format "error_200k_pct = %.4f" [dict get $slow error]]
    puts [format "error_2m_pct = %.4f" [dict get $fast error]]
    puts [format "overshoot_200k_pct = %.4f" [dict get $slow overshoot]]
    puts [format "overshoot_2m_pct = %.4f" [dict get $fast overshoot]]
    puts [format "ratio = %.5f" [expr {[dict get $fast final] / [dict get $slow final]}]]
    puts [format "final_200k_ua = %.5f" [expr {[dict get $slow final] * 1e6}]]
    puts [format "final_2m_ua = %.5f" [expr {[dict get $fast final] * 1e6}]]
    puts [format "step_overshoot_200k_pct = %.4f" [dict get $slow step_overshoot]]
    puts [format "step_overshoot_2m_pct = %.4f" [dict get $fast step_overshoot]]
    puts [format "step_200k_pct = %.4f" [dict get $slow step]]
    puts [format "step_2m_pct = %.4f" [dict get $fast step]]
}

if {[catch {main $argv} message]} {
    puts "Error: $message"
    exit 1
}
