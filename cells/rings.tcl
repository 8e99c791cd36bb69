#!/usr/bin/env tclsh
# Types out ring_ref.sch and ring_sense.sch (into cells/, or the folder given). Edit this file, not its output.

set here [file dirname [file normalize [info script]]]
set out [expr {[llength $argv] ? [lindex $argv 0] : $here}]
if {![file isdirectory $out]} {
    puts stderr "rings.tcl: no folder $out"
    exit 1
}

# SIZES
# Counted ring C: short-channel plain stages, so the period follows threshold
# voltage (about -0.09 %/C at 0.89 V). The MIM load per stage sets the period
# without the temperature-dependent gate capacitance that a MOS load would add.
# Five stages keep the simulated window short; the MIM is sized so that T_C
# shortens with T_W and N stays near 560 at tt and 25 C.
set ref(stages)   5
set ref(wp)       0.3u
set ref(wn)       0.15u
set ref(wn_nand)  0.3u
set ref(mim)      1.83e-6
set ref(tap)      2

# Window ring W: 2-high stacks of 0.35 um devices run near long-channel
# behaviour, mobility-dominated (about +0.13 %/C), and move least over corners.
set sense(stages)  5
set sense(wp)      0.6u
set sense(wn)      0.3u
set sense(l)       0.35u
set sense(wen)     2u
set sense(tap)     2

# Matches the input pair of lvl_shift, so every stage sees the same load.
set dummy(w) 0.5u
set dummy(l) 0.13u

# SHEET
# Stages sit in one row at a fixed pitch, each with its input on the left and
# its output on the right at y = 0. The rails run along the top and bottom.
set pitch 480
set left -400

proc header {} {
    global count
    set count 0
    return "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
}

# flip 1 ends the text at x
proc note {x y words {size 0.18} {flip 0}} {
    return "T {$words} $x $y 0 $flip $size $size {}\n"
}

# A polyline as one N record a segment
proc wire {args} {
    set text ""
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        append text "N $x1 $y1 $x2 $y2 {}\n"
    }
    return $text
}

# Net label on a port or the wrap-around, text to the right unless told
proc label {x y net {side right}} {
    global count
    incr count
    set flip [expr {$side eq "right"}]
    return "C {lab_pin.sym} $x $y 0 $flip {name=l$count sig_type=std_logic lab=$net}\n"
}

# Name of a net that is wired through
proc name {x y net {side left}} {
    global count
    incr count
    set flip [expr {$side eq "right"}]
    return "C {lab_wire.sym} $x $y 0 $flip {name=l$count sig_type=std_logic lab=$net}\n"
}

proc pin {kind x y net {flip 0}} {
    return "C {$kind.sym} $x $y 0 $flip {name=p$net lab=$net}\n"
}

# nmos pins: drain (x+20, y-30), gate (x-20, y), source (x+20, y+30) and
# bulk (x+20, y). pmos swaps drain and source. The caller draws the wires.
proc mos {kind name x y w l} {
    set text "C {sg13g2_pr/sg13_lv_$kind.sym} $x $y 0 0 {name=$name l=$l w=$w ng=1 m=1 model=sg13_lv_$kind spiceprefix=X hide_texts=true}\n"
    append text [note [expr {$x + 30}] [expr {$y + 8}] "$name $w/$l"]
    return $text
}

proc mim {name x y size} {
    set text "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=$size l=$size m=1 spiceprefix=X hide_texts=true}\n"
    set side [format %g [expr {$size * 1e6}]]u
    append text [note [expr {$x - 10}] [expr {$y + 40}] "$name MIM\n$side x $side" 0.18 1]
    return $text
}

proc node {name stage stages} {
    return "${name}[expr {$stage % $stages}]"
}

# Ring outputs come from two adjacent stages, so OUTN is the inverse of OUTP.
proc tapped {stage tap} {
    expr {$stage == $tap ? "OUTP" : $stage == $tap + 1 ? "OUTN" : ""}
}

proc stage_net {prefix stage stages tap} {
    set out [tapped [expr {$stage % $stages}] $tap]
    if {$out ne ""} { return $out }
    return [node $prefix $stage $stages]
}

# Gates of the devices at the given heights, joined on the left to the stage input
proc gates {x heights} {
    set text ""
    foreach y $heights {
        append text [wire [expr {$x - 20}] $y [expr {$x - 40}] $y]
    }
    set ends [lsort -integer -unique [concat $heights 0]]
    foreach top [lrange $ends 0 end-1] bottom [lrange $ends 1 end] {
        append text [wire [expr {$x - 40}] $top [expr {$x - 40}] $bottom]
    }
    return $text
}

# Input and output of a stage at x: the wrap-around label on the first input,
# and the output line up to the next input, named or ended by the wrap-around
proc stage_ends {x stage stages in out} {
    global pitch
    set text ""
    if {$stage == 0} {
        append text [wire [expr {$x - 80}] 0 [expr {$x - 40}] 0]
        append text [label [expr {$x - 80}] 0 $in left]
    }
    if {$stage == $stages - 1} {
        set end [expr {$x + $pitch - 60}]
        append text [wire [expr {$x + 20}] 0 $end 0]
        append text [label $end 0 $out]
    } else {
        append text [wire [expr {$x + 20}] 0 [expr {$x + $pitch - 40}] 0]
        append text [name [expr {$x + 110}] 0 $out]
    }
    return $text
}

# MOS capacitor on a stage output, drain, source and bulk on VSS
proc dummy_load {name x vss} {
    global dummy
    set text [mos nmos $name $x 60 $dummy(w) $dummy(l)]
    append text [wire [expr {$x - 20}] 60 [expr {$x - 20}] 0]
    append text [wire [expr {$x + 20}] 30 [expr {$x + 20}] 90 [expr {$x + 20}] $vss]
    return $text
}

# Header, ports and rails, with EN entering at height enable
proc sheet {stages top bottom enable} {
    global pitch left
    set right [expr {$stages * $pitch}]
    set end [expr {($stages - 1) * $pitch + 340}]
    set text [header]
    append text [note $left [expr {$top - 100}] "Generated by cells/rings.tcl" 0.3]
    append text [pin ipin $left $enable EN]
    append text [pin opin $right -40 OUTP]
    append text [pin opin $right 40 OUTN]
    append text [pin iopin $left $top VRING 1]
    append text [pin iopin $left $bottom VSS 1]
    append text [wire $left $top $end $top]
    append text [wire $left $bottom $end $bottom]
    return $text
}

# PMOS beside the first stage's pull-up, gated by EN
proc enable_pmos {name x w top} {
    set text [mos pmos $name [expr {$x + 160}] -60 $w 0.13u]
    append text [wire [expr {$x + 180}] -60 [expr {$x + 180}] -90 [expr {$x + 180}] $top]
    append text [wire [expr {$x + 180}] -30 [expr {$x + 180}] 0]
    append text [label [expr {$x + 140}] -60 EN left]
    return $text
}

# RING_REF
proc ring_ref {} {
    global ref pitch left
    set n $ref(stages)
    set top -200
    set bottom 260
    set text [sheet $n $top $bottom 160]

    for {set i 0} {$i < $n} {incr i} {
        set in  [stage_net c $i $n $ref(tap)]
        set out [stage_net c [expr {$i + 1}] $n $ref(tap)]
        set x [expr {$i * $pitch}]
        set lead [expr {$x + 20}]

        if {$i == 0} {
            # Enable NAND: a 1.2 V EN on a 0.89 V stage only over-drives the gate
            append text [mos pmos MP${i}a $x -60 $ref(wp) 0.13u]
            append text [enable_pmos MP${i}b $x $ref(wp) $top]
            append text [mos nmos MN${i}a $x 60 $ref(wn_nand) 0.13u]
            append text [mos nmos MN${i}b $x 160 $ref(wn_nand) 0.13u]
            append text [wire $lead -60 $lead -90 $lead $top]
            append text [label $lead 60 VSS]
            append text [wire $lead 90 $lead 130]
            append text [name $lead 110 en_mid right]
            append text [wire $lead 160 $lead 190 $lead $bottom]
            append text [wire $left 160 [expr {$x - 20}] 160]
        } else {
            append text [mos pmos MP$i $x -60 $ref(wp) 0.13u]
            append text [mos nmos MN$i $x 60 $ref(wn) 0.13u]
            append text [wire $lead -60 $lead -90 $lead $top]
            append text [wire $lead 60 $lead 90 $lead $bottom]
        }
        append text [gates $x {-60 60}]
        append text [wire $lead -30 $lead 0 $lead 30]
        append text [stage_ends $x $i $n $in $out]

        append text [mim C$i [expr {$x + 240}] 60 $ref(mim)]
        append text [wire [expr {$x + 240}] 30 [expr {$x + 240}] 0]
        append text [wire [expr {$x + 240}] 90 [expr {$x + 240}] $bottom]
        if {[tapped [expr {($i + 1) % $n}] $ref(tap)] eq ""} {
            append text [dummy_load MD$i [expr {$x + 320}] $bottom]
        }
    }
    return $text
}

# RING_SENSE
proc ring_sense {} {
    global sense pitch left
    set n $sense(stages)
    set w $sense(wp)
    set wn $sense(wn)
    set l $sense(l)
    set top -240
    set bottom 320
    set text [sheet $n $top $bottom 240]

    for {set i 0} {$i < $n} {incr i} {
        set in  [stage_net s $i $n $sense(tap)]
        set out [stage_net s [expr {$i + 1}] $n $sense(tap)]
        set x [expr {$i * $pitch}]
        set lead [expr {$x + 20}]

        # Two-high stacks with common gates
        append text [mos pmos MP${i}a $x -140 $w $l]
        append text [mos pmos MP${i}b $x -60 $w $l]
        append text [mos nmos MN${i}b $x 60 $wn $l]
        append text [mos nmos MN${i}a $x 140 $wn $l]
        append text [wire $lead -140 $lead -170 $lead $top]
        append text [wire $lead -110 $lead -90]
        append text [name $lead -100 p$i right]
        append text [label $lead -60 VRING]
        append text [label $lead 60 VSS]
        append text [wire $lead 90 $lead 110]
        append text [name $lead 100 n$i right]
        if {$i == 0} {
            # Enable in the stack foot, wide and short so it adds little delay
            append text [mos nmos MN${i}e $x 240 $sense(wen) 0.13u]
            append text [enable_pmos MP${i}e $x $w $top]
            append text [label $lead 140 VSS]
            append text [wire $lead 170 $lead 210]
            append text [name $lead 190 en_mid right]
            append text [wire $lead 240 $lead 270 $lead $bottom]
            append text [wire $left 240 [expr {$x - 20}] 240]
        } else {
            append text [wire $lead 140 $lead 170 $lead $bottom]
        }
        append text [gates $x {-140 -60 60 140}]
        append text [wire $lead -30 $lead 0 $lead 30]
        append text [stage_ends $x $i $n $in $out]

        if {[tapped [expr {($i + 1) % $n}] $sense(tap)] eq ""} {
            append text [dummy_load MD$i [expr {$x + 320}] $bottom]
        }
    }
    return $text
}

foreach cell {ring_ref ring_sense} {
    set file [open [file join $out $cell.sch] w]
    puts -nonewline $file [$cell]
    close $file
}
