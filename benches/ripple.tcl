# Repeated conversions under 50 mV of 10 MHz ripple on VDD, at ripple phases spread over one period.

set here [file dirname [file normalize [info script]]]
source [file join $here sensor.tcl]
source [file join $here measure.tcl]
source [file join $here noise.tcl]

# Every run starts alike and differs only in the ripple's phase, so the
# spread holds no part of the rail's settling after the rings start.
set phases {0 60 120 180 240 300}
set clock 20.0

set jobs {}
foreach phase $phases {
    lappend jobs $phase [sensor::prepare ripple_$phase -temp 25 -ripple 0.05 -ripple_phase $phase -clock_ns $clock]
}

# Ring jitter, which no transient holds, beside the conversions
set noise_folder [noise::prepare [sensor::setting]]
set noise_run [sensor::start $noise_folder 0 [file join $here ring_noise.cir]]

set logs [sensor::run_all $jobs]
set noise [noise::estimate [sensor::finish $noise_run $noise_folder]]
set conversions {}
set rail 0.0
foreach phase $phases {
    set text [dict get $logs $phase]
    lappend conversions {*}[sensor::take $text 1 "ripple at $phase deg"]
    set rail [expr {max($rail, [sensor::figure $text rail_pp_mv])}]
}

foreach phase $phases conversion $conversions {
    puts "raw_phase_$phase = [dict get $conversion raw]"
}
puts "spread_lsb = [measure::spread $conversions]"
puts "rail_ripple_mv = [format %.3f $rail]"

# An estimate from .noise (benches/noise.tcl), not a simulated spread
dict for {name value} $noise {
    puts "$name = [format %.4g $value]"
}
