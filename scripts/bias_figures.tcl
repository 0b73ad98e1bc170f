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

# Name the hand-over checks: the latest hand-over period, and the timer's end within 50 mV of the supply
set latest_handover 30
set timer_tolerance 0.05

# Name the ripple's windows: twentieth-period averages in periods 60 to 70, less those with clock edges
# The core current also carries the OTA's switching charge. Phi2 falls and phi1 rises just after
# each period starts, and phi1 falls and phi2 rises just after its middle, so windows 0 and 10
# hold every edge. At tt, on the reference before its start-up changes, these two windows raised
# the ripple from 0.15% to 0.37% at 200 kS/s and from 0.07% to 0.19% at 2 MS/s. The replica's
# sawtooth, with the timer held at ground, peaks in windows 3 to 4 and 15 to 16.
set ripple_windows 20
set ripple_edges {0 10}
set ripple_first 60
set ripple_last 70

# Name the scale's bound: the core draws 29.25 Iref (OTA 22, two boosters 3.5, bias branches 3.75)
# The reference OTA's offset and the mirrors' mismatch move the scale too. The tt mismatch samples
# read 0.98 to 1.07 at 200 kS/s, and 1.12 on an earlier reference, so the bound is 20% either way.
set core_ratio 29.25
set scale_low 0.8
set scale_high 1.2

# Read column files
source [file join [file dirname [info script]] columns.tcl]

# Load one file and check that it spans the start-up and the step
proc load {name} {
    set table [read_columns $name {time current period enable step run timer supply probe charge reference}]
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
        period $period enable $enable last $last runs [dict get $table run] timers [dict get $table timer] \
        supply [constant $table supply] probes [dict get $table probe] charge [constant $table charge] \
        reference [constant $table reference]]
}

# Find the hand-over, the first fall of run through half the supply after it rose, in periods after enable
proc handover {trace} {
    set name [dict get $trace name]
    set enable [dict get $trace enable]
    set half [expr {[dict get $trace supply] / 2}]
    set risen 0
    set previous_time {}
    foreach time [dict get $trace times] level [dict get $trace runs] {
        if {$time >= $enable} {
            if {!$risen} {
                set risen [expr {$level >= $half}]
            } elseif {$level < $half} {
                # Interpolate the crossing inside the step
                set crossing [expr {$previous_time + ($time - $previous_time) * ($previous_level - $half) / ($previous_level - $level)}]
                return [expr {($crossing - $enable) / [dict get $trace period]}]
            }
        }
        set previous_time $time
        set previous_level $level
    }
    if {!$risen} {error "$name: run never rises through half the supply after enable, so the start-up never begins"}
    error "$name: run never falls through half the supply, so the start-up never hands over to the main loop"
}

# Take Cref from the probe's charge and its voltage at enable
proc capacitance {trace} {
    set name [dict get $trace name]
    set enable [dict get $trace enable]
    set times [dict get $trace times]
    set voltages [dict get $trace probes]
    # Interpolate the voltage at enable
    set index [expr {max(0, [lsearch -sorted -real -bisect $times $enable])}]
    set voltage [lindex $voltages $index]
    if {$index < [llength $times] - 1} {
        set start [lindex $times $index]
        set slope [expr {([lindex $voltages $index+1] - $voltage) / ([lindex $times $index+1] - $start)}]
        set voltage [expr {$voltage + $slope * ($enable - $start)}]
    }
    if {!($voltage > 0)} {error [format "%s: the probe holds %.4g V at enable, not a positive voltage" $name $voltage]}
    set capacitance [expr {[dict get $trace charge] / $voltage}]
    if {!($capacitance > 0)} {error [format "%s: the probe took %.4g C, not a positive charge" $name [dict get $trace charge]]}
    return $capacitance
}

# Take the worst spread of window averages within one period, in periods first to last
proc ripple {trace first last} {
    set enable [dict get $trace enable]
    set period [dict get $trace period]
    set width [expr {$period / $::ripple_windows}]
    set worst 0.0
    for {set index $first} {$index < $last} {incr index} {
        set averages {}
        for {set window 0} {$window < $::ripple_windows} {incr window} {
            if {$window in $::ripple_edges} continue
            set start [expr {$enable + $index * $period + $window * $width}]
            set end [expr {$start + $width}]
            lappend averages [expr {([area_at $trace $end] - [area_at $trace $start]) / $width}]
        }
        set worst [expr {max($worst, [tcl::mathfunc::max {*}$averages] - [tcl::mathfunc::min {*}$averages])}]
    }
    return $worst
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

# Reduce one file to its final current, error, overshoot, hand-over, scale and ripple
proc reduce {name} {
    set trace [load $name]

    # Check the hand-over and the timer's end
    set handover [handover $trace]
    if {$handover > $::latest_handover} {
        error [format "%s hands over at period %.2f, after period %d" $name $handover $::latest_handover]
    }
    set supply [dict get $trace supply]
    set timer [lindex [dict get $trace timers] end]
    if {abs($timer - $supply) > $::timer_tolerance} {
        error [format "%s ends with the timer at %.4f V, not within %g V of the supply at %.4f V" \
            $name $timer $::timer_tolerance $supply]
    }

    set final [average $trace 60 70]
    if {!($final > 0)} {error [format "%s has final current %.4g A, not a positive one" $name $final]}

    # Check that the current has settled
    set early_signed [expr {100 * ([average $trace 30 40] - $final) / $final}]
    set early [expr {abs($early_signed)}]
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

    # Bound the final current against 29.25 f Cref vref at the corner's capacitance
    set reference [dict get $trace reference]
    if {!($reference > 0)} {error "$name has reference $reference V, not a positive one"}
    set capacitance [capacitance $trace]
    set expected [expr {$::core_ratio * $capacitance * $reference / [dict get $trace period]}]
    set scale [expr {$final / $expected}]
    if {!($scale >= $::scale_low && $scale <= $::scale_high)} {
        error [format "%s: the final current is %.4f times %g f Cref vref with Cref %.4g F, not %g to %g times" \
            $name $scale $::core_ratio $capacitance $::scale_low $::scale_high]
    }

    # Measure the in-period ripple
    set ripple [expr {100 * [ripple $trace $::ripple_first $::ripple_last] / $final}]
    return [dict create final $final error $error overshoot $overshoot \
        step $size_pct step_overshoot $step_overshoot stepped $stepped \
        handover $handover ripple $ripple scale $scale early $early_signed]
}

# Reduce both files and print the figures
proc main {argv} {
    if {[llength $argv] != 2} {error "usage: bias_figures.tcl FILE_200K FILE_2M"}
    lassign [lmap name $argv {reduce $name}] slow fast
    dict set slow tag 200k
    dict set fast tag 2m

    # Print each rate's figures, then the ratio and the final currents
    foreach {name key digits} {
        error_%s_pct error 4 overshoot_%s_pct overshoot 4 step_overshoot_%s_pct step_overshoot 4
        step_%s_pct step 4 handover_%s_periods handover 3 ripple_%s_pct ripple 4
        scale_%s scale 4 early_%s_pct early 4
    } {
        foreach trace [list $slow $fast] {
            puts [format "[format $name [dict get $trace tag]] = %.${digits}f" [dict get $trace $key]]
        }
    }
    puts [format "ratio = %.5f" [expr {[dict get $fast final] / [dict get $slow final]}]]
    puts [format "final_200k_ua = %.5f" [expr {[dict get $slow final] * 1e6}]]
    puts [format "final_2m_ua = %.5f" [expr {[dict get $fast final] * 1e6}]]
}

# Run when started as a script, and only define the procedures when sourced
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts "Error: $message"
        exit 1
    }
}
