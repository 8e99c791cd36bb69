package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. .. trim correct.tcl]

# With gain 1024 the linear reading is (4 raw - offset) / 4, in steps of 0.25 C.

proc quarter_reading {quarters {curve 0}} {
    set raw 2000
    tsense::correct $raw [expr {4 * $raw - $quarters}] 1024 $curve
}

# LINEAR READING
# (4000 - 3917) * 1239 / 4096 = 25.107

test correct-linear "a trimmed part at 25 C" -body {
    tsense::correct 1000 3917 1239 0
} -result 25

test correct-linear-hot "the same part at 100 C, (4248 - 3917) * 1239 / 4096 = 100.12" -body {
    tsense::correct 1062 3917 1239 0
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
    list [quarter_reading 1021] [quarter_reading 1022] [tsense::correct 4095 0 2047 0]
} -result {255 255 255}

test correct-saturate-low "-255.5 C, -256.25 C and the smallest reading" -body {
    list [quarter_reading -1022] [quarter_reading -1025] [tsense::correct 0 16383 2047 0]
} -result {-255 -256 -256}

test correct-overflow "an overflowed count reads 255 whatever the words" -body {
    list [tsense::correct 4096 16383 2047 511] [tsense::correct 8191 0 1 -512] [tsense::correct 0 16383 2047 0]
} -result {255 255 -256}

# CURVATURE
# c2 = -0.0012 per C is the word round(-314.57) = -315, c2 = -0.0012016. At
# -20 C the term is c2 * -45 * -120 = -6.489 C, so the reading is -26.49 and
# rounds to -26. With +315 it is -13.51 and rounds to -14. At 125 C the term
# is c2 * 100 * 25 = -3.004 C, giving 122. At the trim temperatures it is zero.

test correct-curve-word "the curvature word" -body {
    list [tsense::curve_word -0.0012] [tsense::curve_word 0.0012] [tsense::curve_word 0]
} -result {-315 315 0}

test correct-curve-word-ends "the words at both ends of the range" -body {
    list [tsense::curve_word [expr {-512 / 262144.0}]] [tsense::curve_word [expr {511 / 262144.0}]] \
        [tsense::curve_word -0.0019540] [tsense::curve_word 0.0019511]
} -result {-512 511 -512 511}

test correct-curvature-cold "-20 C with both signs of c2" -body {
    list [quarter_reading -80 -315] [quarter_reading -80 315]
} -result {-26 -14}

test correct-curvature-hot "125 C with c2 = -0.0012" -body {
    quarter_reading 500 -315
} -result 122

test correct-curvature-trim-points "25 and 100 C are left unchanged" -body {
    list [quarter_reading 100 -315] [quarter_reading 400 -315] \
        [quarter_reading 100 315] [quarter_reading 400 315]
} -result {25 100 25 100}

test correct-curvature-no-fold "300 C saturates rather than folding back to 234" -body {
    quarter_reading 1200 -315
} -result 255

# Word -512: at -20 C the term is -512 * 5400 / 2^18 = -10.547 C, so -30.55
# reads -31, and at 125 C it is -4.883 C, so 120.12 reads 120. Word 511 adds
# 10.526 C (10.542 C with u rounded to 338 * 16 C^2) and 4.873 C: -9.47 reads
# -9, 129.87 reads 130.

test correct-curve-low-end "the word -512 at -20, 25, 100 and 125 C" -body {
    list [quarter_reading -80 -512] [quarter_reading 100 -512] [quarter_reading 400 -512] \
        [quarter_reading 500 -512]
} -result {-31 25 100 120}

test correct-curve-high-end "the word 511 at -20, 25, 100 and 125 C" -body {
    list [quarter_reading -80 511] [quarter_reading 100 511] [quarter_reading 400 511] \
        [quarter_reading 500 511]
} -result {-9 25 100 130}

# CUTS OF THE CURVATURE TERM
# With gain 256, t = -99.8125 C: t - 125 rounds to -224.75 C, u is rounded to
# 1558 * 16 C^2 (24939.1 exact), and with the word -512 the term is -48.6875 C.
# The sum -148.5 rounds up to -148, where the exact formula gives -148.52.

test correct-cut-negative "the cuts decide a sum near -148.5 C" -body {
    tsense::correct 2000 9597 256 -512
} -result -148

# With gain 256, t = 100.5625 C: t - 125 rounds to -24.5 C, u to 2 * 16 C^2
# (42.5 exact), and with the word -512 the term is -0.0625 C. The sum 100.5
# rounds up to 101, where the exact formula gives 100.48.

test correct-cut-positive "the cuts decide a sum near 100.5 C" -body {
    tsense::correct 2000 6391 256 -512
} -result 101

# With gain 16, t = -5.8671875 C floors to -5.875 C for the square, t - 125
# rounds to -130.75 C, u to 204 * 16 C^2 (3267.8 exact), and with the word 511
# the term is 6.3626 C. The sum 0.4954 reads 0, where the exact formula gives
# 0.5028.

test correct-cut-fine "t floored to 1/64 C for the square" -body {
    tsense::correct 2000 9502 16 511
} -result 0

# With gain 1 the reading is (4 raw - offset) / 4096 C. Keeping t to 1/128 C
# rounds exactly as the product does: 0.5 and -0.5 round up, 2047 / 4096 and
# -2049 / 4096 do not.

test correct-cut-zero-curve "rounding at a 1/4096 C step with a zero curve word" -body {
    list [tsense::correct 2000 5952 1 0] [tsense::correct 2000 5953 1 0] \
        [tsense::correct 2000 10048 1 0] [tsense::correct 2000 10049 1 0]
} -result {1 0 0 -1}

# SATURATION AFTER THE CURVATURE TERM
# 250 C with the word 511 sums to 315.8 and -200 C with -512 to -331.8, both
# clamped. -255.75 C with 511 comes back to -61.07 and 255 C with -512 to
# 185.37, inside the range.

test correct-curve-clamped "sums beyond the range after the curvature term" -body {
    list [quarter_reading 1000 511] [quarter_reading -800 -512]
} -result {255 -256}

test correct-curve-returns "readings at the range ends brought back by the curvature term" -body {
    list [quarter_reading -1023 511] [quarter_reading 1020 -512]
} -result {-61 185}

# PRECISION
# Readings over -256 to 256 C at three gain words, each with the curve words
# -512, -145 and 511. Every temp must be the exact formula rounded half up,
# or a neighbour where the exact sum lies within 0.1 C of a rounding step
# (the cuts move the sum by at most 0.096 C).

test correct-precision "temp against the exact formula over the whole range" -body {
    set wrong {}
    foreach {gain step} {1024 3 777 3 2047 1} {
        set limit [expr {1048576 / $gain}]
        foreach curve {-512 -145 511} {
            for {set difference [expr {-$limit}]} {$difference < $limit} {incr difference $step} {
                set t [expr {$difference * $gain / 4096.0}]
                set exact [expr {$t + $curve / 262144.0 * ($t - 25.0) * ($t - 100.0)}]
                set low [expr {min(255, max(-256, int(floor($exact + 0.4))))}]
                set high [expr {min(255, max(-256, int(floor($exact + 0.6))))}]
                set temp [tsense::correct 2047 [expr {8188 - $difference}] $gain $curve]
                if {$temp < $low || $temp > $high} {
                    lappend wrong "$temp at t = $t with gain $gain and curve $curve, exact $exact"
                }
            }
        }
    }
    lrange $wrong 0 4
} -result {}

test correct-curve-below-range "a curve word of -513 is refused" -body {
    quarter_reading -80 -513
} -returnCodes error -result {correct: trim_curve must be an integer from -512 to 511, got "-513"}

test correct-curve-above-range "a curve word of 512 is refused" -body {
    quarter_reading -80 512
} -returnCodes error -result {correct: trim_curve must be an integer from -512 to 511, got "512"}

# GARBLED INPUT

test correct-raw-text "a raw code that is not a number" -body {
    tsense::correct abc 3917 1239 0
} -returnCodes error -result {correct: raw must be an integer from 0 to 8191, got "abc"}

test correct-raw-range "a raw code wider than 13 bits" -body {
    tsense::correct 8192 3917 1239 0
} -returnCodes error -result {correct: raw must be an integer from 0 to 8191, got "8192"}

test correct-gain-range "a gain word wider than 11 bits" -body {
    tsense::correct 1000 3917 2048 0
} -returnCodes error -result {correct: trim_gain must be an integer from 0 to 2047, got "2048"}

test correct-offset-fraction "an offset word with a fraction" -body {
    tsense::correct 1000 3917.5 1239 0
} -returnCodes error -result {correct: trim_offset must be an integer from 0 to 16383, got "3917.5"}

test correct-missing "a missing curve word" -body {
    tsense::correct 1000 3917 1239
} -returnCodes error -result {wrong # args: should be "tsense::correct raw trim_offset trim_gain trim_curve"}

test correct-curve-text "a garbled curve word" -body {
    tsense::correct 1000 3917 1239 -12x
} -returnCodes error -result {correct: trim_curve must be an integer from -512 to 511, got "-12x"}

test correct-curve-word-low "a curvature one word below the range" -body {
    tsense::curve_word [expr {-513 / 262144.0}]
} -returnCodes error -match glob -result {curve_word: c2 = -0.00195* per C gives the word -513, outside the curve word's -512 to 511}

test correct-curve-word-high "a curvature one word above the range" -body {
    tsense::curve_word [expr {512 / 262144.0}]
} -returnCodes error -match glob -result {curve_word: c2 = 0.00195* per C gives the word 512, outside the curve word's -512 to 511}

test correct-curve-word-text "a garbled curvature" -body {
    tsense::curve_word -0.0012x
} -returnCodes error -result {curve_word: c2 must be a finite number, got "-0.0012x"}

cleanupTests
