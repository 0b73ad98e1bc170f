#!/usr/bin/env tclsh
# Model bench at one corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_figures.tcl]
source [file join $root scripts spectrum.tcl]

# Name the decks, in the order they run
set decks {model_clock model_ota model_network}

# Name the lines of a second attempt at a deck that stops with timestep too small
# The network deck's transients stop in about 1 of 50 runs at their first timepoint, and other
# DC-path inductors move that point. No other stop is run again.
set second_attempts {model_network {".param transient_cm_henry=1e4 transient_input_henry=1e7"}}

# Name the model's run settings
# The tick of 0.25 ns puts the hold's start and end within 0.125 ns of the transistor's, a
# change of 0.7% in the end-of-hold error at the loop's time constant of about 19 ns.
set tick 0.25e-9
set seed 1
set sample_rate 2e6
set sine_samples 4096
set sine_cycles 2047
set sine_amplitude 0.4
set sine_jitter 0.5e-12

# Name the stressed point, a hold cut to half its length
set cut_share 0.5

# Name the largest difference between the two simulators
set simulator_tolerance 1e-9

# Report progress
proc say {text} {
    puts "model: $text"
    flush stdout
}

# Read one setting of the environment
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {error "$name is not set, so the bench has no corner to run"}
    return $::env($name)
}

# List the subcircuits that the configured netlist defines
proc netlist_cells {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set cells {}
    foreach {whole name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend cells [string tolower $name]
    }
    if {![llength $cells]} {error "$path defines no subcircuit"}
    return $cells
}

# Read a file whole
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Write a deck's body with its includes resolved
# A schematic of a configured cell is dropped, since the netlist brings that cell. Bench files are
# copied in place, and other files are named by their full path.
proc flatten {path cells} {
    set folder [file dirname $path]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set body {}
    foreach line $lines {
        if {![regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            lappend body $line
            continue
        }
        set target [file normalize [file join $folder $name]]
        set cell [string tolower [file rootname [file tail $target]]]
        if {[file dirname $target] eq [file join $::root spice] && $cell in $cells} {
            lappend body "* $cell comes from the configured netlist"
        } elseif {[file dirname $target] eq [file join $::root benches]} {
            lappend body "* from [file tail $target]" {*}[flatten $target $cells]
        } else {
            if {![file isfile $target]} {error "$path includes $name, which does not exist"}
            lappend body ".include $target"
        }
    }
    return $body
}

# Run one deck and return the figures that it prints
# A deck that stops with timestep too small runs once more with the lines given, which follow
# its body so that they override it. The first attempt's deck and log are kept beside.
proc run_deck {name cells {second {}}} {
    set source [file join $::root benches $name.sp]
    set deck [file join $::env(SIGNOFF_DIR) $name.sp]
    set log [file join $::env(SIGNOFF_DIR) $name.log]
    set body [flatten $source $cells]
    set lines [list "* $name at corner $::env(SIGNOFF_CORNER)" ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" {*}[lrange $body 1 end]]
    set handle [open $deck w]
    puts $handle [join $lines \n]
    close $handle

    say "running $name.sp in ngspice"
    set status [catch {exec ngspice -b $deck >& $log} message]
    set text [slurp $log]

    # Run a deck that stopped on its time step once more
    if {!$status && [llength $second] && [regexp {Timestep too small} $text]} {
        file rename -force $deck [file join $::env(SIGNOFF_DIR) $name.first.sp]
        file rename -force $log [file join $::env(SIGNOFF_DIR) $name.first.log]
        say "$name.sp stopped with timestep too small, running it once more with [join $second {, }]"
        set handle [open $deck w]
        puts $handle [join [concat $lines $second] \n]
        close $handle
        set status [catch {exec ngspice -b $deck >& $log} message]
        set text [slurp $log]
    }

    # Fail on a crash, an error line or a run that stopped early
    if {$status} {error "ngspice failed on $name.sp ($message), see $log"}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line] || [regexp {simulation\(s\) aborted|Timestep too small} $line]} {
            error "ngspice reports \"[string trim $line]\" on $name.sp, see $log"
        }
    }
    if {[string first "run done" $text] < 0} {error "$name.sp did not finish, see $log"}

    set figures {}
    foreach {whole key value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $text] {
        if {![string is double -strict $value]} {error "$name.sp printed $key = $value, not a number"}
        dict set figures $key $value
    }
    return $figures
}

# Take a figure that a deck must print
proc figure {figures key deck} {
    if {![dict exists $figures $key]} {error "$deck.sp printed no $key"}
    return [dict get $figures $key]
}

# Write the model's parameter file
proc write_parameters {path parameters} {
    set handle [open $path w]
    puts $handle "// Model parameters at corner $::env(SIGNOFF_CORNER), written by scripts/model_bench.tcl"
    dict for {name value} $parameters {
        if {$name in {SEED SINE_SAMPLES SINE_CYCLES}} {
            puts $handle "localparam int $name = $value;"
        } else {
            puts $handle [format "localparam real %s = %.12e;" $name $value]
        }
    }
    close $handle
}

# Run a simulator's command in a folder and return its output
proc run_tool {folder what args} {
    set log [file join $folder run.log]
    say "$what"
    if {[catch {exec {*}$args >& $log} message]} {
        error "$what failed ($message), see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# Read the three step values that a model run prints
proc step_values {text simulator} {
    if {[string first "model run done" $text] < 0} {error "the model run in $simulator did not finish"}
    foreach key {step_hold_volts step_cut_volts step_long_volts} {
        if {![regexp -line "^$key = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
            error "the model run in $simulator printed no $key"
        }
        dict set values $key $value
    }
    return $values
}

proc main {} {
    global tick seed sample_rate sine_samples sine_cycles sine_amplitude sine_jitter cut_share simulator_tolerance

    set directory [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    set kelvin [expr {[setting SIGNOFF_TEMP] + 273.15}]
    setting SIGNOFF_CORNER
    setting SIGNOFF_HEADER
    set cells [netlist_cells [setting SIGNOFF_NETLIST]]
    cd $directory

    # Run the transistor benches
    foreach deck $::decks {
        set second [expr {[dict exists $::second_attempts $deck] ? [dict get $::second_attempts $deck] : {}}]
        dict set printed $deck [run_deck $deck $cells $second]
    }
    set ota [dict get $printed model_ota]
    set network_run [dict get $printed model_network]
    foreach key {step_at slew_volts full_volts slew_stop full_stop} {
        set $key [figure $network_run $key model_network]
    }

    # Take the hold's timing from the clock generator
    set clock [clock_timing clock.txt $vdd]
    set hold [dict get $clock hold_time]
    set cut [expr {$cut_share * $hold}]
    set long [expr {4 * $hold}]
    if {$step_at + $long >= $full_stop} {error "the full-scale step stops at $full_stop s, before a hold four times as long"}
    say [format "hold %.2f ns after a delay of %.2f ns" [expr {$hold * 1e9}] [expr {[dict get $clock hold_delay] * 1e9}]]

    # Take the network's capacitances and the gm figures
    set sample_cap [figure $ota sample_cap model_ota]
    set network [network_figures $sample_cap [figure $ota input_cap model_ota] [figure $ota output_cap model_ota] $sample_cap]
    set feedback [dict get $network feedback]
    set load [dict get $network load]
    set gamma [noise_factor [figure $ota drain_noise model_ota] [figure $ota noise_gm model_ota] $kelvin]

    # Take the linear range, the loop's poles and the slew rate
    set transfer [transfer_fit transfer.txt]
    set loop [open_loop_fit open_loop.txt 1.0]
    # Read the large step for its slew rate over the part that the model slews
    # The rate is the mean from 10% of the step to where Vlin/beta of it is left. The input pair
    # leaves full steering gradually, and a 10% to 50% rate left the model's hand-over 4 ns early at
    # tt and its error at half a hold 33% low.
    set slew_end [expr {$slew_stop - $step_at - 10e-9}]
    set slew_read [expr {$slew_end - 20e-9}]
    set handover [expr {[dict get $transfer linear_range] / $feedback}]
    set slew [step_figures slew_step.txt $step_at $slew_volts $slew_read $slew_read $slew_end $handover]
    set transistor [step_figures full_step.txt $step_at $full_volts $hold $cut $long]

    # Gather the model's parameters
    set pi [expr {acos(-1)}]
    set parameters [dict create \
        SLEW_RATE [dict get $slew slew_rate] \
        LINEAR_RANGE [dict get $transfer linear_range] \
        DC_GAIN [expr {[dict get $loop dc_gain] / $feedback}] \
        POLE1 [expr {2 * $pi * [dict get $loop pole1_hz]}] \
        POLE2 [expr {2 * $pi * [dict get $loop pole2_hz]}] \
        FEEDBACK $feedback \
        LOAD $load \
        SAMPLE_CAP $sample_cap \
        GM1 [figure $ota gm1 model_ota] \
        GM2 [figure $ota gm2 model_ota] \
        GM3 [figure $ota gm3 model_ota] \
        GAMMA $gamma \
        TEMPERATURE $kelvin \
        HOLD_DELAY [dict get $clock hold_delay] \
        TICK $tick \
        SEED $seed \
        STEP_VOLTS $full_volts \
        HOLD_TIME $hold \
        CUT_TIME $cut \
        LONG_TIME $long \
        SAMPLE_RATE $sample_rate \
        SINE_SAMPLES $sine_samples \
        SINE_CYCLES $sine_cycles \
        SINE_AMPLITUDE $sine_amplitude \
        SINE_JITTER $sine_jitter]
    write_parameters model_parameters.svh $parameters
    dict for {name value} $parameters {say [format "%-14s %.6g" $name $value]}

    # Build and run the model in both simulators
    set sources [list [file join $::root model sh_model.sv] [file join $::root model sh_model_run.sv]]
    file mkdir verilator icarus
    run_tool verilator "building the model in Verilator" \
        verilator --binary --timing --build-jobs 1 -Wno-fatal --top-module sh_model_run \
        --Mdir [file join $directory verilator obj] +incdir+$directory {*}$sources -o sh_model_run
    cd verilator
    set text [run_tool . "running the step and the sine in Verilator" ./obj/sh_model_run +sine]
    set from_verilator [step_values $text Verilator]
    cd $directory
    run_tool icarus "building the model in Icarus Verilog" \
        iverilog -g2012 -I $directory -s sh_model_run -o [file join $directory icarus sh_model_run.vvp] {*}$sources
    cd icarus
    set from_icarus [step_values [run_tool . "running the step in Icarus Verilog" vvp -n sh_model_run.vvp] Icarus]
    cd $directory

    # Check that the simulators agree
    dict for {key value} $from_verilator {
        set other [dict get $from_icarus $key]
        if {abs($value - $other) > $simulator_tolerance} {
            error [format "Verilator and Icarus differ in %s: %.12g V and %.12g V" $key $value $other]
        }
    }

    # Compare the model with the transistors
    set model_error [expr {1000 * abs([dict get $from_verilator step_hold_volts] - [dict get $from_verilator step_long_volts])}]
    set model_cut_error [expr {1000 * abs([dict get $from_verilator step_cut_volts] - [dict get $from_verilator step_long_volts])}]
    set transistor_error [dict get $transistor error_mv]
    set transistor_cut_error [dict get $transistor cut_error_mv]
    set spectrum [spectrum_sndr [dict get [read_columns verilator/model_samples.txt held] held] $sine_cycles]
    set noise [sampled_noise $kelvin $sample_cap $feedback $load {*}[lmap key {gm1 gm2 gm3} {figure $ota $key model_ota}] $gamma]

    # Print the figures
    set results [dict create \
        agreement [agreement $model_error $transistor_error] \
        stressed_agreement [agreement $model_cut_error $transistor_cut_error] \
        error_mv $model_error \
        transistor_error_mv $transistor_error \
        stressed_error_mv $model_cut_error \
        transistor_stressed_error_mv $transistor_cut_error \
        cut_ns [expr {$cut * 1e9}] \
        sndr_db [dict get $spectrum sndr_db] \
        noise_uv [expr {1e6 * $noise}] \
        slew_v_per_us [expr {[dict get $slew slew_rate] / 1e6}] \
        linear_range_mv [expr {1000 * [dict get $transfer linear_range]}] \
        loop_gain_db [expr {20 * log10([dict get $loop dc_gain])}] \
        pole1_khz [expr {[dict get $loop pole1_hz] / 1e3}] \
        pole2_mhz [expr {[dict get $loop pole2_hz] / 1e6}] \
        crossover_mhz [expr {[dict get $loop crossover_hz] / 1e6}] \
        feedback $feedback \
        load_pf [expr {$load * 1e12}] \
        sample_cap_pf [expr {$sample_cap * 1e12}] \
        gamma $gamma \
        time_constant_ns [expr {[dict get $transistor time_constant] * 1e9}] \
        hold_ns [expr {$hold * 1e9}]]
    dict for {key value} $results {puts [format "%s = %.6g" $key $value]}
}

# Run when called as a script, so that the tests can source the procedures
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts "Error: $message"
        exit 1
    }
}
