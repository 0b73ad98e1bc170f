#!/usr/bin/env tclsh
# Merge parallel fingers of an extraction

# Name the kit's MOS subcircuits, each written "d g s b model" with w, l, ng and junction sizes
set mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set size_keys {w l ng m ad as pd ps}

# Note how the kit reads the sizes (sg13g2_moslv_mod.lib, sg13g2_moslv_parm.lib, PSP 103.6)
# Once as is above zero, sg13_lv_nmos and sg13_lv_pmos pass w, ng (as nf), m (as mult) and
# ad, as, pd, ps to PSP as they are, with no correction for ng. PSP takes w and the four
# junction sizes as totals over the ng fingers, models one finger of width w/ng with 1/ng
# of each junction size, and multiplies it by ng and by m. Summed w and junction sizes
# would thus be exact but for the outer fringe capacitance, which the parameter file sets
# to cfrw = 2e-16/ng (NMOS) or 1e-16/ng (PMOS) per finger, so that a device of ng fingers
# keeps one finger's fringe. Written so, four extracted 1 by 1 um NMOS fingers lost 3% of
# their gate and 12% of their drain capacitance at 1 MHz. The merged device therefore keeps
# its fingers' w and ng and counts them in m, which multiplies the whole model, with the
# fingers' summed junction sizes divided by m. Only fingers of equal w and ng merge.
# Its one mismatch draw has the sigma of the whole gate area, as the fingers' mean has.
# With -ng the device is written as the schematic writes it, with w and ng summed.

# Read a SPICE number and its scale
proc spice_number {text} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number"
    }
    set suffix [string tolower $suffix]
    # Try meg and mil before m
    foreach {prefix scale} {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} {
        if {[string match $prefix* $suffix]} {return [expr {$mantissa * $scale}]}
    }
    return [expr {double($mantissa)}]
}

# Write a number for SPICE
proc spice_format {value} {
    return [format %.7g $value]
}

# Read the file into logical lines
# Each entry is the first physical line's number and the joined text.
proc logical_lines {path} {
    if {![file isfile $path]} {error "no such file: $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    set last -1
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set line [string trimright $line \r]
        # Join a continuation to the last line that is no comment
        if {[string index [string trimleft $line] 0] eq "+"} {
            if {$last < 0} {error "$path:$number: a continuation line with no line to continue"}
            lassign [lindex $lines $last] first joined
            lset lines $last [list $first "$joined [string trim [string range [string trimleft $line] 1 end]]"]
            continue
        }
        lappend lines [list $number $line]
        if {![regexp {^\s*(\*|$)} $line]} {set last [expr {[llength $lines] - 1}]}
    }
    return $lines
}

# Split an element line into words
# Inline comments go, and "key = value" becomes "key=value".
proc words {line} {
    regsub {\s[$;].*$} $line {} line
    regsub -all {\s*=\s*} $line = line
    return [regexp -all -inline {\S+} $line]
}

# Split an element's words into bare words and parameters
proc split_words {words where} {
    set bare {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            lappend parameters $word
        } elseif {[llength $parameters]} {
            error "$where: the word $word follows the parameters"
        } else {
            lappend bare $word
        }
    }
    return [list $bare $parameters]
}

# Read one MOS finger
proc read_mos {name bare parameters where} {
    if {[llength $bare] != 5} {
        error "$where: $name has [expr {[llength $bare] - 1}] nets, not drain, gate, source and bulk"
    }
    lassign $bare drain gate source bulk model
    set sizes [dict create ng 1 m 1 ad 0 as 0 pd 0 ps 0]
    set others {}
    foreach parameter $parameters {
        if {![regexp {^([^=]+)=(.+)$} $parameter -> key value]} {
            error "$where: cannot read the parameter $parameter of $name"
        }
        set key [string tolower $key]
        if {$key in $::size_keys} {
            if {[catch {spice_number $value} number] || $number < 0 || ($key in {w l ng m} && $number == 0)} {
                error "$where: cannot read the size $key=$value of $name"
            }
            dict set sizes $key $number
            dict set sizes $key.text $value
        } else {
            lappend others "$key=$value"
        }
    }
    foreach key {w l} {
        if {![dict exists $sizes $key.text]} {error "$where: $name has no $key"}
    }
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk \
        model $model sizes $sizes others [lsort $others]]
}

# Give a finger's merging key
# Nets compare without case, as ngspice reads them.
proc mos_key {scope finger summed} {
    set sizes [dict get $finger sizes]
    set pair [lsort [list [string tolower [dict get $finger drain]] [string tolower [dict get $finger source]]]]
    # Key by finger width where w and ng are summed
    if {$summed} {
        set width [spice_format [expr {[dict get $sizes w] / [dict get $sizes ng]}]]
    } else {
        set width [list [spice_format [dict get $sizes w]] [spice_format [dict get $sizes ng]]]
    }
    # Keep fingers whose sizes the kit computes apart from those whose sizes are given
    set given [expr {[dict get $sizes as] > 1e-50}]
    return [list mos $scope [string tolower [dict get $finger model]] [spice_format [dict get $sizes l]] \
        $width $given [dict get $finger others] [string tolower [dict get $finger gate]] \
        [string tolower [dict get $finger bulk]] $pair]
}

# Add a finger to its merged device
proc add_finger {device finger} {
    set sizes [dict get $finger sizes]
    set copies [dict get $sizes m]
    dict lappend device fingers $finger
    dict set device copies [expr {[dict get $device copies] + $copies}]
    dict set device width [expr {[dict get $device width] + $copies * [dict get $sizes w]}]
    dict set device gates [expr {[dict get $device gates] + $copies * [dict get $sizes ng]}]
    # Put a swapped finger's source sizes on the device's drain
    set same [expr {[string tolower [dict get $finger drain]] eq [string tolower [dict get $device drain]]}]
    foreach {own drain_key source_key} {area ad as perimeter pd ps} {
        if {!$same} {lassign [list $source_key $drain_key] drain_key source_key}
        dict set device drain_$own [expr {[dict get $device drain_$own] + $copies * [dict get $sizes $drain_key]}]
        dict set device source_$own [expr {[dict get $device source_$own] + $copies * [dict get $sizes $source_key]}]
    }
    return $device
}

# Start a merged device from its first finger
proc new_device {finger line} {
    set device [dict create line $line fingers {} copies 0 width 0.0 gates 0 \
        drain_area 0.0 source_area 0.0 drain_perimeter 0.0 source_perimeter 0.0]
    foreach key {name drain gate source bulk model others sizes} {
        dict set device $key [dict get $finger $key]
    }
    return $device
}

# Write a merged device
proc device_line {device summed} {
    # Keep a lone finger's own line
    if {[llength [dict get $device fingers]] == 1} {return [dict get $device line]}
    set sizes [dict get $device sizes]
    set text [join [list [dict get $device name] [dict get $device drain] [dict get $device gate] \
        [dict get $device source] [dict get $device bulk] [dict get $device model]]]
    if {$summed} {
        set copies 1
        append text " w=[spice_format [dict get $device width]] l=[dict get $sizes l.text] ng=[spice_format [dict get $device gates]]"
    } else {
        set copies [dict get $device copies]
        append text " w=[dict get $sizes w.text] l=[dict get $sizes l.text] ng=[spice_format [dict get $sizes ng]] m=[spice_format $copies]"
    }
    foreach {key own} {ad drain_area as source_area pd drain_perimeter ps source_perimeter} {
        append text " $key=[spice_format [expr {[dict get $device $own] / $copies}]]"
    }
    foreach other [dict get $device others] {append text " $other"}
    return $text
}

# Merge the netlist's fingers and capacitors
# Returns the output text and the counts.
proc merge {path summed} {
    set items {}
    set devices [dict create]
    set capacitors [dict create]
    set counts [dict create devices_in 0 dummies 0 capacitors_in 0 farads_in 0.0]
    set scope 0
    set control 0
    foreach entry [logical_lines $path] {
        lassign $entry number line
        set where "$path:$number"
        set trimmed [string trimleft $line]
        set first [string index $trimmed 0]

        # Keep comments, blank lines, control blocks and dot lines
        if {$control || $trimmed eq "" || $first eq "*"} {
            if {$control && [regexp -nocase {^\.endc\M} $trimmed]} {set control 0}
            lappend items [list line $line]
            continue
        }
        if {$first eq "."} {
            if {[regexp -nocase {^\.(subckt|ends)\M} $trimmed]} {incr scope}
            if {[regexp -nocase {^\.control\M} $trimmed]} {set control 1}
            lappend items [list line $line]
            continue
        }
        if {![string is alpha $first]} {error "$where: cannot parse the line: $line"}
        set words [words $trimmed]
        set name [lindex $words 0]
        if {[llength $words] < 3} {error "$where: cannot parse the element line: $line"}
        set type [string tolower $first]

        # Collect a capacitor by its pair of nets
        if {$type eq "c"} {
            if {[llength $words] != 4} {error "$where: cannot parse the capacitor line: $line"}
            lassign $words name plus minus value
            if {[catch {spice_number $value} farads]} {error "$where: cannot read the value $value of $name"}
            dict incr counts capacitors_in
            dict set counts farads_in [expr {[dict get $counts farads_in] + $farads}]
            set key [list capacitor $scope [lsort [list [string tolower $plus] [string tolower $minus]]]]
            if {![dict exists $capacitors $key]} {
                dict set capacitors $key [dict create line $line name $name plus $plus minus $minus farads 0.0 count 0]
                lappend items [list capacitor $key]
            }
            dict set capacitors $key farads [expr {[dict get $capacitors $key farads] + $farads}]
            dict set capacitors $key count [expr {[dict get $capacitors $key count] + 1}]
            continue
        }

        # Keep elements other than the kit's MOS
        if {$type ni {x m}} {
            lappend items [list line $line]
            continue
        }
        lassign [split_words $words $where] bare parameters
        if {[llength $bare] < 2} {error "$where: cannot parse the element line: $line"}
        if {[string tolower [lindex $bare end]] ni $::mos_models} {
            lappend items [list line $line]
            continue
        }
        set finger [read_mos $name $bare $parameters $where]
        dict incr counts devices_in

        # Drop a device whose four terminals share one net
        set nets [lmap key {drain gate source bulk} {string tolower [dict get $finger $key]}]
        if {[llength [lsort -unique $nets]] == 1} {
            dict incr counts dummies
            continue
        }

        # Collect the finger with its parallel ones
        set key [mos_key $scope $finger $summed]
        if {![dict exists $devices $key]} {
            dict set devices $key [new_device $finger $line]
            lappend items [list device $key]
        }
        dict set devices $key [add_finger [dict get $devices $key] $finger]
    }

    # Write the lines in their first places
    set out {}
    set farads_out 0.0
    foreach item $items {
        lassign $item kind value
        switch $kind {
            line {lappend out $value}
            device {lappend out [device_line [dict get $devices $value] $summed]}
            capacitor {
                set capacitor [dict get $capacitors $value]
                if {[dict get $capacitor count] == 1} {
                    lappend out [dict get $capacitor line]
                    set farads [dict get $capacitor farads]
                } else {
                    set text [spice_format [dict get $capacitor farads]]
                    lappend out [join [list [dict get $capacitor name] [dict get $capacitor plus] [dict get $capacitor minus] $text]]
                    set farads [spice_number $text]
                }
                set farads_out [expr {$farads_out + $farads}]
            }
        }
    }
    dict set counts devices_out [dict size $devices]
    dict set counts capacitors_out [dict size $capacitors]
    dict set counts farads_out $farads_out
    return [list "[join $out \n]\n" $counts]
}

# Merge IN into OUT and print the counts
proc main {argv} {
    set summed 0
    if {[lindex $argv 0] eq "-ng"} {
        set summed 1
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != 2} {error "usage: merge_fingers.tcl ?-ng? IN OUT"}
    lassign $argv in out
    # Remove an earlier output first, so that a failed run leaves none to be taken for this one
    file delete $out
    puts "merge_fingers: reading $in"
    lassign [merge $in $summed] text counts
    dict with counts {}
    puts "merge_fingers: devices $devices_in in, $devices_out out, $dummies shorted dummies dropped"
    puts "merge_fingers: capacitors $capacitors_in in, $capacitors_out out"
    puts [format "merge_fingers: total capacitance %.6g fF in, %.6g fF out" [expr {$farads_in * 1e15}] [expr {$farads_out * 1e15}]]
    # Check that rounding kept the total
    if {abs($farads_out - $farads_in) > 1e-6 * abs($farads_in) + 1e-24} {
        error "the total capacitance changed from $farads_in F to $farads_out F"
    }
    file mkdir [file dirname $out]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
    puts "merge_fingers: wrote $out"
}

# Run when started as a script, and only define the procedures when sourced
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "merge_fingers: error: $message"
        exit 1
    }
}
