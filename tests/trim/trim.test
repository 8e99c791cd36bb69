package require tcltest 2.5
namespace import ::tcltest::*

set trim_dir [file join [file dirname [file normalize [info script]]] .. .. trim]
source [file join $trim_dir trim.tcl]

# KNOWN LINE AND NOMINAL WORDS
# The committed nominal.tcl moves with each fit, so the tests set their own:
# trim_curve = round(-200 - 4000 (q - 1.2)).

proc known_line {} {
    set tsense::c2_0 [expr {-200 / 262144.0}]
    set tsense::k_2 [expr {-4000 / 262144.0}]
    set tsense::q_0 1.2
    set tsense::nominal_gain_word 1239
    set tsense::nominal_curve_word -184
}
known_line

# SLOPE CHECKS

test trim2-falling "a 100 C reading below the 25 C reading is refused" -body {
    tsense::trim2 1062 1000
} -returnCodes error -match glob -result "trim2: the 100 C reading r2 = 1000 must be above*"

test trim2-flat "equal readings are refused" -body {
    tsense::trim2 1000 1000
} -returnCodes error -match glob -result "trim2: the 100 C reading r2 = 1000 must be above*"

# WORDS FROM KNOWN SPANS
# Span 62: gain = round(76800 / 62) = round(1238.71) = 1239,
# offset = round(4000 - 102400 / 1239) = round(3917.35) = 3917,
# q = 1.062, curve = round(-200 + 4000 * 0.138) = 352.
# Span 150: gain = 76800 / 150 = 512, offset = 4000 - 200 = 3800,
# q = 1.15, curve = round(-200 + 4000 * 0.05) = 0.

test trim2-span-62 "a 62 LSB span" -body {
    tsense::trim2 1000 1062
} -result {gain 1239 offset 3917 curve 352}

test trim2-span-150 "a 150 LSB span" -body {
    tsense::trim2 1000 1150
} -result {gain 512 offset 3800 curve 0}

# Quarters: span 62.5 gives gain = round(1228.8) = 1229,
# offset = round(4001 - 102400 / 1229) = round(3917.68) = 3918,
# q = 4251 / 4001 = 1.062484, curve = round(350.06) = 350.
test trim2-quarters "readings that are means of four codes" -body {
    tsense::trim2 1000.25 1062.75
} -result {gain 1229 offset 3918 curve 350}

# CURVE WORD
# A line of the size fitted on the rings, c2 = -7e-4 - 3e-3 (q - 1.18):
# q = 600 / 500 = 1.2 gives c2 = -7.6e-4 and the word round(-199.23) = -199.
# Taking r1 / r2 for q would give +89.

test trim2-curve-realistic "a curve word from a line of the rings' size" -body {
    set tsense::c2_0 -7e-4
    set tsense::k_2 -3e-3
    set tsense::q_0 1.18
    dict get [tsense::trim2 500 600] curve
} -cleanup known_line -result -199

test trim2-curve-falls-with-q "a larger ratio gives a more negative word" -body {
    list [dict get [tsense::trim2 1000 1150] curve] [dict get [tsense::trim2 1000 1200] curve] \
        [dict get [tsense::trim2 1000 1250] curve]
} -result {0 -200 -400}

# Both ends of the word. q = 4089 / 4000 = 1.02225 gives 511 and 4088 / 4000
# gives 512. q = 1278 / 1000 gives -512 and 1278.25 / 1000 gives -513.

test trim2-curve-high-end "the curve word 511 is accepted" -body {
    dict get [tsense::trim2 4000 4089] curve
} -result 511

test trim2-curve-above-range "the curve word 512 is refused" -body {
    tsense::trim2 4000 4088
} -returnCodes error -result "trim2: curve word 512 for q = 1.022000 is outside -512 to 511"

test trim2-curve-low-end "the curve word -512 is accepted" -body {
    tsense::trim2 1000 1278
} -result {gain 276 offset 3629 curve -512}

test trim2-curve-below-range "the curve word -513 is refused" -body {
    tsense::trim2 1000 1278.25
} -returnCodes error -result "trim2: curve word -513 for q = 1.278250 is outside -512 to 511"

# ROUND TRIP

test trim2-round-trip "the trim readings correct to 25 and 100 C" -body {
    set words [tsense::trim2 1000 1062]
    set result {}
    foreach curve [list [dict get $words curve] -512 511] {
        foreach raw {1000 1062} {
            lappend result [tsense::correct $raw [dict get $words offset] [dict get $words gain] $curve]
        }
    }
    set result
} -result {25 100 25 100 25 100}

test trim2-round-trip-wide "a second part, span 150" -body {
    set words [tsense::trim2 2400 2550]
    list [tsense::correct 2400 [dict get $words offset] [dict get $words gain] [dict get $words curve]] \
        [tsense::correct 2550 [dict get $words offset] [dict get $words gain] [dict get $words curve]]
} -result {25 100}

# WORD RANGE
# Span 37 gives gain round(2075.7), above the 11-bit word.
# At r1 = 10 with gain 512 the offset would be 40 - 200 = -160.

test trim2-gain-range "a span too small for the gain word" -body {
    tsense::trim2 1000 1037
} -returnCodes error -result "trim2: gain word 2076 for a span of 37.0 LSB is outside 1 to 2047"

test trim2-offset-range "an offset below zero" -body {
    tsense::trim2 10 160
} -returnCodes error -result "trim2: offset word -160 is outside 0 to 16383"

# GARBLED INPUT

test trim2-text "a reading that is not a number" -body {
    tsense::trim2 abc 1062
} -returnCodes error -result {trim2: r1 must be a finite number, got "abc"}

test trim2-empty "an empty reading" -body {
    tsense::trim2 1000 {}
} -returnCodes error -result {trim2: r2 must be a finite number, got ""}

test trim2-missing "a missing reading" -body {
    tsense::trim2 1000
} -returnCodes error -result {wrong # args: should be "tsense::trim2 r1 r2"}

test trim2-not-quarter "a reading that is no mean of four codes" -body {
    tsense::trim2 1000.1 1062
} -returnCodes error -match glob -result "trim2: r1 = 1000.1 is not a mean of four raw codes*"

test trim2-negative "a negative reading" -body {
    tsense::trim2 -4 1062
} -returnCodes error -match glob -result "trim2: r1 = -4.0 is outside the counter's range*"

# ONE-POINT TRIM
# offset = round(4000 - 102400 / 1239) = 3917, and round(4 * 1000.5 - 200) = 3802.

test trim1-nominal "one reading with the nominal words" -body {
    tsense::trim1 1000
} -result {gain 1239 offset 3917 curve -184}

test trim1-given "a mean reading with given words" -body {
    tsense::trim1 1000.5 512 -100
} -result {gain 512 offset 3802 curve -100}

test trim1-reads-25 "the trim reading corrects to 25 C" -body {
    set words [tsense::trim1 1500 1100 -300]
    tsense::correct 1500 [dict get $words offset] [dict get $words gain] [dict get $words curve]
} -result 25

test trim1-curve-ends "curve words -512 and 511 are accepted" -body {
    list [dict get [tsense::trim1 1000 1239 -512] curve] [dict get [tsense::trim1 1000 1239 511] curve]
} -result {-512 511}

test trim1-curve-below-range "a curve word of -513" -body {
    tsense::trim1 1000 1239 -513
} -returnCodes error -result {trim1: curve_nominal must be an integer from -512 to 511, got "-513"}

test trim1-curve-above-range "a curve word of 512" -body {
    tsense::trim1 1000 1239 512
} -returnCodes error -result {trim1: curve_nominal must be an integer from -512 to 511, got "512"}

test trim1-gain-zero "a zero gain word" -body {
    tsense::trim1 1000 0 -184
} -returnCodes error -result {trim1: gain_nominal must be an integer from 1 to 2047, got "0"}

test trim1-gain-text "a garbled gain word" -body {
    tsense::trim1 1000 12x -184
} -returnCodes error -result {trim1: gain_nominal must be an integer from 1 to 2047, got "12x"}

test trim1-one-word "a gain word without its curve word" -body {
    tsense::trim1 1000 1239
} -returnCodes error -result {trim1: give both nominal words or neither: trim1 r1 ?gain_nominal curve_nominal?}

test trim1-missing "no reading" -body {
    tsense::trim1
} -returnCodes error -result {wrong # args: should be "tsense::trim1 r1 ?arg ...?"}

# MARGINS OF THE WORDS
# Each margin is the distance to the nearer end, so the words are placed
# unequally near both ends of each range.

test margins-near-low "words near the low ends" -body {
    tsense::margins {gain 3 offset 10 curve -500}
} -result {gain 2 offset 10 curve 12}

test margins-near-high "words near the high ends" -body {
    tsense::margins {gain 2040 offset 16380 curve 508}
} -result {gain 7 offset 3 curve 3}

test margins-of-trim2 "margins of the words that trim2 writes" -body {
    set words [tsense::trim2 555 630]
    list [dict get $words gain] [dict get [tsense::margins $words] gain]
} -result {1024 1023}

test margins-outside "a word outside its range has a negative margin" -body {
    tsense::margins {gain 2050 offset -4 curve 0}
} -result {gain -3 offset -4 curve 511}

test margins-missing "a missing word is refused" -body {
    tsense::margins {gain 700 offset 2000}
} -returnCodes error -result {margins: no curve word in "gain 700 offset 2000"}

test margins-garbled "a garbled word is refused" -body {
    tsense::margins {gain 7x0 offset 2000 curve 0}
} -returnCodes error -result {margins: the gain word must be an integer, got "7x0"}

# The committed words again, for the files that follow in the same interpreter
source [file join $trim_dir nominal.tcl]

cleanupTests
