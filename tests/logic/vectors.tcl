source [file join [file dirname [file normalize [info script]]] .. .. trim correct.tcl]

set random_vectors 60
expr {srand(20240607)}

proc random_integer {low high} {
    return [expr {$low + int(rand() * ($high - $low + 1))}]
}

# CURVE WORDS
# Both ends of the 10-bit word, zero, the words of c2 = -0.0012 and +0.0012
# per C, and random ones.

set curve_words [list 0 -512 511 [tsense::curve_word -0.0012] [tsense::curve_word 0.0012]]
for {set i 0} {$i < 6} {incr i} {
    lappend curve_words [random_integer -512 511]
}

# DIRECTED VECTORS
# Each is raw, offset and gain. With gain 1024 and offset 4 raw - q the
# reading is q / 4 C. The last five are the cases of tests/trim/correct.test
# where the cuts of the curvature term decide the rounding, and the readings
# one 1/4096 C step below 0.5 and -0.5 C.

set directed {
    {1000 3917 1239}
    {1062 3917 1239}
    {2000 7990 1024}
    {2000 8010 1024}
    {2000 7991 1024}
    {2000 8011 1024}
    {2000 8009 1024}
    {2000 8080 1024}
    {2000 7500 1024}
    {2000 8100 1024}
    {2000 7600 1024}
    {2000 6979 1024}
    {2000 6978 1024}
    {2000 6800 1024}
    {2000 9022 1024}
    {2000 9025 1024}
    {2000 9021 1024}
    {4095 0 2047}
    {0 16383 2047}
    {0 0 0}
    {4095 16383 2047}
    {4096 16383 2047}
    {8191 0 1}
    {6000 0 1024}
    {1 0 1}
    {2048 8192 2047}
    {2000 9597 256}
    {2000 6391 256}
    {2000 9502 16}
    {2000 5953 1}
    {2000 10049 1}
}

# ROWS
# trim_curve raw trim_offset trim_gain temp

foreach word $curve_words {
    foreach vector $directed {
        lassign $vector raw offset gain
        puts "$word $raw $offset $gain [tsense::correct $raw $offset $gain $word]"
    }

    # Two thirds are trimmed parts read between -60 and 180 C, the rest any words.
    for {set i 0} {$i < $random_vectors} {incr i} {
        if {$i % 3 == 2} {
            set raw [random_integer 0 8191]
            set offset [random_integer 0 16383]
            set gain [random_integer 0 2047]
        } else {
            set gain [random_integer 500 1300]
            set offset [random_integer 2000 12000]
            set reading [expr {-60.0 + 240.0 * rand()}]
            set raw [expr {int(($offset + $reading * 4096.0 / $gain) / 4.0)}]
            set raw [expr {min(4095, max(0, $raw))}]
        }
        puts "$word $raw $offset $gain [tsense::correct $raw $offset $gain $word]"
    }
}
