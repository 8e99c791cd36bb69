package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. .. trim trim.tcl]

# SLOPE CHECKS

test trim2-falling "a 100 C reading below the 25 C reading is refused" -body {
    tsense::trim2 1062 1000
} -returnCodes error -match glob -result "trim2: the 100 C reading r2 = 1000 must be above*"

test trim2-flat "equal readings are refused" -body {
    tsense::trim2 1000 1000
} -returnCodes error -match glob -result "trim2: the 100 C reading r2 = 1000 must be above*"

# WORDS FROM KNOWN SPANS
# Span 62: gain = round(76800 / 62) = round(1238.71) = 1239,
# offset = round(4000 - 102400 / 1239) = round(3917.35) = 3917.
# Span 150: gain = 76800 / 150 = 512, offset = 4000 - 200 = 3800.

test trim2-span-62 "a 62 LSB span" -body {
    tsense::trim2 1000 1062
} -result {gain 1239 offset 3917}

test trim2-span-150 "a 150 LSB span" -body {
    tsense::trim2 1000 1150
} -result {gain 512 offset 3800}

# Quarters: span 62.5 gives gain = round(1228.8) = 1229,
# offset = round(4001 - 102400 / 1229) = round(3917.68) = 3918.
test trim2-quarters "readings that are means of four codes" -body {
    tsense::trim2 1000.25 1062.75
} -result {gain 1229 offset 3918}

# ROUND TRIP

test trim2-round-trip "the trim readings correct to 25 and 100 C" -body {
    set words [tsense::trim2 1000 1062]
    set result {}
    foreach c2 {0 -0.0012 0.0012} {
        set word [tsense::c2_word $c2]
        foreach raw {1000 1062} {
            lappend result [tsense::correct $raw [dict get $words offset] [dict get $words gain] $word]
        }
    }
    set result
} -result {25 100 25 100 25 100}

test trim2-round-trip-wide "a second part, span 150" -body {
    set words [tsense::trim2 2400 2550]
    list [tsense::correct 2400 [dict get $words offset] [dict get $words gain]] \
        [tsense::correct 2550 [dict get $words offset] [dict get $words gain]]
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

test trim1-nominal "one reading with the nominal gain" -body {
    tsense::trim1 1000 1239
} -result {gain 1239 offset 3917}

test trim1-quarters "a mean reading with gain 512" -body {
    tsense::trim1 1000.5 512
} -result {gain 512 offset 3802}

test trim1-reads-25 "the trim reading corrects to 25 C" -body {
    set words [tsense::trim1 1500 1100]
    tsense::correct 1500 [dict get $words offset] [dict get $words gain]
} -result 25

test trim1-gain-zero "a zero gain word" -body {
    tsense::trim1 1000 0
} -returnCodes error -result {trim1: gain_nominal must be an integer from 1 to 2047, got "0"}

test trim1-gain-text "a garbled gain word" -body {
    tsense::trim1 1000 12x
} -returnCodes error -result {trim1: gain_nominal must be an integer from 1 to 2047, got "12x"}

test trim1-missing "a missing gain word" -body {
    tsense::trim1 1000
} -returnCodes error -result {wrong # args: should be "tsense::trim1 r1 gain_nominal"}

cleanupTests
