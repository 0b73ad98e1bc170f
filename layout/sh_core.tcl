# OTA core layout

# The core is drawn as rows of transistor units from the kit's generator. Each row has
# a tap strip below it and a wiring channel above it. Source, drain and gate columns
# rise on Metal2 to one Metal3 track per net in the channel, and Metal4 spines at the
# sides join the tracks of a net across channels. The capacitors sit in a band at the
# top with their own channel. Everything is placed symmetrically about x = 0, with the
# p-side branch on the left and the n-side branch on the right.

# Run the script under a guard
# Magic exits with status 0 after an error in a script, so the script sources itself
# inside a catch and exits with 1 on any error.
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]}]} {
        puts stderr "layout: $::errorInfo"
        exit 1
    }
    exit 0
}
set output build/layout/sh_core.gds
file mkdir [file dirname $output]

# Set the drawing grid
units microns
snap internal
set grid 0.005
proc on_grid {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}
proc paint_box {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# Set the wiring pitches
set track_pitch 0.8
set track_width 0.3
set spine_pitch 1.6
set via_half 0.15
set unit_spacing 0.8
set gate_offset 0.6

# Declare the devices: model, finger width, length, drain, gate, source
# Finger widths and lengths are those of spice/sh_bias, sh_ota, sh_boost and sh_cmfb.
# A one-finger unit's gate column rises beside its source, so each CMFB switch has its
# quiet side (vcmfb, vbn, vocm, the outputs) as its drain.
array set device {
    XMEP   {pmos 0.5 0.13 enb en vdd}
    XMEN   {nmos 0.3 0.13 enb en vss}
    XMR    {nmos 1 16 rtop iref vss}
    XMRC   {nmos 10 2 iref iref rtop}
    XMR1   {nmos 1 16 r1 iref vss}
    XMR1C  {nmos 10 2 vbp iref r1}
    XMR2   {nmos 1 16 r2 iref vss}
    XMR2C  {nmos 10 2 vbpc iref r2}
    XMR3   {nmos 1 16 r3 iref vss}
    XMR3C  {nmos 10 2 vbb iref r3}
    XMPB   {pmos 1 1 psrc vbp vdd}
    XMPBC  {pmos 1 0.5 vbp vbpc psrc}
    XMPD1  {pmos 0.5 0.5 pd1 vbpc vdd}
    XMPD2  {pmos 0.5 0.5 pd2 vbpc pd1}
    XMPD3  {pmos 0.5 0.5 pd3 vbpc pd2}
    XMPD4  {pmos 0.5 0.5 vbpc vbpc pd3}
    XMPV   {pmos 1 1 vbb vbb vdd}
    XMP2   {pmos 1 1 p2 vbp vdd}
    XMP2C  {pmos 1 0.5 vd vbpc p2}
    XMNBC  {nmos 9 1 vd vbn vfold}
    XMNB   {nmos 1 1 vfold vbn vss}
    XMF    {nmos 1 16 vd vd vbn}
    XMFS   {nmos 1 1 vbn vbn vss}
    XMP3   {pmos 1 1 p3 vbp vdd}
    XMP3C  {pmos 1 0.5 vbnc vbpc p3}
    XMND1  {nmos 0.5 0.5 vbnc vbnc nd1}
    XMND2  {nmos 0.5 0.5 nd1 vbnc nd2}
    XMND3  {nmos 0.5 0.5 nd2 vbnc nd3}
    XMND4  {nmos 0.5 0.5 nd3 vbnc nd4}
    XMND5  {nmos 0.5 0.5 nd4 vbnc nd5}
    XMND6  {nmos 0.5 0.5 nd5 vbnc nd6}
    XMND7  {nmos 0.5 0.5 nd6 vbnc nd7}
    XMND8  {nmos 0.5 0.5 nd7 vbnc vss}
    XMOP1  {pmos 0.5 0.13 vbp en vdd}
    XMOP2  {pmos 0.5 0.13 vbpc en vdd}
    XMOP3  {pmos 0.5 0.13 vbb en vdd}
    XMON1  {nmos 0.3 0.13 vbn enb vss}
    XMON2  {nmos 0.3 0.13 vbnc enb vss}
    XMON3  {nmos 0.3 0.13 iref enb vss}
    XMT    {pmos 1 1 tail vbp vdd}
    XMIP   {pmos 6 0.4 foldn inp tail}
    XMIN   {pmos 6 0.4 foldp inn tail}
    XMSP   {nmos 1 1 foldp vbn vss}
    XMSN   {nmos 1 1 foldn vbn vss}
    XMCMP  {nmos 1 1 foldp vcmgate vss}
    XMCMN  {nmos 1 1 foldn vcmgate vss}
    XMCP   {nmos 1 0.5 outp gatep foldp}
    XMCN   {nmos 1 0.5 outn gaten foldn}
    XMKP   {nmos 0.3 0.13 vdd vbnc gatep}
    XMKN   {nmos 0.3 0.13 vdd vbnc gaten}
    XMPP   {pmos 1 1 srcp vbp vdd}
    XMPN   {pmos 1 1 srcn vbp vdd}
    XMQP   {pmos 1 0.5 outp vbpc srcp}
    XMQN   {pmos 1 0.5 outn vbpc srcn}
    XBPT   {pmos 1 1 boostp_tail vbb vdd}
    XBNT   {pmos 1 1 boostn_tail vbb vdd}
    XBP1   {pmos 2 0.5 boostp_mirror vfold boostp_tail}
    XBN1   {pmos 2 0.5 boostn_mirror vfold boostn_tail}
    XBP2   {pmos 2 0.5 gatep foldp boostp_tail}
    XBN2   {pmos 2 0.5 gaten foldn boostn_tail}
    XBP3   {nmos 1 1 boostp_mirror boostp_mirror vss}
    XBN3   {nmos 1 1 boostn_mirror boostn_mirror vss}
    XBP4   {nmos 1 1 gatep boostp_mirror vss}
    XBN4   {nmos 1 1 gaten boostn_mirror vss}
    XS1PN  {nmos 0.3 0.13 vocm phi1 refp}
    XS1PP  {pmos 0.5 0.13 vocm phi1b refp}
    XS1NN  {nmos 0.3 0.13 vocm phi1 refn}
    XS1NP  {pmos 0.5 0.13 vocm phi1b refn}
    XS2PN  {nmos 0.3 0.13 vbn phi1 biasp}
    XS2NN  {nmos 0.3 0.13 vbn phi1 biasn}
    XS3PN  {nmos 0.3 0.13 outp phi2 refp}
    XS3PP  {pmos 0.5 0.13 outp phi2b refp}
    XS3NN  {nmos 0.3 0.13 outn phi2 refn}
    XS3NP  {pmos 0.5 0.13 outn phi2b refn}
    XS4PN  {nmos 0.3 0.13 vcmfb phi2 biasp}
    XS4NN  {nmos 0.3 0.13 vcmfb phi2 biasn}
}

# Name the mirror partners across the axis
array set partner {
    XMPP XMPN XMQP XMQN XMSP XMSN XMCMP XMCMN XMCP XMCN XMKP XMKN
    XBPT XBNT XBP1 XBN1 XBP2 XBN2 XBP3 XBN3 XBP4 XBN4
    XS1PN XS1NN XS1PP XS1NP XS2PN XS2NN XS3PN XS3NN XS3PP XS3NP XS4PN XS4NN
}
foreach {left right} [array get partner] {
    set partner($right) $left
}
array set net_partner {
    outp outn foldp foldn gatep gaten srcp srcn inp inn refp refn biasp biasn
    boostp_tail boostn_tail boostp_mirror boostn_mirror
}
set left_nets [array names net_partner]
foreach {left right} [array get net_partner] {
    set net_partner($right) $left
}

# Order the nets of a channel or of the spines
# The common-mode nets come first, so their columns stay short, then vss, the bias nets,
# vdd, the enable nets, the other signals and the clocks last. The supplies shield the
# bias nets. The signals of the two branches stand in pairs, p beside n, so that both
# members of a pair see the same neighbours. Alphabetical order had put vcmfb beside vbnc
# and vcmgate beside vbn, and each clock edge then kicked the bias through about 20 fF.
set quiet_nets {vcmfb vcmgate vocm}
set bias_nets {vbp vbpc vbn vbnc vbb vfold vd iref rtop r1 r2 r3 psrc p2 p3 pd1 pd2 pd3
    nd1 nd2 nd3 nd4 nd5 nd6 nd7}
set clock_nets {phi1 phi1b phi2 phi2b}
proc net_rank {net} {
    global quiet_nets bias_nets clock_nets
    if {$net in $quiet_nets} {
        return 0
    } elseif {$net eq "vss"} {
        return 1
    } elseif {$net in $bias_nets} {
        return 2
    } elseif {$net eq "vdd"} {
        return 3
    } elseif {$net in {en enb}} {
        return 4
    } elseif {$net in $clock_nets} {
        return 6
    }
    return 5
}
proc order_nets {nets} {
    global net_partner left_nets
    set ranked {}
    foreach net $nets {
        # Key a pair by its p-side name, p first
        set key "0 $net"
        if {[info exists net_partner($net)]} {
            if {$net in $left_nets} {
                set key "1 $net 0"
            } else {
                set key "1 $net_partner($net) 1"
            }
        }
        lappend ranked [list [net_rank $net] $key $net]
    }
    set ordered {}
    foreach item [lsort -index 0 -integer [lsort -index 1 $ranked]] {
        lappend ordered [lindex $item 2]
    }
    return $ordered
}

# Interleave the units of each device evenly
# Each unit takes the key (k + 0.5) / count, so every device spreads over the whole run.
proc interleave {counts} {
    set keyed {}
    set order 0
    foreach {name count} $counts {
        for {set k 0} {$k < $count} {incr k} {
            lappend keyed [list [expr {($k + 0.5) / $count}] $order $name]
        }
        incr order
    }
    set sequence {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend sequence [lindex $item 2]
    }
    return $sequence
}

# Mirror a half row about the axis
proc mirror {sequence} {
    global partner
    set mirrored {}
    foreach unit [lreverse $sequence] {
        lassign $unit name fingers flipped
        if {[info exists partner($name)]} {
            set name $partner($name)
        }
        lappend mirrored [list $name $fingers [expr {$flipped ne "" && $flipped ? 0 : 1}]]
    }
    return $mirrored
}

# Build a symmetric row from unit counts
# A unit is {device fingers flipped}; a flipped unit has its drain on the right and its
# gate column on the left. Paired devices sit wholly on the left and mirror to the
# right; an unpaired device splits in half, and its odd unit goes to the centre, as do
# the extra units given.
proc symmetric_row {fingers counts {extra {}}} {
    global partner
    set left {}
    set centre {}
    foreach {name count} $counts {
        if {[info exists partner($name)]} {
            lappend left $name $count
        } else {
            lappend left $name [expr {$count / 2}]
            if {$count % 2} {
                lappend centre [list $name $fingers]
            }
        }
    }
    set half {}
    foreach name [interleave $left] {
        lappend half [list $name $fingers]
    }
    return [concat [list [list DUMMY $fingers]] $half $extra $centre [mirror [concat $half $extra]] [list [list DUMMY $fingers 1]]]
}

# Put units in the middle of a symmetric row
proc at_centre {row units} {
    set middle [expr {[llength $row] / 2}]
    return [concat [lrange $row 0 [expr {$middle - 1}]] $units [lrange $row $middle end]]
}

# Lay out the rows, bottom to top
# A dummy closes each row of matched units at both ends. The odd finger of a 7-finger or
# 5-finger device, and the one-finger sink unit of the bias, stand next to the axis.
set rows {}
lappend rows [list nmos [symmetric_row 1 {XMR2 1 XMR 2 XMR1 2 XMR3 1 XMF 2}]]
lappend rows [list nmos [symmetric_row 2 {XMR2C 2 XMRC 4 XMR1C 4 XMR3C 2}]]
lappend rows [list nmos [at_centre [symmetric_row 2 {XMSP 11 XMCMP 11 XMNB 2}] {{XMFS 1}}]]
lappend rows [list nmos {{XMNBC 4} {XMNBC 4 1}}]
set logic {{XMEN 1} {XMON1 1} {XMON2 1} {XMON3 1} {XMND1 1} {XMND2 1} {XMND3 1} {XMND4 1}}
set stack {{XMND5 1} {XMND6 1} {XMND7 1} {XMND8 1}}
# Order the CMFB switches so that no clocked gate column stands beside vcmfb or vbn
# Beside phi2 columns on both sides, vcmfb had 6.7 fF to phi2, and the kick at each
# clock edge raised the OTA current's in-period ripple to 2.6% at 200 kS/s.
set switches {{XMKP 1} {XS2PN 1} {XS1PN 1} {XS3PN 1} {XBP3 1} {XS4PN 1} {XBP4 1}}
set cascodes [lrange [symmetric_row 2 {XMCP 6}] 1 end-1]
lappend rows [list nmos [concat $logic $switches {{DUMMY 2}} $cascodes {{DUMMY 2}} [mirror $switches] $stack]]
set logic {{XMEP 1} {XMOP1 1} {XMOP2 1} {XMOP3 1} {XS1PP 1} {XS3PP 1} {XBP1 2} {XBP2 2}}
set stack {{XMPD1 1} {XMPD2 1} {XMPD3 1} {XMPD4 1}}
lappend rows [list pmos [concat [lrange $logic 0 3] [lrange $logic 4 end] \
    {{DUMMY 2} {XMIP 2} {XMIN 2} {XMIN 2} {XMIP 2} {DUMMY 2}} [mirror [lrange $logic 4 end]] $stack]]
lappend rows [list pmos [at_centre [symmetric_row 2 {XMQP 12 XMPBC 2 XMP2C 2 XMP3C 1 XBPT 3 XMPV 1} {{XBPT 1}}] {{XMP2C 1}}]]
lappend rows [list pmos [at_centre [symmetric_row 2 {XMPP 12 XMT 20 XMPB 2 XMP2 2 XMP3 1}] {{XMP2 1}}]]

# Declare the capacitors, left to right: name, side, top plate, bottom plate
set capacitors {
    {XCCP 5 gatep vss}
    {XCRP 4 refp biasp}
    {XCSP 7 outp vcmfb}
    {XCO 25 outp outn}
    {XCSN 7 outn vcmfb}
    {XCRN 4 refn biasn}
    {XCCN 5 gaten vss}
}

# Name the ports
set ports {vdd vss en iref inp inn outp outn vocm phi1 phi1b phi2 phi2b vcmfb vcmgate}

# Generate one cell for each unit kind, and read its geometry
# The generator's diffusion contacts give the source and drain columns, drain first as
# its labels have it, and its poly contacts the gate strap.
proc unit_cell {model width length fingers} {
    global unit_cells
    set key "$model $width $length $fingers"
    if {[info exists unit_cells($key)]} {
        return $unit_cells($key)
    }
    set name [generate sg13_lv_$model w $width l $length nf $fingers \
        guard 0 conn_gates 1 topc 1 botc 0 viagate 0 viasrc 100 viadrn 100]
    set path build/layout/cells/$name.mag
    file mkdir build/layout/cells
    save_cell $name $path
    set unit_cells($key) [list $name {*}[read_geometry $path]]
    return $unit_cells($key)
}

# Generate a kit cell and return its name
# The generator places an instance in the edit cell, which is deleted again.
proc generate {kind args} {
    box 0 0 0 0
    magic::gencell sg13g2::$kind generated {*}$args
    set name [instance list celldef generated]
    select cell generated
    delete
    return $name
}

# Save a generated cell without changing the edit cell
proc save_cell {name path} {
    set here [pwd]
    cd [file dirname $path]
    writeall force $name
    cd $here
}

# Read the columns, diffusion and gate strap of a generated unit
proc read_geometry {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp {magscale 1 2} $text]} {
        set scale 0.005
    }
    set layer ""
    set columns {}
    set diffusion_low 1e9
    set diffusion_high -1e9
    set strap_low 1e9
    set strap_high -1e9
    set centres {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            continue
        }
        if {$layer in {ndiff pdiff ndiffc pdiffc}} {
            set diffusion_low [expr {min($diffusion_low, $y1 * $scale)}]
            set diffusion_high [expr {max($diffusion_high, $y2 * $scale)}]
        }
        if {$layer in {ndiffc pdiffc}} {
            lappend centres [expr {($x1 + $x2) / 2.0 * $scale}]
        } elseif {$layer eq "polycont"} {
            set strap_low [expr {min($strap_low, $y1 * $scale)}]
            set strap_high [expr {max($strap_high, $y2 * $scale)}]
        }
    }
    # Name the columns from the left: drain, source, drain and so on
    set kind D
    foreach centre [lsort -real -unique $centres] {
        lappend columns [list $centre $kind]
        set kind [expr {$kind eq "D" ? "S" : "D"}]
    }
    if {[llength $columns] < 2 || $strap_low > $strap_high} {
        error "layout: cannot read the columns or gate strap of $path"
    }
    return [list [lsort -real -index 0 $columns] $diffusion_low $diffusion_high $strap_low $strap_high]
}

# Nets of one unit: drain, gate, source
proc unit_nets {name model} {
    global device
    if {$name eq "DUMMY"} {
        set rail [expr {$model eq "pmos" ? "vdd" : "vss"}]
        return [list $rail $rail $rail]
    }
    return [lrange $device($name) 3 5]
}

# Record a column that must reach its net's track
# Each entry: net, x, bottom of the column
proc want_track {row net x bottom} {
    global wants
    lappend wants($row) [list $net $x $bottom]
}

# Start the top cell
load sh_core -force
box 0 0 0 0
snap internal

# Place the rows
set row_base 0
set row_index 0
set half_widths {}
foreach row $rows {
    lassign $row model units
    set wants($row_index) {}
    # Measure the row
    # Units stand 0.8 um apart, plus 0.6 um for each gate column between them.
    set placed {}
    set width 0
    set previous_gate_right 0
    foreach unit $units position [lsearch -all $units *] {
        lassign $unit name fingers flipped
        set flipped [expr {$flipped eq "" ? 0 : $flipped}]
        if {$name eq "DUMMY"} {
            # Size a dummy as its neighbour
            set reference [lindex $units [expr {$position + 1}] 0]
            if {$reference in {DUMMY {}}} {
                set reference [lindex $units [expr {$position - 1}] 0]
            }
            lassign $device($reference) - finger_width length
        } else {
            lassign $device($name) - finger_width length
        }
        set cell [unit_cell $model $finger_width $length $fingers]
        set columns [lindex $cell 1]
        set span [expr {[lindex $columns end 0] - [lindex $columns 0 0]}]
        set gap [expr {$position == 0 ? 0 : $unit_spacing + $gate_offset * ($previous_gate_right + $flipped)}]
        set width [expr {$width + $gap}]
        lappend placed [list $name $cell $flipped $width]
        set width [expr {$width + $span}]
        set previous_gate_right [expr {!$flipped}]
    }
    lappend half_widths [expr {$width / 2.0}]
    # Align every unit's diffusion bottom on the row base
    set top 0
    foreach item $placed {
        lassign $item name cell flipped offset
        lassign $cell cellname columns diffusion_low diffusion_high strap_low strap_high
        set origin_x [on_grid [expr {$offset - $width / 2.0 - [lindex $columns 0 0]}]]
        set origin_y [on_grid [expr {$row_base + 1.5 - $diffusion_low}]]
        getcell $cellname child 0 0 parent ${origin_x}um ${origin_y}um
        lassign [unit_nets $name $model] drain gate source
        # Raise each source and drain column
        # A flipped unit takes its columns from the right, so its drain is on the right.
        set kinds {}
        foreach column $columns {
            lappend kinds [lindex $column 1]
        }
        if {$flipped} {
            set kinds [lreverse $kinds]
        }
        foreach column $columns kind $kinds {
            set column_x [lindex $column 0]
            set net [expr {$kind eq "D" ? $drain : $source}]
            want_track $row_index $net [expr {$origin_x + $column_x}] [expr {$origin_y + $diffusion_high - 0.2}]
        }
        # Lengthen the first metal of narrow columns
        # A column of a finger under 0.6 um has too little Metal1 area (M1.d). It grows
        # downwards, since the gate contact sits close above it.
        if {$diffusion_high - $diffusion_low < 0.6} {
            foreach column $columns {
                set column_x [expr {$origin_x + [lindex $column 0]}]
                paint_box metal1 [expr {$column_x - 0.15}] [expr {$origin_y + $diffusion_low - 0.25}] [expr {$column_x + 0.15}] [expr {$origin_y + $diffusion_low + 0.1}]
            }
        }
        # Bring the gate strap out past the outer column
        set strap_middle [expr {$origin_y + ($strap_low + $strap_high) / 2.0}]
        if {$flipped} {
            set edge_x [expr {$origin_x + [lindex $columns 0 0]}]
            set gate_x [expr {$edge_x - $gate_offset}]
            paint_box metal1 [expr {$gate_x - $via_half}] [expr {$origin_y + $strap_low}] $edge_x [expr {$origin_y + $strap_high}]
        } else {
            set edge_x [expr {$origin_x + [lindex $columns end 0]}]
            set gate_x [expr {$edge_x + $gate_offset}]
            paint_box metal1 $edge_x [expr {$origin_y + $strap_low}] [expr {$gate_x + $via_half}] [expr {$origin_y + $strap_high}]
        }
        paint_box via1 [expr {$gate_x - $via_half}] [expr {$strap_middle - $via_half}] [expr {$gate_x + $via_half}] [expr {$strap_middle + $via_half}]
        want_track $row_index $gate $gate_x [expr {$strap_middle - $via_half}]
        set top [expr {max($top, $origin_y + $strap_high + $via_half)}]
    }
    # Draw the tap strip below the row
    set left [expr {-$width / 2.0 - 2.0}]
    set right [expr {$width / 2.0 + 2.0}]
    set rail [expr {$model eq "pmos" ? "vdd" : "vss"}]
    set contact [expr {$model eq "pmos" ? "nsc" : "psc"}]
    set implant [expr {$model eq "pmos" ? "nsd" : "psd"}]
    paint_box $contact $left $row_base $right [expr {$row_base + 0.3}]
    paint_box $implant [expr {$left - 0.07}] [expr {$row_base - 0.07}] [expr {$right + 0.07}] [expr {$row_base + 0.37}]
    paint_box metal1 [expr {$left - 0.05}] $row_base [expr {$right + 0.05}] [expr {$row_base + 0.3}]
    foreach end_x [list [expr {$left + 0.3}] [expr {$right - 0.3}]] {
        paint_box via1 [expr {$end_x - $via_half}] [expr {$row_base}] [expr {$end_x + $via_half}] [expr {$row_base + 0.3}]
        want_track $row_index $rail $end_x $row_base
    }
    # Cover a PMOS row with one well
    if {$model eq "pmos"} {
        paint_box nwell [expr {$left - 0.5}] [expr {$row_base - 0.6}] [expr {$right + 0.5}] [expr {$top + 0.3}]
    }
    set channel_base($row_index) [expr {$top + 0.8}]
    set row_base [expr {$channel_base($row_index) + 0.6}]
    # Leave room for the channel, whose tracks are counted below
    set nets {}
    foreach want $wants($row_index) {
        if {[lindex $want 0] ni $nets} {
            lappend nets [lindex $want 0]
        }
    }
    set channel_nets($row_index) [order_nets $nets]
    set row_base [expr {$row_base + [llength $nets] * $track_pitch + 1.5}]
    incr row_index
}

# Place the capacitors in a band at the top
# Each plate leaves by a tab below the capacitor: the bottom plate on Metal5 to a Via4,
# the top plate on TopMetal1 to a TopVia1 pad beside the bottom plate, then a Via4.
# A TopVia1 drawn over the whole pad gets cuts near its edge: draw it 0.62 um square in
# the middle of the TopMetal1 pad.
set cap_channel $row_index
set wants($cap_channel) {}
set cap_channel_base $row_base
set cap_nets {}
foreach capacitor $capacitors {
    lappend cap_nets [lindex $capacitor 2] [lindex $capacitor 3]
}
set cap_nets [order_nets [lsort -unique $cap_nets]]
set channel_nets($cap_channel) $cap_nets
set channel_base($cap_channel) $cap_channel_base
set cap_base [expr {$cap_channel_base + [llength $cap_nets] * $track_pitch + 4.5}]
set cap_width 0
foreach capacitor $capacitors {
    set cap_width [expr {$cap_width + [lindex $capacitor 1] + 1.2 + 3.0}]
}
set x [expr {-($cap_width - 3.0) / 2.0}]
foreach capacitor $capacitors {
    lassign $capacitor name side top_net bottom_net
    set plate [expr {$side / 2.0 + 0.6}]
    set centre_x [expr {$x + $plate}]
    set centre_y [expr {$cap_base + $plate}]
    if {![info exists cap_cells($side)]} {
        set cap_cells($side) [generate cap_cmim w $side l $side]
    }
    set cellname $cap_cells($side)
    getcell $cellname child 0 0 parent [on_grid $centre_x]um [on_grid $centre_y]um
    # Bottom plate tab
    set tab_x [expr {$centre_x - $side / 2.0 + 0.3}]
    paint_box metal5 [expr {$tab_x - 0.3}] [expr {$cap_base - 1.4}] [expr {$tab_x + 0.3}] [expr {$cap_base + 0.1}]
    paint_box via4 [expr {$tab_x - $via_half}] [expr {$cap_base - 1.4}] [expr {$tab_x + $via_half}] [expr {$cap_base - 1.1}]
    paint_box metal4 [expr {$tab_x - $via_half}] [expr {$cap_base - 1.4}] [expr {$tab_x + $via_half}] [expr {$cap_base - 1.1}]
    want_track $cap_channel $bottom_net $tab_x [expr {$cap_base - 1.1}]
    # Top plate tab and its pad
    set pad_x [expr {$centre_x + $side / 2.0 - 1.2}]
    paint_box metal6 [expr {$pad_x - 0.9}] [expr {$cap_base - 3.0}] [expr {$pad_x + 0.9}] [expr {$cap_base + 1.4}]
    paint_box via5 [expr {$pad_x - 0.31}] [expr {$cap_base - 2.41}] [expr {$pad_x + 0.31}] [expr {$cap_base - 1.79}]
    paint_box metal5 [expr {$pad_x - 0.9}] [expr {$cap_base - 3.9}] [expr {$pad_x + 0.9}] [expr {$cap_base - 1.2}]
    paint_box via4 [expr {$pad_x - $via_half}] [expr {$cap_base - 3.8}] [expr {$pad_x + $via_half}] [expr {$cap_base - 3.5}]
    want_track $cap_channel $top_net $pad_x [expr {$cap_base - 3.5}]
    set x [expr {$x + 2 * $plate + 3.0}]
}

# Place the spines
# A net that meets more than one channel gets a Metal4 spine. Nets of the p-side branch
# take the left side and their partners the same place on the right; the rest the right.
set half_width [expr {max([tcl::mathfunc::max {*}$half_widths], $cap_width / 2.0) + 3.0}]
foreach channel [array names channel_nets] {
    foreach net $channel_nets($channel) {
        dict lappend uses $net $channel
    }
}
set spine_index 0
foreach net [order_nets [dict keys $uses]] {
    if {[llength [dict get $uses $net]] < 2 || [info exists spine_x($net)]} {
        continue
    }
    set spine_x($net) [expr {$half_width + $spine_index * $spine_pitch}]
    if {[info exists net_partner($net)]} {
        set spine_x($net_partner($net)) [expr {-$spine_x($net)}]
        if {$net in $left_nets} {
            set spine_x($net) [expr {-$spine_x($net)}]
            set spine_x($net_partner($net)) [expr {-$spine_x($net)}]
        }
    }
    incr spine_index
}

# Draw the channels: one Metal3 track per net, columns up on Metal2, Via2 on the track
foreach channel [lsort -integer [array names channel_nets]] {
    set index 0
    foreach net $channel_nets($channel) {
        set track_y($channel,$net) [expr {$channel_base($channel) + $index * $track_pitch + $track_width / 2.0}]
        incr index
    }
    foreach net $channel_nets($channel) {
        set low 1e9
        set high -1e9
        set y $track_y($channel,$net)
        foreach want $wants($channel) {
            lassign $want want_net x bottom
            if {$want_net ne $net} {
                continue
            }
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            if {$bottom < $y} {
                paint_box metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $y
                paint_box via2 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
            } else {
                paint_box metal4 [expr {$x - $via_half}] $y [expr {$x + $via_half}] $bottom
                paint_box via3 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
            }
        }
        if {[info exists spine_x($net)]} {
            set low [expr {min($low, $spine_x($net))}]
            set high [expr {max($high, $spine_x($net))}]
            paint_box via3 [expr {$spine_x($net) - $via_half}] [expr {$y - $via_half}] [expr {$spine_x($net) + $via_half}] [expr {$y + $via_half}]
            lappend spine_span($net) $y
        }
        if {$high - $low < 0.6} {
            set high [expr {$low + 0.6}]
        }
        paint_box metal3 [expr {$low - $via_half}] [expr {$y - $track_width / 2.0}] [expr {$high + $via_half}] [expr {$y + $track_width / 2.0}]
        set port_place($net) [list [expr {$low - $via_half}] [expr {$y - $track_width / 2.0}] [expr {$high + $via_half}] [expr {$y + $track_width / 2.0}]]
    }
}

# Draw the spines on Metal4
foreach net [array names spine_span] {
    set low [tcl::mathfunc::min {*}$spine_span($net)]
    set high [tcl::mathfunc::max {*}$spine_span($net)]
    paint_box metal4 [expr {$spine_x($net) - $via_half}] [expr {$low - $via_half}] [expr {$spine_x($net) + $via_half}] [expr {$high + $via_half}]
}

# Label the ports on their top-cell Metal3
set index 1
foreach net $ports {
    if {![info exists port_place($net)]} {
        error "layout: port $net has no track"
    }
    lassign $port_place($net) x1 y1 x2 y2
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $net c metal3
    port make $index
    incr index
}

# Label the inner nets that benches read by name
foreach net {vbn} {
    lassign $port_place($net) x1 y1 x2 y2
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $net c metal3
}

# Write the layout
select top cell
gds write $output
puts "layout: wrote $output"
