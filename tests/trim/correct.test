package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. .. trim correct.tcl]

# With gain 1024 the linear reading is (4 raw - offset) / 4, in steps of 0.25 C.

proc quarter_reading {quarters {c2 0}} {
    set raw 2000
    tsense::correct $raw [expr {4 * $raw - $quarters}] 1024 [tsense::c2_word $c2]
}

# LINEAR READING
# (4000 - 3917) * 1239 / 4096 = 25.107

test correct-linear "a trimmed part at 25 C" -body {
    tsense::correct 1000 3917 1239
} -result 25

test correct-linear-hot "the same part at 100 C, (4248 - 3917) * 1239 / 4096 = 100.12" -body {
    tsense::correct 1062 3917 1239
} -result 100

# ROUNDING, HALF UP IN BOTH SIGNS

test correct-round-positive "2.25, 2.5 and 2.75 C" -body {
    list [quarter_reading 9] [quarter_reading 10] [quarter_reading 11]
} -result {2 3 3}

test correct-round-negative "-2.25, -2.5 and -2.75 C" -body {
    list [quarter_reading -9] [quarter_reading -10] [quarter_reading -11]
} -result {-2 -2 -3}

# SATURATION

test correct-saturate-high "255.25 C, 255.5 C and the largest reading" -body {
    list [quarter_reading 1021] [quarter_reading 1022] [tsense::correct 4095 0 2047]
} -result {255 255 255}

test correct-saturate-low "-255.5 C, -256.25 C and the smallest reading" -body {
    list [quarter_reading -1022] [quarter_reading -1025] [tsense::correct 0 16383 2047]
} -result {-255 -256 -256}

test correct-overflow "an overflowed count reads 255 whatever the words" -body {
    list [tsense::correct 4096 16383 2047] [tsense::correct 8191 0 1] [tsense::correct 0 16383 2047]
} -result {255 255 -256}

# CURVATURE
# c2 = -0.0012 per C is the word -20133. At -20 C the term is
# -0.0012 * -45 * -120 = -6.48 C, so the reading is -26.48 and rounds to -26.
# With c2 = +0.0012 it is -13.52 and rounds to -14. At 125 C the term is
# -0.0012 * 100 * 25 = -3 C, giving 122. At the trim temperatures it is zero.

test correct-c2-word "the curvature word" -body {
    list [tsense::c2_word -0.0012] [tsense::c2_word 0.0012] [tsense::c2_word 0]
} -result {-20133 20133 0}

test correct-curvature-cold "-20 C with both signs of c2" -body {
    list [quarter_reading -80 -0.0012] [quarter_reading -80 0.0012]
} -result {-26 -14}

test correct-curvature-hot "125 C with c2 = -0.0012" -body {
    quarter_reading 500 -0.0012
} -result 122

test correct-curvature-trim-points "25 and 100 C are left unchanged" -body {
    list [quarter_reading 100 -0.0012] [quarter_reading 400 -0.0012] \
        [quarter_reading 100 0.0012] [quarter_reading 400 0.0012]
} -result {25 100 25 100}

test correct-curvature-no-fold "300 C saturates rather than folding back to 234" -body {
    quarter_reading 1200 -0.0012
} -result 255

# GARBLED INPUT

test correct-raw-text "a raw code that is not a number" -body {
    tsense::correct abc 3917 1239
} -returnCodes error -result {correct: raw must be an integer from 0 to 8191, got "abc"}

test correct-raw-range "a raw code wider than 13 bits" -body {
    tsense::correct 8192 3917 1239
} -returnCodes error -result {correct: raw must be an integer from 0 to 8191, got "8192"}

test correct-gain-range "a gain word wider than 11 bits" -body {
    tsense::correct 1000 3917 2048
} -returnCodes error -result {correct: trim_gain must be an integer from 0 to 2047, got "2048"}

test correct-offset-fraction "an offset word with a fraction" -body {
    tsense::correct 1000 3917.5 1239
} -returnCodes error -result {correct: trim_offset must be an integer from 0 to 16383, got "3917.5"}

test correct-missing "a missing gain word" -body {
    tsense::correct 1000 3917
} -returnCodes error -result {wrong # args: should be "tsense::correct raw trim_offset trim_gain ?c2_word?"}

test correct-c2-range "a curvature too large for its word" -body {
    tsense::c2_word 0.6
} -returnCodes error -result {c2_word: c2 = 0.6 per C does not fit the signed 24-bit word}

test correct-c2-text "a garbled curvature" -body {
    tsense::c2_word -0.0012x
} -returnCodes error -result {c2_word: c2 must be a finite number, got "-0.0012x"}

cleanupTests
