#!/usr/bin/env tclsh
# Run the block benches at the crossed corners

set usage {usage: crossings.tcl ?-config FILE? ?-benches LIST? ?-corners LIST? ?-jobs N? ?-folder DIR? ?-table FILE? ?-table-only 1?

Runs each bench of the configuration once at each crossed corner through
signoff sim, at most N at once (default 2), and writes one table of every
bench and crossed corner from the results stored in the folder. -benches and
-corners narrow what runs; the table keeps the stored results of the rest.
-table-only 1 rewrites the table from the stored results without running.}

# Read the few keys of a configuration that the runs need
# Only [[bench]], [[corner]] and [[spec]] names, spec figures and vars.crossed are read.
proc read_config {path} {
    if {![file isfile $path]} {error "no configuration $path"}
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set config [dict create benches {} decks {} blocks {} corners {} corner_info {} rows {} crossed {}]
    set section ""
    set entry {}
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        # Close the entry before a new header
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> header]} {
            switch -- $section {
                bench {
                    dict lappend config benches [dict get $entry name]
                    dict set config decks [dict get $entry name] [expr {[dict exists $entry deck] ? [dict get $entry deck] : ""}]
                }
                corner {
                    dict lappend config corners [dict get $entry name]
                    dict set config corner_info [dict get $entry name] $entry
                }
                spec {
                    if {![dict exists $entry figure]} {error "$path: spec row [dict get $entry name] has no figure"}
                    set only [expr {[dict exists $entry corners] ? [dict get $entry corners] : ""}]
                    dict lappend config rows [list [dict get $entry name] [dict get $entry figure] $only]
                }
                vars {
                    if {[dict exists $entry crossed]} {dict set config crossed [split [dict get $entry crossed] ", "]}
                    dict for {key value} $entry {
                        if {[regexp {^blocks_(\w+)$} $key -> bench]} {dict set config blocks $bench $value}
                    }
                }
            }
            set section $header
            set entry [dict create name ""]
            continue
        }

        # Keep quoted and plain values of the sections read
        if {$section ni {bench corner spec vars}} continue
        if {[regexp {^corners\s*=\s*\[([^\]]*)\]} $line -> list]} {
            dict set entry corners [regexp -all -inline {[^\s",]+} $list]
        } elseif {[regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set entry $key $value
        } elseif {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)\s*(#.*)?$} $line -> key value]} {
            dict set entry $key $value
        }
    }
    foreach key {benches corners} {
        if {[llength [dict get $config $key]] == 0} {error "$path has no $key"}
    }
    dict set config crossed [lsearch -all -inline -not -exact [dict get $config crossed] ""]
    foreach corner [dict get $config crossed] {
        if {$corner ni [dict get $config corners]} {error "$path: crossed corner $corner is not a corner"}
    }
    return $config
}

# List the rows of one bench that hold at a corner, as name and figure
# A row that names its corners is left out elsewhere, since signoff sim judges every row it runs.
proc bench_rows {config bench {corner ""}} {
    set rows {}
    foreach row [dict get $config rows] {
        lassign $row name figure only
        if {![string match "$bench.*" $figure]} continue
        if {$corner ne "" && [llength $only] && $corner ni $only} continue
        lappend rows [list $name $figure]
    }
    return $rows
}

# Read a file, or return the empty string when it is missing
proc slurp {path} {
    if {![file isfile $path]} {return ""}
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Tell a finite number from nan, inf and text
proc finite {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Judge one finished run from what signoff printed and wrote
# A row passes only when signoff printed it as met and values.csv holds its number.
# Anything else, an unknown line included, fails the case with its reason.
proc judge {config bench output values_text status {corner ""}} {
    set rows [bench_rows $config $bench $corner]
    set reasons {}
    set figures {}
    if {[llength $rows] == 0} {lappend reasons "the configuration has no row on bench $bench"}
    if {$status ni {0 1}} {lappend reasons "signoff sim ended with status $status"}

    # Read signoff's verdict line of each row
    set verdicts [dict create]
    foreach line [split $output \n] {
        set line [string trimright $line]
        if {$line eq ""} continue
        if {[regexp {^row (\S+), (.*)$} $line -> name verdict]} {
            dict set verdicts $name $verdict
        } elseif {[regexp "^$bench \\S+( \\S+=\\S+)*: " $line]} {
            continue
        } elseif {[regexp {^Not a sign-off\.} $line]} {
            continue
        } else {
            lappend reasons "unparsed line from signoff: [string range $line 0 160]"
        }
    }

    # Read the values, five fields a line
    set numbers [dict create]
    set lines [split [string trim $values_text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        lappend reasons "values.csv is missing or has no header"
    }
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            lappend reasons "unparsed line in values.csv: $line"
            continue
        }
        lassign $fields name where value unit
        dict set numbers $name [list $value $unit]
    }

    # Judge every row of the bench
    foreach row $rows {
        lassign $row name figure
        set short [lindex [split $figure .] end]
        if {[dict exists $numbers $name]} {
            lassign [dict get $numbers $name] value unit
            lappend figures "$short $value"
        } else {
            set value ""
            lappend figures "$short none"
        }
        if {![dict exists $verdicts $name]} {
            lappend reasons "$name was not printed"
        } elseif {![string match "met *" [dict get $verdicts $name]]} {
            lappend reasons "$name [dict get $verdicts $name]"
        } elseif {![finite $value]} {
            lappend reasons "$name is met but has no number in values.csv"
        }
    }
    return [dict create pass [expr {[llength $reasons] == 0}] figures $figures reasons $reasons]
}

# Read the CPU seconds that time wrote, user plus system
proc cpu_seconds {path} {
    set text [slurp $path]
    if {[regexp {cpu ([0-9.]+) ([0-9.]+)} $text -> user system]} {
        return [format %.1f [expr {$user + $system}]]
    }
    return ""
}

# Name the circuits' commit, marked when spice/ or benches/ differ from it
proc commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {return unknown}
    if {![catch {exec git -C $root status --porcelain -- spice benches} changes] && $changes ne ""} {
        append hash "+changes"
    }
    return $hash
}

# Start one run in the background
proc start {job} {
    global options running
    lassign $job bench corner
    set stem [file join [dict get $options folder] $bench.$corner]
    file delete -force $stem $stem.log $stem.time $stem.result
    set command [list /usr/bin/time -f "cpu %U %S" -o $stem.time \
        signoff sim [dict get $options config] $bench --corner $corner -j 1 --out $stem 2>@1]
    set channel [open |$command r]
    fconfigure $channel -blocking 0 -buffering line
    dict set running $channel [dict create bench $bench corner $corner stem $stem output "" \
        started [clock seconds] revision [commit $::root]]
    fileevent $channel readable [list collect $channel]
}

# Gather a run's output, and finish it at the end
proc collect {channel} {
    global running
    set text [read $channel]
    dict with running $channel {append output $text}
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message details]} {
        set code [dict get $details -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error ($message)"}]
    }
    # Free the entry first, since the next run may get the same channel name
    set run [dict get $running $channel]
    dict unset running $channel
    finish $run $status
}

# Judge a finished run, store its result and report it
proc finish {run status} {
    global options config done total
    dict with run {}
    set handle [open $stem.log w]
    puts -nonewline $handle $output
    close $handle
    set verdict [judge $config $bench $output [slurp [file join $stem spec values.csv]] $status $corner]
    dict set verdict bench $bench
    dict set verdict corner $corner
    dict set verdict cpu [cpu_seconds $stem.time]
    dict set verdict commit $revision
    set handle [open $stem.result w]
    puts $handle $verdict
    close $handle

    incr done
    set word [expr {[dict get $verdict pass] ? "pass" : "FAIL"}]
    puts "crossings: done $done of $total: $bench at $corner, $word, [dict get $verdict cpu] s CPU"
    foreach reason [dict get $verdict reasons] {puts "crossings:     $reason"}
    flush stdout
    launch
}

# Keep up to the allowed number of runs going
proc launch {} {
    global options queue running started total
    while {[llength $queue] > 0 && [dict size $running] < [dict get $options jobs]} {
        set queue [lassign $queue job]
        incr started
        puts "crossings: start $started of $total: [lindex $job 0] at [lindex $job 1]"
        flush stdout
        start $job
    }
    if {[llength $queue] == 0 && [dict size $running] == 0} {set ::finished 1}
}

# Load the stored result of one case, or a fail that says it is missing
proc stored {folder bench corner} {
    set text [slurp [file join $folder $bench.$corner.result]]
    if {$text eq "" || [catch {dict get $text pass}]} {
        return [dict create bench $bench corner $corner pass 0 figures {} cpu "" commit "" \
            reasons [list "not run, or its result is unreadable"]]
    }
    return $text
}

# Join rows that failed for the same reason, and drop signoff's log pointers
proc condense {reasons} {
    set groups [dict create]
    foreach reason $reasons {
        regsub {; see \S+$} $reason "" reason
        if {[regexp {^(\S+) ((not measured|missed on|was not|is met).*)$} $reason -> row rest]} {
            dict lappend groups $rest $row
        } else {
            dict lappend groups $reason ""
        }
    }
    set lines {}
    dict for {rest rows} $groups {
        set rows [lsearch -all -inline -not -exact $rows ""]
        lappend lines [string trim "[join $rows {, }] $rest"]
    }
    return $lines
}

# Escape text for a table cell
proc cell {text} {
    return [string map {* \\* ` \\` | \\|} $text]
}

# Write the table of every bench and crossed corner
proc write_table {config folder path} {
    set benches [dict get $config benches]
    set corners [dict get $config crossed]
    set results {}
    set passed 0
    set total_cpu 0.0
    foreach bench $benches {
        foreach corner $corners {
            set result [stored $folder $bench $corner]
            lappend results $result
            if {[dict get $result pass]} {incr passed}
            if {[string is double -strict [dict get $result cpu]]} {
                set total_cpu [expr {$total_cpu + [dict get $result cpu]}]
            }
        }
    }
    set count [llength $results]

    set lines {}
    lappend lines "Crossed corners" "===============" ""
    lappend lines "This file is generated by scripts/crossings.tcl from benches/crossings.toml" \
        "with \`\`make crossings\`\`. Do not edit it by hand." ""
    lappend lines "Each block's shortest bench is run once at each crossed corner through" \
        "\`\`signoff sim\`\`, and judged against the rows of benches/crossings.toml, which" \
        "give each limit and say whether it is the specification's, the" \
        "architecture's or the project's own. Every figure is a schematic" \
        "simulation. A case passes only when signoff printed each of its rows as met." \
        "A crashed run, a missing figure and an unparsed line count as fails." ""
    lappend lines "You can rerun some cases with, for example," \
        "\`\`make crossings BENCHES=scref CORNERS=ff_cold_high\`\`. The table then keeps" \
        "the stored results of the other cases, and each result names the commit" \
        "that it was run at (marked +changes when spice/ or benches/ differed from" \
        "it) and its CPU time. The noise row is read at 85 C at every corner, as" \
        "the specification asks." ""
    lappend lines "$passed of $count cases pass. The runs took [format %.0f $total_cpu] s of CPU in all." ""
    # List the benches
    lappend lines "Benches" "-------" ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" "   * - Bench" "     - Deck" "     - Blocks"
    foreach bench $benches {
        set blocks [expr {[dict exists $config blocks $bench] ? [dict get $config blocks $bench] : ""}]
        lappend lines "   * - $bench" "     - [dict get $config decks $bench]" "     - [cell $blocks]"
    }
    lappend lines ""

    # List the crossed corners
    lappend lines "Corners" "-------" ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" \
        "   * - Corner" "     - Transistors" "     - Supply (V)" "     - Temperature (C)" "     - Resistors and capacitors"
    foreach corner $corners {
        set info [dict get $config corner_info $corner]
        set passives [expr {[dict exists $info res] ? "[dict get $info res] / [dict get $info cap]" : "typical"}]
        lappend lines "   * - $corner" "     - [dict get $info process]" "     - [dict get $info vdd]" \
            "     - [dict get $info temp]" "     - $passives"
    }
    lappend lines ""

    # List the cases
    lappend lines "Results" "-------" ""
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 10 12 6 36 36" ""
    lappend lines "   * - Bench" "     - Corner" "     - Result" "     - Figures" "     - Reason for a fail"
    foreach result $results {
        set word [expr {[dict get $result pass] ? "pass" : "fail"}]
        set figures [join [dict get $result figures] ", "]
        set reasons [join [condense [dict get $result reasons]] "; "]
        set note ""
        if {[dict get $result commit] ne ""} {
            set note " (at [dict get $result commit], [dict get $result cpu] s CPU)"
        }
        lappend lines "   * - [dict get $result bench]" "     - [dict get $result corner]" \
            "     - $word$note" "     - [cell $figures]" "     - [cell $reasons]"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return [list $passed $count]
}

# Read the options
proc main {arguments} {
    global options config queue running started done total root usage
    set root [file normalize [file join [file dirname [info script]] ..]]
    set options [dict create config benches/crossings.toml benches "" corners "" jobs 2 \
        folder build/crossings table doc/crossings.rst table-only 0]
    if {[llength $arguments] % 2} {puts stderr $usage; exit 2}
    foreach {key value} $arguments {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} {puts stderr $usage; exit 2}
        dict set options $key $value
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        puts stderr "crossings: -jobs must be a positive count"
        exit 2
    }
    cd $root
    set config [read_config [dict get $options config]]
    if {[llength [dict get $config crossed]] == 0} {
        puts stderr "crossings: [dict get $options config] lists no crossed corners in vars.crossed"
        exit 2
    }

    # Rewrite the table from the stored results alone
    if {[dict get $options table-only]} {
        lassign [write_table $config [dict get $options folder] [dict get $options table]] passed count
        puts "crossings: [dict get $options table] holds $passed passes of $count cases"
        exit 0
    }

    # Pick the cases to run
    set benches [split [string trim [dict get $options benches]] ", "]
    set corners [split [string trim [dict get $options corners]] ", "]
    set benches [lsearch -all -inline -not -exact $benches ""]
    set corners [lsearch -all -inline -not -exact $corners ""]
    if {[llength $benches] == 0} {set benches [dict get $config benches]}
    if {[llength $corners] == 0} {set corners [dict get $config crossed]}
    foreach bench $benches {
        if {$bench ni [dict get $config benches]} {puts stderr "crossings: no bench $bench"; exit 2}
    }
    foreach corner $corners {
        if {$corner ni [dict get $config corners]} {puts stderr "crossings: no corner $corner"; exit 2}
    }
    set queue {}
    foreach bench $benches {
        foreach corner $corners {lappend queue [list $bench $corner]}
    }

    # Run them, a few at once
    file mkdir [dict get $options folder]
    set running [dict create]
    set started 0
    set done 0
    set cases $queue
    set total [llength $queue]
    set start_time [clock seconds]
    puts "crossings: $total runs of [llength $benches] benches at [llength $corners] corners,\
        [dict get $options jobs] at once"
    flush stdout
    launch
    if {![info exists ::finished]} {vwait ::finished}

    # Report this run's cases, then write the whole table
    set failed 0
    set cpu 0.0
    foreach job $cases {
        set result [stored [dict get $options folder] {*}$job]
        if {![dict get $result pass]} {incr failed}
        if {[string is double -strict [dict get $result cpu]]} {set cpu [expr {$cpu + [dict get $result cpu]}]}
    }
    lassign [write_table $config [dict get $options folder] [dict get $options table]] passed count
    puts "crossings: $failed of $total runs failed, [format %.0f $cpu] s CPU,\
        [expr {[clock seconds] - $start_time}] s wall"
    puts "crossings: [dict get $options table] holds $passed passes of $count cases"
    exit [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
