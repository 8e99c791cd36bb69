source [file join [file dirname [info script]] correct.tcl]
source [file join [file dirname [info script]] nominal.tcl]

namespace eval tsense {
    namespace export trim1 trim2 margins

    # Ranges of the words that the procedures write
    variable word_range [dict create gain {1 2047} offset {0 16383} curve {-512 511}]
}

proc tsense::check_range {caller word value what} {
    variable word_range
    lassign [dict get $word_range $word] low high
    if {$value < $low || $value > $high} {
        return -code error -errorcode [list TSENSE RANGE trim_$word] \
            "$caller: $word word $value$what is outside $low to $high"
    }
    return $value
}

# READINGS AND WORDS

# A trim reading is the mean of four raw codes, so it is held in quarters
# of an LSB and the words are computed in integers.
proc tsense::quarters {caller name reading} {
    set reading [number $caller $name $reading]
    set quarters [expr {$reading * 4.0}]
    if {$quarters != floor($quarters)} {
        return -code error -errorcode [list TSENSE READING $name] \
            "$caller: $name = $reading is not a mean of four raw codes (a multiple of 0.25)"
    }
    if {$reading < 0 || $reading > 4095} {
        return -code error -errorcode [list TSENSE READING $name] \
            "$caller: $name = $reading is outside the counter's range of 0 to 4095"
    }
    return [expr {entier($quarters)}]
}

# Rounds numerator / denominator half up, with a positive denominator.
proc tsense::divide_rounded {numerator denominator} {
    return [expr {(2 * $numerator + $denominator) / (2 * $denominator)}]
}

proc tsense::offset_word {caller quarters_25 gain} {
    set offset [divide_rounded [expr {$quarters_25 * $gain - 25 * 4096}] $gain]
    return [check_range $caller offset $offset ""]
}

# The curvature coefficient is a line in q = r2 / r1, fitted over the
# process corners by trim/fit_nominal.tcl.
proc tsense::curve_word_of_ratio {caller q} {
    variable c2_0
    variable k_2
    variable q_0
    set c2 [expr {$c2_0 + $k_2 * ($q - $q_0)}]
    set word [expr {round($c2 * 262144.0)}]
    return [check_range $caller curve $word " for q = [format %.6f $q]"]
}

# TWO-POINT TRIM

proc tsense::trim2 {r1 r2} {
    set quarters_25 [quarters trim2 r1 $r1]
    set quarters_100 [quarters trim2 r2 $r2]
    set span [expr {$quarters_100 - $quarters_25}]
    if {$span <= 0} {
        return -code error -errorcode {TSENSE SLOPE} \
            "trim2: the 100 C reading r2 = $r2 must be above the 25 C reading r1 = $r1"
    }

    set gain [divide_rounded [expr {4 * 1024 * 75}] $span]
    check_range trim2 gain $gain " for a span of [expr {$span / 4.0}] LSB"

    set offset [offset_word trim2 $quarters_25 $gain]
    set curve [curve_word_of_ratio trim2 [expr {double($quarters_100) / $quarters_25}]]
    return [dict create gain $gain offset $offset curve $curve]
}

# ONE-POINT TRIM
# The gain and curve words are those of the typical corner unless both are given.

proc tsense::trim1 {r1 args} {
    variable nominal_gain_word
    variable nominal_curve_word
    switch [llength $args] {
        0 {
            lassign [list $nominal_gain_word $nominal_curve_word] gain_nominal curve_nominal
        }
        2 {
            lassign $args gain_nominal curve_nominal
        }
        default {
            return -code error -errorcode {TSENSE ARGS} \
                "trim1: give both nominal words or neither: trim1 r1 ?gain_nominal curve_nominal?"
        }
    }
    set quarters_25 [quarters trim1 r1 $r1]
    set gain [integer_in trim1 gain_nominal $gain_nominal 1 2047]
    set curve [integer_in trim1 curve_nominal $curve_nominal -512 511]
    return [dict create gain $gain offset [offset_word trim1 $quarters_25 $gain] curve $curve]
}

# MARGINS
# Steps of each word from the nearer end of its range

proc tsense::margins {words} {
    variable word_range
    set out [dict create]
    dict for {word range} $word_range {
        if {![dict exists $words $word]} {
            return -code error -errorcode {TSENSE ARGS} "margins: no $word word in \"$words\""
        }
        lassign $range low high
        set value [dict get $words $word]
        if {![string is entier -strict $value]} {
            return -code error -errorcode {TSENSE ARGS} "margins: the $word word must be an integer, got \"$value\""
        }
        dict set out $word [expr {min($value - $low, $high - $value)}]
    }
    return $out
}
