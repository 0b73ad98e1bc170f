#!/usr/bin/env tclsh
# Datasheet plots from a sign-off run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts columns.tcl]
source [file join $root scripts spectrum.tcl]

# Name the corners, their supplies in volts and their colours
set corners {tt ss_cold ss_hot ff_hot}
set supplies {tt 1.2 ss_cold 1.08 ss_hot 1.08 ff_hot 1.32}
set colours {tt #000000 ss_cold #1f5fbf ss_hot #c8420a ff_hot #2a8a3a}

# Name the settle benches with their clock rates in MS/s, and the error limit
set settle_benches {settle_200k 0.2 settle_1m 1.0 settle_2m 2.0}
set error_limit_mv 0.5

# Name the mismatch samples of settle_2m
set sample_count 5

# Name the loop benches with their rates, and the lowest frequency drawn
# Below about 100 Hz the bench's DC-path inductors shape the loop gain, so it is left out.
set loop_benches {loop_200k 0.2 loop_2m 2.0}
set loop_lowest_hz 100

# Name the start-up's span, up to the reference step at period 70, and its final window
set startup_periods 70
set final_first 60
set final_last 70
set final_tolerance 1e-4

# Name the model's sine, as the model bench runs it
set model_rate 2e6
set model_count 4096
set model_bin 2047

# Name the picture size and font
set terminal {pngcairo size 640,400 font "DejaVu Sans,9" noenhanced}

# Report progress
proc say {text} {
    puts "plots: $text"
    flush stdout
}

# Quote a text for gnuplot
proc quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

# Give one bench's corner folder, which must exist
proc corner_folder {run bench corner} {
    set path [file join $run spec $bench $corner]
    if {![file isdirectory $path]} {error "the run has no $bench at $corner (no folder $path)"}
    return $path
}

# Read figures printed as name = number from a log
# A figure printed twice, or a log that reports a void run, fails rather than pick one.
proc log_figures {path names} {
    if {![file isfile $path]} {error "no file $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regexp -line {^Error:.*$} $text line]} {error "$path reports a void run: $line"}
    set figures [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S*)\\s*\$" $text]
        set count [expr {[llength $values] / 2}]
        if {$count == 0} {error "$path prints no $name"}
        if {$count > 1} {error "$path prints $name $count times"}
        set value [lindex $values 1]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path prints $name = $value, not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Check that a log ran at the corner's supply
proc check_supply {path corner} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^Circuit: \* run at [^,]+, ([0-9.]+) v\M} $text -> volts]} {
        error "$path names no supply on its Circuit line"
    }
    set expected [dict get $::supplies $corner]
    if {abs($volts - $expected) > 1e-6} {error "$path runs at $volts V, not at the $expected V of $corner"}
    return $volts
}

# Load a bias trace with the bias bench's own reader
# bias_figures.tcl defines a procedure named load, which would hide Tcl's own, so it is kept
# in an interpreter of its own.
proc bias_reader {} {
    if {![info exists ::bias_interpreter]} {
        set ::bias_interpreter [interp create]
        $::bias_interpreter eval [list set ::argv0 {}]
        $::bias_interpreter eval [list source [file join $::root scripts bias_figures.tcl]]
    }
    return $::bias_interpreter
}

# Average a bias trace over each period up to the step, against its mean over periods 60 to 70
proc startup_averages {path} {
    set reader [bias_reader]
    set trace [$reader eval [list load $path]]
    set final [$reader eval [list average $trace $::final_first $::final_last]]
    if {!($final > 0)} {error "$path has final current $final A, not a positive one"}
    set ratios {}
    for {set period 0} {$period < $::startup_periods} {incr period} {
        lappend ratios [expr {[$reader eval [list average $trace $period [expr {$period + 1}]]] / $final}]
    }
    return [dict create final $final ratios $ratios]
}

# Write a data file of rows
proc write_data {name header rows} {
    set path [file join $::work $name]
    set handle [open $path w]
    puts $handle "# $header"
    foreach row $rows {puts $handle [join $row " "]}
    close $handle
    return $path
}

# Read a PNG's width and height from its header
proc png_size {path} {
    set handle [open $path rb]
    set header [read $handle 24]
    close $handle
    if {[string range $header 1 3] ne "PNG" || ![binary scan $header @16IuIu width height]} {
        error "$path is not a PNG"
    }
    return [list $width $height]
}

# Run gnuplot on a command file and check its picture
# gnuplot warns on stderr when it skips data, so any stderr output fails the plot.
proc draw {name commands} {
    set output [file join $::out $name.png]
    set script [file join $::work $name.gp]
    set handle [open $script w]
    puts $handle "set encoding utf8"
    puts $handle "set terminal $::terminal"
    puts $handle "set output [quote $output]"
    puts $handle $commands
    puts $handle "unset output"
    close $handle
    file delete $output
    if {[catch {exec gnuplot $script} message]} {error "gnuplot failed on $script: $message"}
    if {![file isfile $output] || [file size $output] == 0} {error "gnuplot wrote no $output"}
    lassign [png_size $output] width height
    say [format "wrote %s, %d by %d pixels, %.1f kB" $output $width $height [expr {[file size $output] / 1024.0}]]
}

# Give a title of two lines, the plot's subject and the run it came from
proc title {subject label} {
    return "set title [quote "$subject\n$label"]"
}

# Read the settle benches' error and power at every corner
proc read_settling {run} {
    set figures [dict create]
    foreach {bench rate} $::settle_benches {
        foreach corner $::corners {
            set log [file join [corner_folder $run $bench $corner] run.log]
            set values [log_figures $log {error_mv power_uw}]
            check_supply $log $corner
            if {!([dict get $values error_mv] > 0)} {
                error "$log prints error_mv = [dict get $values error_mv], which a log scale cannot show"
            }
            if {!([dict get $values power_uw] > 0)} {error "$log prints power_uw = [dict get $values power_uw], not a positive power"}
            dict set figures $bench $corner $values
        }
        say "read error_mv and power_uw of $bench at [join $::corners {, }]"
    }
    return $figures
}

# Read the bias bench's OTA currents at every corner
proc read_bias {run} {
    set figures [dict create]
    foreach corner $::corners {
        set log [file join [corner_folder $run bias $corner] post.log]
        set values [log_figures $log {final_200k_ua final_2m_ua}]
        dict for {name value} $values {
            if {!($value > 0)} {error "$log prints $name = $value, not a positive current"}
        }
        dict set figures $corner $values
    }
    say "read final_200k_ua and final_2m_ua of bias at [join $::corners {, }]"
    return $figures
}

# Read the start-up traces at tt and check them against the bias bench's figures
proc read_startup {run} {
    set folder [corner_folder $run bias tt]
    set figures [log_figures [file join $folder post.log] {final_200k_ua final_2m_ua}]
    set traces [dict create]
    foreach {tag file} {200k bias_200k.txt 2m bias_2m.txt} {
        set path [file join $folder $file]
        say "reading $path"
        set trace [startup_averages $path]
        set printed [expr {1e-6 * [dict get $figures final_${tag}_ua]}]
        set final [dict get $trace final]
        if {abs($final - $printed) > $::final_tolerance * $printed} {
            error [format "%s ends at %.5f uA, but post.log prints final_%s_ua = %.5f, so they are not from one run" \
                $path [expr {$final * 1e6}] $tag [expr {$printed * 1e6}]]
        }
        dict set traces $tag $trace
    }
    return $traces
}

# Read the held offset of settle_2m at tt and in each mismatch sample
proc read_offsets {run} {
    set offsets {}
    set names [list tt]
    for {set sample 1} {$sample <= $::sample_count} {incr sample} {lappend names tt_sample_$sample}
    foreach corner $names {
        set log [file join [corner_folder $run settle_2m $corner] run.log]
        check_supply $log tt
        lappend offsets $corner [dict get [log_figures $log offset_mv] offset_mv]
    }
    say "read offset_mv of settle_2m at tt and in samples 1 to $::sample_count"
    return $offsets
}

# Read the model's held samples and take their spectrum
proc read_spectrum {model} {
    set path [file join $model model tt verilator model_samples.txt]
    say "reading $path"
    set samples [dict get [read_columns $path {held}] held]
    if {[llength $samples] != $::model_count} {error "$path holds [llength $samples] samples, not $::model_count"}
    set sndr [dict get [spectrum_sndr $samples $::model_bin] sndr_db]
    return [dict create path $path levels [spectrum_power $samples] sndr $sndr]
}

# Run both loop benches at tt into build/datasheet/loops
proc run_loops {} {
    set folder [file join $::work loops]
    if {[file exists $folder] && ![file exists [file join $folder .signoff]]} {
        error "$folder holds files that signoff did not write, so it cannot take the loop runs"
    }
    set netlist [file join $::root build extracted sh_core_merged.spice]
    if {![file isfile $netlist]} {error "no extracted core $netlist, so the loop benches cannot run (make extraction builds it)"}
    set benches [dict keys $::loop_benches]
    say "running [join $benches { and }] at tt into $folder, two simulations at once"
    # Run from the project root, where signoff reads its configuration
    set here [pwd]
    cd $::root
    set pipe [open |[list signoff sim signoff/sample_hold.toml {*}$benches --corner tt -j 2 --out $folder 2>@1]]
    while {[gets $pipe line] >= 0} {say "signoff: $line"}
    set failed [catch {close $pipe} message]
    cd $here
    if {$failed} {error "signoff sim of the loop benches failed: $message"}

    # Read each loop gain from 100 Hz up
    set loops [dict create]
    foreach bench $benches {
        set bench_folder [file join $folder spec $bench tt]
        set figures [log_figures [file join $bench_folder run.log] {pm_deg ugb_mhz}]
        set rows [loop_rows [read_columns [file join $bench_folder loop_gain.txt] {frequency loop_mag loop_lag}]]
        if {[llength $rows] < 10} {error "$bench_folder/loop_gain.txt holds [llength $rows] rows from $::loop_lowest_hz Hz up"}
        dict set loops $bench [dict create rows $rows {*}$figures core [netlist_kind $bench_folder]]
    }
    return $loops
}

# Take a loop gain's rows from 100 Hz up as frequency, magnitude and phase
# The lag is folded onto the turn where it starts, since cph starts on an arbitrary one.
proc loop_rows {table} {
    set rows {}
    set previous 0
    foreach frequency [dict get $table frequency] magnitude [dict get $table loop_mag] lag [dict get $table loop_lag] {
        if {$frequency <= $previous} {error "the loop gain goes back in frequency at $frequency Hz"}
        set previous $frequency
        if {$frequency >= $::loop_lowest_hz} {lappend rows [list $frequency $magnitude $lag]}
    }
    if {![llength $rows]} {return {}}
    set turn [expr {360.0 * round([lindex $rows 0 2] / 360.0)}]
    return [lmap row $rows {list [lindex $row 0] [lindex $row 1] [expr {$turn - [lindex $row 2]}]}]
}

# Give the mean and the standard deviation, with n - 1, of a list
proc spread {values} {
    set count [llength $values]
    if {$count < 2} {error "$count values, too few for a standard deviation"}
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set deviation [expr {sqrt([tcl::mathop::+ {*}[lmap value $values {expr {($value - $mean) ** 2}}]] / ($count - 1))}]
    return [list $mean $deviation]
}

# Say whether a bench ran on the extracted core or on its schematic
proc netlist_kind {folder} {
    set path [file join $folder cells.spice]
    if {![file isfile $path]} {error "no file $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [expr {[regexp -line {^\* sh_core, extracted} $text] ? "extracted core" : "schematic core"}]
}

# Name the commit that the loop runs came from
# A change to the circuit or the benches that is not committed yet is marked +changes.
proc commit_name {} {
    if {[catch {exec git -C $::root rev-parse --short HEAD} commit]} {return "a tree outside git"}
    if {[catch {exec git -C $::root status --porcelain -- spice benches layout signoff} changes]} {return "commit $commit"}
    return "commit $commit[expr {$changes eq "" ? "" : "+changes"}]"
}

# Draw the end-of-hold error against the clock rate
proc plot_settling {figures label} {
    set rows {}
    foreach {bench rate} $::settle_benches {
        lappend rows [list $rate {*}[lmap corner $::corners {dict get $figures $bench $corner error_mv}]]
    }
    set data [write_data plot_settling.dat "rate_ms [join $::corners { }]" $rows]
    set plots {}
    set column 2
    foreach corner $::corners {
        lappend plots "[quote $data] using 1:$column with linespoints linewidth 1.5 pointtype 7 pointsize 0.8 linecolor rgb [quote [dict get $::colours $corner]] title [quote $corner]"
        incr column
    }
    lappend plots "$::error_limit_mv with lines dashtype 2 linewidth 1.5 linecolor rgb \"#808080\" title [quote "limit $::error_limit_mv mV"]"
    draw plot_settling [join [list \
        [title "End-of-hold error after a full-scale step" $label] \
        "set logscale xy" \
        "set xrange \[0.15:2.7\]" \
        "set xtics (\"0.2\" 0.2, \"0.5\" 0.5, \"1\" 1, \"2\" 2)" \
        "set format y \"%g\"" \
        "set xlabel \"Clock rate (MS/s)\"" \
        "set ylabel \"End-of-hold error (mV)\"" \
        "set grid" \
        "set key bottom right" \
        "plot [join $plots ", \\\n     "]"] \n]
}

# Give the whole circuit's current in uA, its power over the corner's supply, a row a rate
proc whole_currents {settling} {
    set rows {}
    foreach {bench rate} $::settle_benches {
        lappend rows [list $rate {*}[lmap corner $::corners {
            expr {[dict get $settling $bench $corner power_uw] / [dict get $::supplies $corner]}
        }]]
    }
    return $rows
}

# Draw the OTA and whole-circuit supply currents against the clock rate
proc plot_current {settling bias label} {
    set ota_rows [list \
        [list 0.2 {*}[lmap corner $::corners {dict get $bias $corner final_200k_ua}]] \
        [list 2.0 {*}[lmap corner $::corners {dict get $bias $corner final_2m_ua}]]]
    set ota [write_data plot_current_ota.dat "rate_ms [join $::corners { }] (uA)" $ota_rows]
    set whole [write_data plot_current_whole.dat "rate_ms [join $::corners { }] (uA)" [whole_currents $settling]]
    set reference [dict get $bias tt final_2m_ua]

    # Name the corners by colour and the two sets by line style
    set plots {}
    set column 2
    foreach corner $::corners {
        set colour [quote [dict get $::colours $corner]]
        lappend plots "[quote $ota] using 1:$column with linespoints linewidth 1.5 pointtype 7 pointsize 0.8 linecolor rgb $colour title [quote $corner]"
        lappend plots "[quote $whole] using 1:$column with linespoints dashtype 2 linewidth 1.5 pointtype 6 pointsize 0.8 linecolor rgb $colour notitle"
        incr column
    }
    lappend plots "$reference * x / 2.0 with lines dashtype 3 linewidth 1.5 linecolor rgb \"#808080\" title \"proportional to the rate, through tt at 2 MS/s\""
    lappend plots "keyentry with linespoints linewidth 1.5 pointtype 7 linecolor rgb \"#404040\" title \"OTA (bias)\""
    lappend plots "keyentry with linespoints dashtype 2 linewidth 1.5 pointtype 6 linecolor rgb \"#404040\" title \"whole circuit (settle)\""
    draw plot_current [join [list \
        [title "Supply current against clock rate" $label] \
        "set logscale xy" \
        "set xrange \[0.15:2.7\]" \
        "set xtics (\"0.2\" 0.2, \"0.5\" 0.5, \"1\" 1, \"2\" 2)" \
        "set format y \"%g\"" \
        "set xlabel \"Clock rate (MS/s)\"" \
        "set ylabel \"Supply current (µA)\"" \
        "set grid" \
        "set key bottom right" \
        "plot [join $plots ", \\\n     "]"] \n]
}

# Draw the loop gain's magnitude and phase at both biases
proc plot_loop {loops label} {
    set styles {loop_200k #1f5fbf loop_2m #c8420a}
    set magnitude_plots {}
    set phase_plots {}
    foreach {bench rate} $::loop_benches {
        set data [write_data plot_loop_$bench.dat "frequency_hz magnitude_db phase_deg" [dict get $loops $bench rows]]
        set colour [quote [dict get $styles $bench]]
        set name [expr {$rate < 1 ? "[expr {round($rate * 1000)}] kS/s bias" : "[format %g $rate] MS/s bias"}]
        set margin [format "%.1f° phase margin, %.2f MHz crossover" [dict get $loops $bench pm_deg] [dict get $loops $bench ugb_mhz]]
        lappend magnitude_plots "[quote $data] using 1:2 with lines linewidth 1.5 linecolor rgb $colour title [quote "$name, $margin"]"
        lappend phase_plots "[quote $data] using 1:3 with lines linewidth 1.5 linecolor rgb $colour notitle"
    }
    draw plot_loop [join [list \
        "set multiplot" \
        "set logscale x" \
        "set xrange \[$::loop_lowest_hz:1e9\]" \
        "set grid" \
        "set lmargin at screen 0.11" \
        "set rmargin at screen 0.97" \
        "# Draw the magnitude" \
        "set tmargin at screen 0.86" \
        "set bmargin at screen 0.52" \
        [title "Differential loop gain in hold at tt" $label] \
        "set format x \"\"" \
        "set ylabel \"Magnitude (dB)\"" \
        "set key top right" \
        "plot [join $magnitude_plots ", \\\n     "]" \
        "# Draw the phase" \
        "unset title" \
        "set tmargin at screen 0.48" \
        "set bmargin at screen 0.12" \
        "set format x \"%.0s%c\"" \
        "set xlabel \"Frequency (Hz)\"" \
        "set ylabel \"Phase (°)\"" \
        "set ytics 45" \
        "plot [join $phase_plots ", \\\n     "]" \
        "unset multiplot"] \n]
}

# Draw the start-up of the OTA current at both rates
proc plot_startup {traces label} {
    set plots {}
    foreach {tag name colour} {200k "200 kS/s" #1f5fbf 2m "2 MS/s" #c8420a} {
        set trace [dict get $traces $tag]
        set rows {}
        set period 0
        foreach ratio [dict get $trace ratios] {
            lappend rows [list [expr {$period + 0.5}] $ratio]
            incr period
        }
        set data [write_data plot_startup_$tag.dat "period_centre current_over_final" $rows]
        set title [format "%s, final %.3g µA" $name [expr {1e6 * [dict get $trace final]}]]
        lappend plots "[quote $data] using 1:2 with linespoints linewidth 1.5 pointtype 7 pointsize 0.5 linecolor rgb [quote $colour] title [quote $title]"
    }
    draw plot_startup [join [list \
        [title "OTA supply current from a dead start at tt" $label] \
        "set xrange \[0:$::startup_periods\]" \
        "set xtics 10" \
        "set xlabel \"Clock periods since enable\"" \
        "set ylabel \"Period-average current / final value\"" \
        "set grid" \
        "set key bottom right" \
        "plot [join $plots ", \\\n     "]"] \n]
}

# Draw the held offset at tt and in each mismatch sample
proc plot_offset {offsets label} {
    set rows {}
    set position 0
    set values {}
    foreach {corner value} $offsets {
        set name [expr {$corner eq "tt" ? "tt" : "sample [string range $corner 10 end]"}]
        lappend rows [list $position $value [quote $name]]
        if {$corner ne "tt"} {lappend values $value}
        incr position
    }
    lassign [spread $values] mean deviation
    set data [write_data plot_offset.dat "position offset_mv name" $rows]
    set summary [format "samples: mean %.2f mV, standard deviation %.2f mV" $mean $deviation]
    draw plot_offset [join [list \
        [title "Held output offset at 2 MS/s, tt and mismatch samples" $label] \
        "set style fill solid 0.6 border -1" \
        "set boxwidth 0.6" \
        "set xrange \[-0.6:[expr {$position - 0.4}]\]" \
        "set xzeroaxis linetype -1" \
        "set ylabel \"Differential output offset (mV)\"" \
        "set grid ytics" \
        "set offsets 0, 0, graph 0.15, 0" \
        "set key top left" \
        "plot [quote $data] using 1:2:xtic(3) with boxes linecolor rgb \"#1f5fbf\" title [quote $summary], \\\n     [quote $data] using 1:2:(sprintf(\"%.2f\", \$2)) with labels offset 0,char 0.8 notitle"] \n]
}

# Draw the model's output spectrum
proc plot_spectrum {spectrum label} {
    set rows {}
    set bin 0
    set lowest 0.0
    foreach level [dict get $spectrum levels] {
        lappend rows [list [expr {$bin * $::model_rate / $::model_count / 1e6}] $level]
        set lowest [expr {min($lowest, $level)}]
        incr bin
    }
    set data [write_data plot_spectrum.dat "frequency_mhz level_dbfs" $rows]
    # Keep the edges' bins off the frame, and a floor of 200 dB below the signal, which any noise lies above
    set floor [expr {max(-200, 20 * floor($lowest / 20))}]
    set title [format "SNDR %.1f dB, %d samples, signal at bin %d" [dict get $spectrum sndr] $::model_count $::model_bin]
    draw plot_spectrum [join [list \
        [title "Model output spectrum at 2 MS/s, 0.5 ps rms jitter and noise, tt" $label] \
        "set xrange \[[expr {-0.02 * $::model_rate / 2e6}]:[expr {1.02 * $::model_rate / 2e6}]\]" \
        "set xtics 0, 0.2" \
        "set yrange \[$floor:10\]" \
        "set xlabel \"Frequency (MHz)\"" \
        "set ylabel \"Level (dBFS)\"" \
        "set grid" \
        "set key top left" \
        "plot [quote $data] using 1:2 with lines linewidth 1 linecolor rgb \"#1f5fbf\" title [quote $title]"] \n]
}

# Read the command line
proc arguments {argv} {
    set usage "usage: datasheet_plots.tcl RUN_FOLDER ?-label TEXT? ?-model DIR? ?-model-label TEXT? ?-out DIR?"
    set options [dict create -label {} -model {} -model-label {} -out [file join $::root doc]]
    set run {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {[dict exists $options $word]} {
            if {![llength $argv]} {error "$word needs a value; $usage"}
            set argv [lassign $argv value]
            dict set options $word $value
        } elseif {[string index $word 0] eq "-" || $run ne ""} {
            error $usage
        } else {
            set run $word
        }
    }
    if {$run eq ""} {error $usage}
    dict set options run $run
    return $options
}

# Read every input, then run the loops and draw
proc main {argv} {
    set started [clock milliseconds]
    set options [arguments $argv]
    set run [file normalize [dict get $options run]]
    if {![file isdirectory [file join $run spec]]} {error "no run folder $run (it has no spec folder)"}
    set label [dict get $options -label]
    if {$label eq ""} {set label "run in [dict get $options run]"}
    set model [dict get $options -model]
    set ::out [file normalize [dict get $options -out]]
    set ::work [file join $::root build datasheet]
    file mkdir $::out $::work
    say "reading $run"

    # Read every figure before the loop runs, so a missing one fails early
    set settling [read_settling $run]
    set bias [read_bias $run]
    set startup [read_startup $run]
    set offsets [read_offsets $run]
    if {$model ne ""} {
        set model [file normalize $model]
        set spectrum [read_spectrum $model]
        set model_label [dict get $options -model-label]
        if {$model_label eq ""} {
            set model_label [expr {[string first $run/ $model/] == 0 ? $label : "model bench in [dict get $options -model]"}]
        }
    }
    set loops [run_loops]

    # Draw the plots
    plot_settling $settling $label
    plot_current $settling $bias $label
    set cores [lsort -unique [lmap bench [dict keys $loops] {dict get $loops $bench core}]]
    set loop_label "signoff sim of the loop benches at tt on [commit_name], [join $cores { and }]"
    plot_loop $loops $loop_label
    plot_startup $startup $label
    plot_offset $offsets $label
    if {$model ne ""} {
        plot_spectrum $spectrum $model_label
        set count 6
    } else {
        say "no -model folder given, so [file join $::out plot_spectrum.png] is skipped"
        set count 5
    }
    say [format "drew %d plots in %.1f s" $count [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Run only when started as a script
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $::argv} message]} {
        puts "Error: $message"
        exit 1
    }
}
