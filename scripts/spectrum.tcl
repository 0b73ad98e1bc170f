#!/usr/bin/env tclsh
# Signal to noise and distortion of held samples

# Keep the helpers apart from the bench's own procs
namespace eval ::spectrum {}

# Transform a real list by radix-2 decimation in time, returning real and imaginary parts
proc ::spectrum::fft {samples} {
    set count [llength $samples]
    set bits [expr {int(round(log($count) / log(2)))}]
    set pi [expr {acos(-1)}]

    # Reorder by bit reversal
    set real [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        set rest $index
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | ($rest & 1)}]
            set rest [expr {$rest >> 1}]
        }
        lset real $reversed [expr {double([lindex $samples $index])}]
    }
    set imaginary [lrepeat $count 0.0]

    # Tabulate the twiddle factors
    set cosines {}
    set sines {}
    for {set index 0} {$index < $count / 2} {incr index} {
        lappend cosines [expr {cos(2 * $pi * $index / $count)}]
        lappend sines [expr {-sin(2 * $pi * $index / $count)}]
    }

    # Combine the butterflies stage by stage
    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        set stride [expr {$count / $size}]
        for {set block 0} {$block < $count} {incr block $size} {
            for {set offset 0} {$offset < $half} {incr offset} {
                set top [expr {$block + $offset}]
                set bottom [expr {$top + $half}]
                set cosine [lindex $cosines [expr {$offset * $stride}]]
                set sine [lindex $sines [expr {$offset * $stride}]]
                set bottom_real [lindex $real $bottom]
                set bottom_imaginary [lindex $imaginary $bottom]
                set product_real [expr {$cosine * $bottom_real - $sine * $bottom_imaginary}]
                set product_imaginary [expr {$cosine * $bottom_imaginary + $sine * $bottom_real}]
                set top_real [lindex $real $top]
                set top_imaginary [lindex $imaginary $top]
                lset real $bottom [expr {$top_real - $product_real}]
                lset imaginary $bottom [expr {$top_imaginary - $product_imaginary}]
                lset real $top [expr {$top_real + $product_real}]
                lset imaginary $top [expr {$top_imaginary + $product_imaginary}]
            }
        }
    }
    return [list $real $imaginary]
}

# Check that the samples are a power of two of at least 64 finite numbers
proc ::spectrum::check {samples} {
    set count [llength $samples]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "$count samples, not a power of two of at least 64"
    }
    set index 0
    foreach sample $samples {
        if {![string is double -strict $sample] || [regexp -nocase {(nan|inf)} $sample] || !(abs($sample) < 1e300)} {
            error "sample $index is \"$sample\", not a finite number"
        }
        incr index
    }
    return $count
}

# Give the one-sided power of bins 0 to N/2
# Every bin between DC and N/2 stands for two of the transform's bins, DC and N/2 for one.
proc ::spectrum::one_sided {samples} {
    set count [llength $samples]
    set half [expr {$count / 2}]
    lassign [::spectrum::fft $samples] real imaginary
    set powers {}
    for {set index 0} {$index <= $half} {incr index} {
        set scale [expr {$index > 0 && $index < $half ? 2.0 : 1.0}]
        lappend powers [expr {$scale * ([lindex $real $index] ** 2 + [lindex $imaginary $index] ** 2) / double($count) ** 2}]
    }
    return $powers
}

# Find the largest bin from 1 to N/2
proc ::spectrum::largest {powers} {
    set largest 1
    for {set index 2} {$index < [llength $powers]} {incr index} {
        if {[lindex $powers $index] > [lindex $powers $largest]} {set largest $index}
    }
    return $largest
}

# Measure the SNDR of coherent samples
# The samples are coherent, so no window is used.
proc spectrum_sndr {samples {bin {}}} {
    set count [::spectrum::check $samples]
    set half [expr {$count / 2}]
    if {$bin ne "" && (![string is integer -strict $bin] || $bin < 1 || $bin > $half)} {
        error "bin $bin is not a whole number from 1 to $half"
    }

    # Take the one-sided power of bins 1 to N/2
    set powers [::spectrum::one_sided $samples]
    set largest [::spectrum::largest $powers]
    set powers [lrange $powers 1 end]

    # Take the signal bin
    if {$bin eq ""} {
        set bin $largest
    } elseif {$largest != $bin} {
        error "the largest bin is $largest, not the signal's bin $bin"
    }
    set signal [lindex $powers $bin-1]
    set total [tcl::mathop::+ 0.0 {*}$powers]
    set rest [expr {$total - $signal}]
    if {!($signal > 0)} {error "the samples hold no power outside DC"}
    if {!($rest > 0)} {error "the samples hold no power outside the signal's bin $bin, so the SNDR is unbounded"}
    return [dict create sndr_db [expr {10 * log10($signal / $rest)}] signal_bin $bin signal_rms [expr {sqrt($signal)}]]
}

# Give the power of bins 0 to N/2 in dB against a full-scale sine of the signal's amplitude
# The signal is the largest bin outside DC, so it reads 0 dB. A bin without power reads the
# floor of -300 dB, since its logarithm does not exist.
proc spectrum_power {samples} {
    ::spectrum::check $samples
    set powers [::spectrum::one_sided $samples]
    set signal [lindex $powers [::spectrum::largest $powers]]
    if {!($signal > 0)} {error "the samples hold no power outside DC"}
    return [lmap power $powers {
        expr {$power > 0 ? max(-300.0, 10 * log10($power / $signal)) : -300.0}
    }]
}

# Print the figures of a file's held column
proc ::spectrum::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {error "usage: spectrum.tcl FILE ?BIN?"}
    set samples [dict get [read_columns [lindex $arguments 0] {held}] held]
    set figures [spectrum_sndr $samples {*}[lrange $arguments 1 end]]
    puts [format "sndr_db = %.4f" [dict get $figures sndr_db]]
    puts [format "signal_bin = %d" [dict get $figures signal_bin]]
}

# Run only when started as a script
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [info script]] columns.tcl]
    if {[catch {::spectrum::main $::argv} message]} {
        puts "Error: $message"
        exit 1
    }
}
