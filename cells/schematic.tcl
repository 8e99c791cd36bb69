proc header {} {
    return "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
}

proc label {x y net} {
    global count
    incr count
    return "C {lab_pin.sym} $x $y 0 0 {name=l$count sig_type=std_logic lab=$net}\n"
}

# kind nmos or pmos; pins d g s b
proc mos {kind name x y d g s b w l {ng 1}} {
    set text "C {sg13g2_pr/sg13_lv_$kind.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=sg13_lv_$kind spiceprefix=X}\n"
    if {$kind eq "nmos"} {
        set top $d; set bottom $s
    } else {
        set top $s; set bottom $d
    }
    append text [label [expr {$x + 20}] [expr {$y - 30}] $top]
    append text [label [expr {$x - 20}] $y $g]
    append text [label [expr {$x + 20}] [expr {$y + 30}] $bottom]
    append text [label [expr {$x + 20}] $y $b]
    return $text
}

proc mim {name x y top bottom size} {
    set text "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=$size l=$size m=1 spiceprefix=X}\n"
    append text [label $x [expr {$y - 30}] $top]
    append text [label $x [expr {$y + 30}] $bottom]
    return $text
}

# Folded rppd with one bend; the body goes to VSS rather than the global sub!
proc rppd {name x y plus minus l} {
    set text "C {sg13g2_pr/rppd.sym} $x $y 0 0 {name=$name w=0.5e-6 l=$l model=rppd body=VSS spiceprefix=X b=1 m=1}\n"
    append text [label $x [expr {$y - 30}] $plus]
    append text [label $x [expr {$y + 30}] $minus]
    return $text
}

proc ports {x y kinds} {
    set text ""
    foreach {net kind} $kinds {
        append text "C {$kind.sym} $x $y 0 0 {name=p$net lab=$net}\n"
        incr y 30
    }
    return $text
}

proc note {x y words} {
    return "T {$words} $x $y 0 0 0.3 0.3 {}\n"
}
