namespace eval tsense {
    namespace export correct curve_word
}

# ARGUMENT CHECKS

proc tsense::integer_in {caller name value low high} {
    if {![string is entier -strict $value] || $value < $low || $value > $high} {
        return -code error -errorcode [list TSENSE RANGE $name] \
            "$caller: $name must be an integer from $low to $high, got \"$value\""
    }
    return [expr {$value}]
}

proc tsense::number {caller name value} {
    if {![string is double -strict $value]
            || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        return -code error -errorcode [list TSENSE NUMBER $name] \
            "$caller: $name must be a finite number, got \"$value\""
    }
    return [expr {double($value)}]
}

# CURVATURE WORD
# trim_curve is signed 10 bits, c2 per C times 2^18.

proc tsense::curve_word {c2} {
    set c2 [number curve_word c2 $c2]
    set word [expr {round($c2 * 262144.0)}]
    if {$word < -512 || $word > 511} {
        return -code error -errorcode {TSENSE RANGE trim_curve} \
            "curve_word: c2 = $c2 per C gives the word $word, outside the curve word's -512 to 511"
    }
    return $word
}

# CORRECTION
# Integer arithmetic identical to the correction in tsense_ctrl, with t in C.
# The shifts of negative values floor, as the arithmetic shifts of the RTL
# do. The linear product is t * 4096 and exact, and t is then kept floored
# to 1/128 C, which with a zero curve word rounds exactly as the product
# would. The curvature term takes u = (t - 25)(t - 100) = t (t - 125) + 2500
# from t floored to 1/64 C and t - 125 rounded to 1/4 C, rounded to 16 C^2,
# and the sum is rounded half up once, in steps of 2^-14 C.

proc tsense::correct {raw trim_offset trim_gain trim_curve} {
    set raw [integer_in correct raw $raw 0 8191]
    set trim_offset [integer_in correct trim_offset $trim_offset 0 16383]
    set trim_gain [integer_in correct trim_gain $trim_gain 0 2047]
    set trim_curve [integer_in correct trim_curve $trim_curve -512 511]

    if {$raw >= 4096} {
        return 255
    }

    set product [expr {(4 * $raw - $trim_offset) * $trim_gain}]
    if {$product >= 1048576} {
        return 255
    }
    if {$product < -1048576} {
        return -256
    }

    set linear [expr {$product >> 5}]
    set fine [expr {$linear >> 1}]
    set below_125 [expr {($linear - 15984) >> 5}]
    set square [expr {($fine * $below_125 + 642048) >> 12}]
    set rounded [expr {($trim_curve * $square + 128 * $linear + 8192) >> 14}]

    return [expr {min(255, max(-256, $rounded))}]
}
