#!/usr/bin/env tclsh
# Fit the function bench's held samples

# Name the limits
set lsb [expr {0.8 / 1024}]
set pi [expr {acos(-1)}]
set minimum_samples 8
set gain_range {0.98 1.01}

# Read column files
source [file join [file dirname [info script]] columns.tcl]

# Solve three linear equations by Cramer's rule
proc solve3 {m r} {
    lassign $m row0 row1 row2
    set determinant [determinant3 $row0 $row1 $row2]
    set scale 1.0
    foreach row $m {foreach value $row {set scale [expr {max($scale, abs($value))}]}}
    if {abs($determinant) < 1e-12 * $scale ** 3} {error "the samples do not determine the fit"}
    set solution {}
    foreach column {0 1 2} {
        set rows {}
        foreach row $m value $r {lappend rows [lreplace $row $column $column $value]}
        lappend solution [expr {[determinant3 {*}$rows] / $determinant}]
    }
    return $solution
}

# Expand a 3 by 3 determinant
proc determinant3 {row0 row1 row2} {
    lassign $row0 a b c
    lassign $row1 d e f
    lassign $row2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Fit gain, offset and delay
proc fit {name} {
    set table [read_columns $name {time held amplitude frequency}]
    set times [dict get $table time]
    set helds [dict get $table held]
    set count [llength $times]
    if {$count < $::minimum_samples} {error "$count samples, fewer than $::minimum_samples"}
    set amplitude [constant $table amplitude]
    set frequency [constant $table frequency]
    if {$amplitude <= 0 || $frequency <= 0} {error "amplitude $amplitude V and frequency $frequency Hz must be positive"}
    set omega [expr {2 * $::pi * $frequency}]

    # Check the sampling order
    set previous -Inf
    foreach time $times {
        if {$time <= $previous} {error "time $time does not follow $previous"}
        set previous $time
    }

    # Sum the normal equations
    set m [lrepeat 3 {0.0 0.0 0.0}]
    set r {0.0 0.0 0.0}
    foreach time $times held $helds {
        set basis [list [expr {$amplitude * sin($omega * $time)}] [expr {$amplitude * cos($omega * $time)}] 1.0]
        foreach i {0 1 2} {
            lset r $i [expr {[lindex $r $i] + [lindex $basis $i] * $held}]
            foreach j {0 1 2} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    lassign [solve3 $m $r] a b offset

    # Convert to gain and delay
    set gain [expr {hypot($a, $b)}]
    set phase [expr {atan2(-$b, $a)}]
    # Fold the phase into a quarter period each way, so that an inverted output shows a negative gain
    if {$phase > $::pi / 2} {
        set phase [expr {$phase - $::pi}]
        set gain [expr {-$gain}]
    } elseif {$phase <= -$::pi / 2} {
        set phase [expr {$phase + $::pi}]
        set gain [expr {-$gain}]
    }
    set delay [expr {$phase / $omega}]

    # Hold the gain inside its range
    # A dead or wrongly scaled output then fails on its residual instead of fitting with a small error.
    lassign $::gain_range low high
    set held_gain [expr {min(max($gain, $low), $high)}]

    # Find the largest residual
    set worst 0.0
    foreach time $times held $helds {
        set model [expr {$held_gain * $amplitude * sin($omega * ($time - $delay)) + $offset}]
        set worst [expr {max($worst, abs($held - $model))}]
    }
    return [dict create error_lsb [expr {$worst / $::lsb}] gain $gain held_gain $held_gain \
        offset_mv [expr {$offset * 1e3}] delay_ns [expr {$delay * 1e9}] samples $count]
}

# Print the figures
proc main {argv} {
    if {[llength $argv] != 1} {error "usage: function_fit.tcl FILE"}
    set figures [fit [lindex $argv 0]]
    set gain [dict get $figures gain]
    if {$gain != [dict get $figures held_gain]} {
        puts [format "note: gain %.5f lies outside %g to %g and is held at %g for the residual" \
            $gain {*}$::gain_range [dict get $figures held_gain]]
    }
    puts [format "error_lsb = %.4f" [dict get $figures error_lsb]]
    puts [format "gain = %.6f" $gain]
    puts [format "offset_mv = %.4f" [dict get $figures offset_mv]]
    puts [format "delay_ns = %.4f" [dict get $figures delay_ns]]
    puts [format "samples = %d" [dict get $figures samples]]
}

if {[catch {main $argv} message]} {
    puts "Error: $message"
    exit 1
}
