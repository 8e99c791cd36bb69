# Magic batch script: draws ring_ref and ring_sense from the kit's device
# generators, and the pair cell for the picture, into build/layout.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/rings.tcl

set out build/layout
file mkdir $out
units microns
snap internal
drc off

# FLOOR PLAN
# One stage pitch for both rings, set by ring_ref's MIM with its bottom plate
# and the 0.81 um that Magic's rules keep between a Via4 and a MIM. Every
# stage has its output strap, its MIM via stack and its dummy load at the
# same offsets from the stage's left edge.
set pitch   4.4
set gate_x  1.7   ;# single gate column, or the first gate of a stack
set load_x  2.8   ;# dummy load gate
set en_x    0.5   ;# enable gate in stage 0
set cap_x   0.1   ;# MIM centre; Via4 keeps 0.81 um from the MIM
set mim     1.54  ;# MIM side, as in the schematic; the least with a legal Vmim
set rail_h  0.5

# DEVICES
# Cells from the kit's generators with no vias of their own, so that the
# contacts of a stack coincide where two devices share their diffusion.
array set made {}
proc device {parent kind w l contact} {
    global made
    set key "$kind $w $l $contact"
    if {[info exists made($key)]} { return $made($key) }
    if {$contact eq "top"} { set gates {topc 1 botc 0} } else { set gates {topc 0 botc 1} }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$kind w $w l $l nf 1 {*}$gates \
        viasrc 0 viadrn 0 viagate 0]
    load $cell
    select top cell
    findlabel D
    set d [lrange [box values] 0 1]
    findlabel S
    set s [lrange [box values] 0 1]
    findlabel G
    set g [lrange [box values] 0 1]
    load $parent
    set made($key) [dict create cell $cell d $d s $s g $g w $w]
    return $made($key)
}

# Places a device with its gate at x and its channel edge nearest the
# gap between the rows at y (NMOS: top edge; PMOS: bottom edge). Returns
# the left contact, right contact and gate pad centres in the parent.
proc place {parent name dev x y} {
    lassign [dict get $dev d] dx dy
    lassign [dict get $dev s] sx sy
    lassign [dict get $dev g] gx gy
    set w [dict get $dev w]
    # contact centres sit on the middle of the channel
    if {[string match sg13_lv_nmos* [dict get $dev cell]]} {
        set oy [expr {$y - $w / 2.0 - $dy}]
    } else {
        set oy [expr {$y + $w / 2.0 - $dy}]
    }
    set ox [expr {$x - $gx}]
    load $parent
    getcell [dict get $dev cell] child 0 0 parent $ox $oy
    identify $name
    # half height of a contact column's Metal1
    set half [expr {max(0.08, ($w - 0.14) / 2.0)}]
    return [list [list [expr {$ox + $dx}] [expr {$oy + $dy}] $half] \
                 [list [expr {$ox + $sx}] [expr {$oy + $sy}] $half] \
                 [list [expr {$ox + $gx}] [expr {$oy + $gy}]]]
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Square pads around a point
proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cut with its two metals; the pads are wide enough for the endcap rules
set via_metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc via {kind x y {half 0.16}} {
    global via_metals
    foreach metal [dict get $via_metals $kind] { pad $metal $x $y $half }
    pad $kind $x $y 0.1
}

# Metal2 to Metal5 at one point; Metal3 and Metal4 pads meet the area rule
proc stack {x y top} {
    set order {via2 via3 via4}
    set last [lsearch $order $top]
    foreach kind [lrange $order 0 $last] { via $kind $x $y 0.2 }
}

proc hwire {layer x1 x2 y {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Ports are labelled once the cell is flat, since the device cells' own
# labels are dropped in flattening
array set ports {}
proc port_label {name layer x1 y1 x2 y2 index} {
    global ports top
    lappend ports($top) [list $name $layer $x1 $y1 $x2 $y2 $index]
}

# RAILS
# Metal1 rails with a Metal2 strap over each, joined at every stage pitch,
# over a substrate tie and an NWell tie that run the whole row.
proc rails {x1 x2 vss_y vdd_y nwell_y1 nwell_y2} {
    global pitch rail_h
    rect nwell $x1 $nwell_y1 $x2 $nwell_y2
    foreach {y diff cont} [list $vss_y psubdiff psubdiffcont $vdd_y nsubdiff nsubdiffcont] {
        rect $diff [expr {$x1 + 0.3}] [expr {$y + 0.1}] [expr {$x2 - 0.3}] [expr {$y + 0.4}]
        rect $cont [expr {$x1 + 0.37}] [expr {$y + 0.17}] [expr {$x2 - 0.37}] [expr {$y + 0.33}]
        rect metal1 $x1 $y $x2 [expr {$y + $rail_h}]
        rect metal2 $x1 $y $x2 [expr {$y + $rail_h}]
        for {set x [expr {$x1 + $pitch / 2.0}]} {$x < $x2} {set x [expr {$x + $pitch}]} {
            pad via1 $x [expr {$y + $rail_h / 2.0}] 0.1
        }
    }
}

# GATE COLUMNS
# An active column: NMOS pad and PMOS pad joined by a Metal1 bar, and the
# input via set 0.45 um to the left so that its Metal2 pad keeps clear of
# the output strap beside the gate.
proc gate_bar {x1 x2 n_pad p_pad} {
    rect metal1 [expr {$x1 - 0.13}] [expr {[lindex $n_pad 1] - 0.08}] \
        [expr {$x2 + 0.13}] [expr {[lindex $p_pad 1] + 0.08}]
}

proc gate_input {x y} {
    set via_x [expr {$x - 0.45}]
    hwire metal1 $via_x $x $y 0.32
    via via1 $via_x $y
    return $via_x
}

# Metal1 from a contact column to a rail or a via. Drain legs leave NMOS
# downwards and PMOS upwards, away from the gate pads.
proc leg {contact y} {
    lassign $contact x cy half
    if {$y < $cy} {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$cy + $half}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$cy - $half}] [expr {$x + 0.13}] $y
    }
}

proc drain_leg {contact y} {
    leg $contact $y
    via via1 [lindex $contact 0] $y
}

# The inner node of a stack has no wire, so its contact gets enough Metal1
# for the area rule.
proc middle {contact height} {
    lassign $contact x y
    rect metal1 [expr {$x - 0.22}] [expr {$y - $height / 2.0}] [expr {$x + 0.22}] [expr {$y + $height / 2.0}]
}

# Dummy device: every terminal on its rail through one Metal1 block
proc tie {left right rail_y} {
    lassign $left x1 y
    lassign $right x2
    rect metal1 [expr {$x1 - 0.08}] [expr {min($y, $rail_y)}] [expr {$x2 + 0.08}] [expr {max($y, $rail_y)}]
}

# STAGE WIRING
# Output strap from the NMOS drain below its row to the PMOS drain above its
# row, on Metal2; returns its x
proc strap {n_out p_out y_nv y_pv} {
    set x [lindex $n_out 0]
    drain_leg $n_out $y_nv
    drain_leg $p_out $y_pv
    vwire metal2 $x $y_nv $y_pv
    return $x
}

# Input from the previous stage's strap on Metal2, or for stage 0 a via up to
# the Metal3 wrap-around
proc stage_input {stage strap_x in_via y_mid} {
    global pitch
    if {$stage == 0} {
        stack $in_via $y_mid via2
    } else {
        hwire metal2 [expr {$strap_x - $pitch}] $in_via $y_mid
    }
}

# A dummy load on every untapped output, a port label on the tapped ones
proc load_or_tap {out name load x strap_x y_nt y_nv y_mid rail_top} {
    global top
    if {$out in {OUTP OUTN}} {
        set index [expr {$out eq "OUTP" ? 2 : 3}]
        port_label $out metal2 [expr {$strap_x - 0.1}] [expr {$y_nv - 0.1}] \
            [expr {$strap_x + 0.1}] [expr {$y_nv + 0.1}] $index
        return
    }
    lassign [place $top $name $load $x $y_nt] left right gate
    leg $left $rail_top
    leg $right $rail_top
    lassign $gate gate_x gate_y
    rect metal1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.08}] [expr {$gate_x + 0.13}] $y_mid
    via via1 $gate_x $y_mid
    hwire metal2 $strap_x $gate_x $y_mid
}

# Wrap-around from the last stage's strap to stage 0's input on Metal3, below
# the MIM plates
proc wrap_around {strap_x target y_nv y_wrap y_mid} {
    stack $strap_x $y_nv via2
    vwire metal3 $strap_x $y_nv $y_wrap 0.4
    hwire metal3 $strap_x $target $y_wrap
    vwire metal3 $target $y_wrap $y_mid
}

# Stage 0's enable column: EN from the cell's left edge on Metal2 to both
# gates, and the enable PMOS's drain over the top to the output strap
proc enable_column {n_gate p_gate p_drain p_out x_left y_mid y_pv} {
    gate_bar [lindex $n_gate 0] [lindex $n_gate 0] $n_gate $p_gate
    set en_via [gate_input [lindex $n_gate 0] $y_mid]
    hwire metal2 $x_left $en_via $y_mid
    port_label EN metal2 $x_left [expr {$y_mid - 0.1}] [expr {$x_left + 0.2}] [expr {$y_mid + 0.1}] 1
    drain_leg $p_drain $y_pv
    hwire metal2 [lindex $p_drain 0] [lindex $p_out 0] $y_pv
}

# A stage's input, output strap and load, the same in both rings. The row's
# heights are the calling ring's own (y_nt, y_nv, y_pv, y_mid, y_wrap,
# vss_y), and stage 0's input is kept there in first_input for the
# wrap-around from the last stage. Returns the strap's x.
proc stage_wiring {i stages x1 x2 n_in p_in n_out p_out out load x_load} {
    global rail_h
    upvar 1 y_nt y_nt y_nv y_nv y_pv y_pv y_mid y_mid y_wrap y_wrap vss_y vss_y \
        first_input first_input
    gate_bar $x1 $x2 $n_in $p_in
    set in_via [gate_input $x1 $y_mid]
    if {$i == 0} { set first_input $in_via }
    set strap_x [strap $n_out $p_out $y_nv $y_pv]
    stage_input $i $strap_x $in_via $y_mid
    load_or_tap $out MD$i $load $x_load $strap_x $y_nt $y_nv $y_mid [expr {$vss_y + $rail_h}]
    if {$i == $stages - 1} {
        wrap_around $strap_x $first_input $y_nv $y_wrap $y_mid
    }
    return $strap_x
}

# A ring's top cell, made and loaded, named in top for the port labels
proc new_top {name} {
    global top
    set top $name
    cellname create $top
    load $top
    return $top
}

proc rail_ports {x y_vdd y_vss} {
    global rail_h
    port_label VRING metal1 $x $y_vdd [expr {$x + 0.3}] [expr {$y_vdd + $rail_h}] 4
    port_label VSS metal1 $x $y_vss [expr {$x + 0.3}] [expr {$y_vss + $rail_h}] 5
}

# RING_REF
# Counted ring C: five plain stages with MIM loads, stage 0 a NAND with
# EN. The MIM top plates face VSS, so one TopMetal1 strip along the row
# serves every stage.
proc ring_ref {} {
    global pitch gate_x load_x en_x cap_x mim rail_h
    set stages 5
    set y_nt 1.9
    set y_pb 3.3
    set y_mid 2.6
    set y_cap [expr {$y_mid + 0.65}]
    set y_nv 1.3
    set y_pv 3.9
    set y_wrap 0.9
    set vss_y 0.0
    set vdd_y 4.5
    set cap_y 2.65
    set x_left [expr {-$pitch + $cap_x - 1.7}]
    set x_right [expr {($stages + 1) * $pitch}]
    set nodes {c0 c1 OUTP OUTN c4}

    set top [new_top ring_ref_draw]
    set cap [magic::gencell_makecell sg13g2::cap_cmim w $mim l $mim wmin 1.14 lmin 1.14]
    load $cap
    load $top

    rails $x_left $x_right $vss_y $vdd_y 2.7 5.3

    # TopMetal1 strip, VSS, over the top plates and down to a TopVia1 beside
    # each end MIM. It is kept to TopMetal1's least width (1.64 um), because
    # TopMetal1 over the bottom plates' margins would load every stage with
    # about 1 fF; painted before the TopVia1 cuts.
    set first [expr {-$pitch + $cap_x}]
    set last [expr {$stages * $pitch + $cap_x}]
    rect metal6 [expr {$first - 0.82}] [expr {$cap_y - 0.82}] [expr {$last + 0.82}] [expr {$cap_y + 0.82}]
    foreach x [list $first $last] {
        rect metal6 [expr {$x - 0.82}] [expr {$vss_y - 0.4}] [expr {$x + 0.82}] $cap_y
    }

    set nmos [device $top nmos 0.15 0.13 top]
    set pmos [device $top pmos 0.3 0.13 bottom]
    set nand_n [device $top nmos 0.3 0.13 top]
    set load [device $top nmos 0.5 0.13 top]
    set dummy_n [device $top nmos 0.15 0.13 bottom]
    set dummy_p [device $top pmos 0.3 0.13 top]
    set dummy_load [device $top nmos 0.5 0.13 bottom]

    # Stage -1 and stage 5 are the dummies at the row's ends
    for {set i -1} {$i <= $stages} {incr i} {
        set x0 [expr {$i * $pitch}]
        set xg [expr {$x0 + $gate_x}]
        set dummy [expr {$i < 0 || $i == $stages}]

        # MIM
        set cx [expr {$x0 + $cap_x}]
        getcell $cap child 0 0 parent $cx $cap_y
        identify [expr {$dummy ? "C_d$i" : "C$i"}]

        if {$dummy} {
            lassign [place $top MN_d$i $dummy_n $xg $y_nt] l r
            tie $l $r [expr {$vss_y + $rail_h}]
            lassign [place $top MP_d$i $dummy_p $xg $y_pb] l r
            tie $l $r $vdd_y
            lassign [place $top MD_d$i $dummy_load [expr {$x0 + $load_x}] $y_nt] l r
            tie $l $r [expr {$vss_y + $rail_h}]
            # Bottom plate to VSS through a stack on the rail; the TopMetal1
            # strip lands here too, so this stack ties the strip to VSS.
            vwire metal5 $cx [expr {$vss_y + 0.25}] $cap_y 0.62
            stack $cx [expr {$vss_y + 0.25}] via4
            pad via5 $cx [expr {$vss_y + 0.25}] 0.31
            continue
        }

        set out [lindex $nodes [expr {($i + 1) % $stages}]]

        if {$i == 0} {
            # NAND: EN column on the left, c0 column at the stage's gate
            lassign [place $top MN0b $nand_n [expr {$x0 + $en_x}] $y_nt] n_vss n_mid n_en
            lassign [place $top MN0a $nand_n $xg $y_nt] n_mid2 n_out n_in
            lassign [place $top MP0b $pmos [expr {$x0 + $en_x}] $y_pb] p_vdd p_out2 p_en
            lassign [place $top MP0a $pmos $xg $y_pb] p_vdd2 p_out p_in
            hwire metal1 [lindex $n_mid 0] [lindex $n_mid2 0] [lindex $n_mid 1] 0.16
            leg $n_vss [expr {$vss_y + $rail_h}]
            leg $p_vdd $vdd_y
            leg $p_vdd2 $vdd_y
            enable_column $n_en $p_en $p_out2 $p_out $x_left $y_mid $y_pv
        } else {
            lassign [place $top MN$i $nmos $xg $y_nt] n_vss n_out n_in
            lassign [place $top MP$i $pmos $xg $y_pb] p_vdd p_out p_in
            leg $n_vss [expr {$vss_y + $rail_h}]
            leg $p_vdd $vdd_y
        }

        set strap_x [stage_wiring $i $stages [lindex $n_in 0] [lindex $n_in 0] $n_in $p_in \
            $n_out $p_out $out $load [expr {$x0 + $load_x}]]

        # MIM via stack, on a Metal5 tab from the plate
        stack $strap_x $y_cap via4
        rect metal5 [expr {$cx + $mim / 2.0 + 0.5}] [expr {$y_cap - 0.2}] [expr {$strap_x + 0.2}] [expr {$y_cap + 0.2}]
    }

    rail_ports $x_left $vdd_y $vss_y
}

# RING_SENSE
# Window ring W: five stages of two-high stacks of 0.35 um devices that
# share one diffusion, stage 0 with its enable foot and pull-up.
proc ring_sense {} {
    global pitch rail_h
    # The enable foot is 2 um wide and the stack 1.46 um long, so the
    # columns sit further right than in ring_ref.
    set en_x 0.6
    set gate_x 1.8
    set load_x 3.7
    set stages 5
    set y_nt 3.0
    set y_pb 4.4
    set y_mid 3.7
    set y_nv 2.4
    set y_pv 5.3
    set y_wrap 0.8
    set vss_y 0.0
    set vdd_y 5.9
    set x_left [expr {-$pitch}]
    set x_right [expr {($stages + 1) * $pitch}]
    set nodes {s0 s1 OUTP OUTN s4}

    set top [new_top ring_sense_draw]
    rails $x_left $x_right $vss_y $vdd_y 3.8 6.7

    set nmos [device $top nmos 0.3 0.35 top]
    set pmos [device $top pmos 0.6 0.35 bottom]
    set foot [device $top nmos 2 0.13 top]
    set pullup [device $top pmos 0.6 0.13 bottom]
    set load [device $top nmos 0.5 0.13 top]
    set dummy_n [device $top nmos 0.3 0.35 bottom]
    set dummy_p [device $top pmos 0.6 0.35 top]
    set dummy_load [device $top nmos 0.5 0.13 bottom]
    set step [expr {[lindex [dict get $nmos s] 0] - [lindex [dict get $nmos d] 0]}]

    for {set i -1} {$i <= $stages} {incr i} {
        set x0 [expr {$i * $pitch}]
        set xa [expr {$x0 + $gate_x}]
        set xb [expr {$xa + $step}]
        set dummy [expr {$i < 0 || $i == $stages}]

        if {$dummy} {
            lassign [place $top MNa_d$i $dummy_n $xa $y_nt] l
            lassign [place $top MNb_d$i $dummy_n $xb $y_nt] - r
            tie $l $r [expr {$vss_y + $rail_h}]
            lassign [place $top MPa_d$i $dummy_p $xa $y_pb] l
            lassign [place $top MPb_d$i $dummy_p $xb $y_pb] - r
            tie $l $r $vdd_y
            lassign [place $top MD_d$i $dummy_load [expr {$x0 + $load_x}] $y_nt] l r
            tie $l $r [expr {$vss_y + $rail_h}]
            continue
        }

        set out [lindex $nodes [expr {($i + 1) % $stages}]]

        lassign [place $top MN${i}a $nmos $xa $y_nt] n_foot n_mid n_in
        lassign [place $top MN${i}b $nmos $xb $y_nt] - n_out
        lassign [place $top MP${i}a $pmos $xa $y_pb] p_vdd p_mid p_in
        lassign [place $top MP${i}b $pmos $xb $y_pb] - p_out
        middle $n_mid 0.22
        middle $p_mid 0.4
        leg $p_vdd $vdd_y

        if {$i == 0} {
            # Enable foot under the stack and pull-up on the output
            lassign [place $top MN0e $foot [expr {$x0 + $en_x}] $y_nt] e_vss e_mid e_gate
            lassign [place $top MP0e $pullup [expr {$x0 + $en_x}] $y_pb] e_vdd e_out e_pgate
            leg $e_vss [expr {$vss_y + $rail_h}]
            leg $e_vdd $vdd_y
            hwire metal1 [lindex $e_mid 0] [lindex $n_foot 0] [lindex $n_foot 1] 0.16
            enable_column $e_gate $e_pgate $e_out $p_out $x_left $y_mid $y_pv
        } else {
            leg $n_foot [expr {$vss_y + $rail_h}]
        }

        # all four gates of the stage on one Metal1 bar
        stage_wiring $i $stages $xa $xb $n_in $p_in $n_out $p_out $out $load [expr {$x0 + $load_x}]
    }

    rail_ports $x_left $vdd_y $vss_y
}

# WRITE
ring_ref
ring_sense

# The leaf cells are written flat, so that the checks see the devices and
# the wiring as one layer set.
foreach cell {ring_ref ring_sense} {
    load ${cell}_draw
    flatten -nolabels $cell
    load $cell
    foreach entry [lsort -index 6 -integer $ports(${cell}_draw)] {
        lassign $entry name layer x1 y1 x2 y2 index
        box $x1 $y1 $x2 $y2
        label $name c $layer
        port make $index
    }
    select top cell
    puts "$cell: [box values]"
    drc on
    drc catchup
    drc check
    drc catchup
    puts "$cell: magic drc [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes], first at [lindex $boxes 0]" }
    drc off
    gds write [file join $out $cell.gds]
}

# PAIR
# Both rings, one above the other, for the picture; not signed off
load ring_ref
select top cell
set ref_y1 [lindex [box values] 1]
load ring_sense
select top cell
set sense_y2 [lindex [box values] 3]
cellname create rings_pair
load rings_pair
getcell ring_sense child 0 0 parent 0 0
getcell ring_ref child 0 0 parent 0 [expr {$sense_y2 - $ref_y1 + 1.0}]
gds write [file join $out rings_pair.gds]
quit -noprompt
