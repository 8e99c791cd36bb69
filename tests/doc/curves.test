package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root doc curves.tcl]

set work [file join $root build doc_tests]
file delete -force $work
file mkdir $work

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# FIXTURES
# A run folder of our own. Its correction is raw - 500 with these words, so
# each error below is known by hand.
set from [file join $work from]
set spec [file join $from build signoff tsense spec]
put [file join $from trim correct.tcl] {
namespace eval tsense {}
proc tsense::correct {raw offset gain curve} {
    return [expr {(4 * $raw - $offset) * $gain / 4096}]
}
}

set transfer_log {raw_m20 = 480.00
raw_25 = 525.50
codes_25: 525 525 526 526
raw_60 = 559.00
raw_100 = 600.00
codes_100: 600 600 600 600
raw_125 = 625.00
conversion_us = 1.2000
raw_25 = 525.5
raw_100 = 600.0
trim_gain_word = 1024
trim_offset_word = 2000
trim_curve_word = 0
trim2_error_c = 1.000
trim1_error_c = 1.000
}
put [file join $spec transfer tt command.log] $transfer_log
put [file join $spec transfer tt cells.spice] "* The cells of bench transfer\n* ring_ref, extracted by Magic\n* ring_sense, extracted by Magic\n* tff\n"

put [file join $spec model tt model_sweep run.log] {point temp_c=-20.000 expected=479.5
conversion temp_c=-20.000 phase=1.0 raw=480 temp=-19
conversion temp_c=-20.000 phase=0.5 raw=479 temp=-20
point temp_c=-19.000 expected=480.6
conversion temp_c=-19.000 phase=1.0 raw=481 temp=-19
conversion temp_c=-19.000 phase=0.5 raw=480 temp=-21
conversions = 4
}
put [file join $spec model tt command.log] "error_lsb = 1\ntrim2_error_c = 2.0\n"

proc rail_rows {count} {
    set rows [list " t_curve           v_curve"]
    for {set k 0} {$k < $count} {incr k} {
        lappend rows [format " %.10e  %.10e" [expr {$k * 20e-9}] [expr {0.89 * (1 - exp(-$k / 20.0))}]]
    }
    return "[join $rows \n]\n"
}
put [file join $spec ldo_start tt run.log] "t_en                =  1.000000e-07\nsettle_us = 2.0008\n"
put [file join $spec ldo_start tt rail.txt] [rail_rows 276]
put [file join $spec ldo_start tt cells.spice] "* ring_sense, extracted by Magic\n* ring_ref, extracted by Magic\n* ota5t\n"

proc loop_rows {count} {
    set rows [list " frequency         lg_db             lg_ph"]
    for {set k 0} {$k < $count} {incr k} {
        lappend rows [format " %.10e  %.10e  %.10e" [expr {10 * 10 ** ($k / 40.0)}] [expr {60.0 - $k / 2.0}] [expr {-$k / 3.0}]]
    }
    return "[join $rows \n]\n"
}
put [file join $spec ldo_loop tt run.log] {loop stop at -20 C: margin 60.3845 deg, crossover 0.973152 MHz, OTA gain 31.7 dB
loop run at -20 C: margin 58.5072 deg, crossover 0.948124 MHz, OTA gain 31.8 dB
loop stop at 125 C: margin 63.1199 deg, crossover 0.569118 MHz, OTA gain 30.5 dB
phase_margin_deg = 58.5072
}
put [file join $spec ldo_loop tt cells.spice] "* ring_sense\n* ring_ref\n* ota5t\n"
foreach name {stop_-20 run_-20 stop_125} {
    put [file join $spec ldo_loop tt loop_$name.txt] [loop_rows 321]
}

# LOG FIGURES
test figures-known {name = number lines, others ignored} -body {
    curves::figures "a = 1\nb=2.5e-3\nv_end = 0.89 from= 5e-06\ncodes_25: 1 2\nc = word\na = 2\n" log
} -result {a {1 2} b 2.5e-3}

test figure-twice-same {a figure printed twice with one value} -body {
    curves::figure [curves::figures "raw_25 = 525.50\nraw_25 = 525.5\n" log] raw_25 log
} -result 525.50

test figure-twice-different {a figure printed twice with two values fails} -body {
    curves::figure [curves::figures "raw_25 = 525.50\nraw_25 = 526\n" log] raw_25 log
} -returnCodes error -result {curves: log prints raw_25 as 525.50 and 526}

test figure-missing {a figure that is not printed fails} -body {
    curves::figure [curves::figures "raw_25 = 525.50\n" log] raw_100 log
} -returnCodes error -result {curves: log has no raw_100}

# TRANSFER
test transfer-known {codes, means and words from the transfer log} -body {
    set transfer [curves::transfer $spec tt]
    list [dict get $transfer codes] [dict get $transfer means] [dict get $transfer words] [dict get $transfer worst]
} -result {{-20 480 25 {525 525 526 526} 60 559 100 {600 600 600 600} 125 625} {-20 480.00 25 525.50 60 559.00 100 600.00 125 625.00} {offset 2000 gain 1024 curve 0} 1.000}

test transfer-errors-known {each conversion's error with the run's own correction} -body {
    set interp [curves::corrector $from]
    set errors [curves::trim_errors [curves::transfer $spec tt] $interp]
    interp delete $interp
    set errors
} -result {-20 0 25 0 25 0 25 1 25 1 60 -1 100 0 100 0 100 0 100 0 125 0}

test transfer-missing {a corner without its log fails and names the file} -body {
    curves::transfer $spec slow_cold
} -returnCodes error -result "curves: no file [file join $spec transfer slow_cold command.log]"

proc garbled {old new} {
    set path [put [file join $::work garbled transfer tt command.log] [string map [list $old $new] $::transfer_log]]
    catch {curves::transfer [file join $::work garbled] tt} message
    return [string map [list $path LOG] $message]
}

test transfer-no-figure {a log without one temperature's raw fails} -body {
    garbled "raw_60 = 559.00\n" ""
} -result {curves: LOG has no raw_60}

test transfer-codes-mean {codes that do not average to the printed raw fail} -body {
    garbled "codes_25: 525 525 526 526" "codes_25: 525 525 525 526"
} -result {curves: LOG: the codes at 25 C do not average to raw_25 = 525.50}

test transfer-code-word {a word among the codes fails} -body {
    garbled "codes_100: 600 600 600 600" "codes_100: 600 600 x 600"
} -result {curves: LOG lists "x" among the codes at 100 C}

test transfer-fraction {a single conversion's raw that is not whole fails} -body {
    garbled "raw_125 = 625.00" "raw_125 = 625.50"
} -result {curves: LOG gives raw_125 as 625.50, not a whole number}

test transfer-empty {an empty log fails} -body {
    set path [put [file join $work empty transfer tt command.log] "\n"]
    catch {curves::transfer [file join $work empty] tt} message
    string equal $message "curves: $path is empty"
} -result 1

test transfer-worst-differs {errors that disagree with the printed trim2_error_c fail} -body {
    set path [put [file join $work worst transfer tt command.log] [string map {"trim2_error_c = 1.000" "trim2_error_c = 2.000"} $transfer_log]]
    set interp [curves::corrector $from]
    catch {curves::trim_errors [curves::transfer [file join $work worst] tt] $interp} message
    interp delete $interp
    string map [list $path LOG] $message
} -result {curves: LOG: its codes and words give errors up to 1 C, but it prints trim2_error_c = 2.000}

test corrector-missing {a run folder without trim/correct.tcl fails} -body {
    curves::corrector [file join $work nowhere]
} -returnCodes error -result "curves: no file [file join $work nowhere trim correct.tcl]"

test corrector-no-proc {a correct.tcl that defines no tsense::correct fails} -body {
    set path [put [file join $work other trim correct.tcl] "set x 1\n"]
    curves::corrector [file join $work other]
} -returnCodes error -result "curves: [file join $work other trim correct.tcl] defines no tsense::correct"

# MODEL SWEEP
test model-known {every error that the model's phases gave at each degree} -body {
    curves::model_sweep $spec
} -result {-20 {0.0 1.0} -19 {-2.0 0.0}}

proc sweep_with {old new} {
    set folder [file join $::work sweep]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::spec model] [file join $folder model]
    set path [file join $folder model tt model_sweep run.log]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    put $path [string map [list $old $new] $text]
    catch {curves::model_sweep $folder} message
    return [string map [list $path LOG [file join $folder model tt command.log] COMMAND] $message]
}

test model-count {a sweep whose count of conversions differs fails} -body {
    sweep_with "conversions = 4" "conversions = 5"
} -result {curves: LOG holds 4 conversions, but prints conversions = 5}

test model-garbled {an unreadable conversion line fails} -body {
    sweep_with "phase=0.5 raw=480 temp=-21" "phase=0.5 raw=480 temp=?"
} -result {curves: LOG: unreadable line "conversion temp_c=-19.000 phase=0.5 raw=480 temp=?"}

test model-worst {a sweep whose worst error is not the printed one fails} -body {
    sweep_with "raw=480 temp=-21" "raw=480 temp=-20"
} -result {curves: LOG reaches 1.0 C, but COMMAND prints trim2_error_c = 2.0}

test model-empty {a sweep without conversions fails} -body {
    put [file join $work nosweep model tt model_sweep run.log] "conversions = 0\n"
    catch {curves::model_sweep [file join $work nosweep]} message
    string match "*run.log holds no conversion" $message
} -result 1

# RAIL START-UP
test rail-known {time from en in us and the rail in mV} -body {
    set rail [curves::rail $spec tt]
    set points [dict get $rail points]
    list [dict get $rail settle_us] [expr {[llength $points] / 2}] \
        [lmap value [concat [lrange $points 0 1] [lrange $points end-1 end]] {format %.4f $value}]
} -result {2.0008 276 {-0.1000 0.0000 5.4000 889.9990}}

proc rail_with {log rows} {
    set folder [file join $::work rail]
    file delete -force $folder
    put [file join $folder ldo_start tt run.log] $log
    set path [put [file join $folder ldo_start tt rail.txt] $rows]
    catch {curves::rail $folder tt} message
    return [string map [list $path RAIL [file join $folder ldo_start tt run.log] LOG] $message]
}

test rail-header {a rail file with another header fails} -body {
    rail_with "t_en = 1e-7\nsettle_us = 2\n" [string map {v_curve v_other} [rail_rows 276]]
} -result {curves: RAIL begins with "t_curve           v_other", not "t_curve v_curve"}

test rail-number {a field that is not a number fails} -body {
    rail_with "t_en = 1e-7\nsettle_us = 2\n" "t_curve v_curve\n0 0.1\n1e-8 nan\n"
} -result {curves: RAIL line 3 holds "nan", not a number}

test rail-short {a rail file of few rows fails} -body {
    rail_with "t_en = 1e-7\nsettle_us = 2\n" [rail_rows 20]
} -result {curves: RAIL holds 20 rows, fewer than 100}

test rail-columns {a row with a missing field fails} -body {
    rail_with "t_en = 1e-7\nsettle_us = 2\n" "t_curve v_curve\n0 0.1\n1e-8\n"
} -result {curves: RAIL line 3 has 1 fields, not 2}

test rail-no-enable {a log without t_en fails} -body {
    rail_with "settle_us = 2\n" [rail_rows 276]
} -result {curves: LOG has no t_en}

test rail-missing {a run without rail.txt fails and names it} -body {
    catch {curves::rail $spec fast_hot} message
    set message
} -result "curves: no file [file join $spec ldo_start fast_hot run.log]"

# LOOP GAIN
test loop-least {the case with the least margin is read} -body {
    set loop [curves::loop $spec tt]
    list [dict get $loop case] [dict get $loop temp] [dict get $loop margin] \
        [dict get $loop crossover_mhz] [expr {[llength [dict get $loop points]] / 3}] \
        [lrange [dict get $loop points] 0 2]
} -result {run -20 58.5072 0.948124 321 {1.0000000000e+01 6.0000000000e+01 0.0000000000e+00}}

test loop-least-last {the least margin is found when it comes last} -body {
    set folder [file join $work loop_last]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $spec ldo_loop] [file join $folder ldo_loop]
    put [file join $folder ldo_loop tt run.log] {loop run at -20 C: margin 60.3845 deg, crossover 0.973152 MHz, OTA gain 31.7 dB
loop stop at 125 C: margin 63.1199 deg, crossover 0.569118 MHz, OTA gain 30.5 dB
loop stop at -20 C: margin 58.5072 deg, crossover 0.948124 MHz, OTA gain 31.8 dB
phase_margin_deg = 58.5072
}
    set loop [curves::loop $folder tt]
    list [dict get $loop case] [dict get $loop temp] [dict get $loop margin]
} -result {stop -20 58.5072}

test loop-printed-differs {a printed margin that is not the least case's fails} -body {
    set folder [file join $work loop]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $spec ldo_loop] [file join $folder ldo_loop]
    set path [file join $folder ldo_loop tt run.log]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    put $path [string map {"phase_margin_deg = 58.5072" "phase_margin_deg = 60.3845"} $text]
    catch {curves::loop $folder tt} message
    string map [list $path LOG] $message
} -result {curves: LOG: the least margin of its cases is 58.5072 deg, but it prints phase_margin_deg = 60.3845}

test loop-no-case {a log without loop cases fails} -body {
    put [file join $work noloop ldo_loop tt run.log] "phase_margin_deg = 58.5\n"
    catch {curves::loop [file join $work noloop] tt} message
    string match "*run.log reports no loop case" $message
} -result 1

# NETLIST SOURCE
test source-extracted {both rings extracted} -body {
    curves::netlist_source [file join $spec transfer tt]
} -result {extracted rings, other cells schematic}

test source-schematic {no cell extracted} -body {
    put [file join $work schematic cells.spice] "* ring_ref\n* ring_sense\n"
    curves::netlist_source [file join $work schematic]
} -result schematic

test source-one {one ring extracted} -body {
    put [file join $work one cells.spice] "* ring_ref, extracted by Magic\n* ring_sense\n"
    curves::netlist_source [file join $work one]
} -result {extracted ring_ref, other cells schematic}

test source-missing {a run folder without cells.spice fails} -body {
    curves::netlist_source [file join $work nowhere]
} -returnCodes error -result "curves: no file [file join $work nowhere cells.spice]"

# PNG STAMP
proc chunk {type data} {
    return [binary format Ia4a*I [string length $data] $type $data [zlib crc32 $type$data]]
}

test stamp-text {the comment lands after IHDR with its CRC} -body {
    set path [file join $work one_pixel.png]
    set channel [open $path wb]
    puts -nonewline $channel "\x89PNG\r\n\x1a\n[chunk IHDR [binary format IIccccc 1 1 8 0 0 0 0]][chunk IDAT [zlib compress \x00\x00]][chunk IEND {}]"
    close $channel
    curves::stamp $path "made by doc/curves.tcl"
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    binary scan [string range $bytes 33 40] Ia4 length type
    set text [string range $bytes 41 [expr {40 + $length}]]
    binary scan [string range $bytes [expr {41 + $length}] [expr {44 + $length}]] Iu crc
    list $type $text [expr {$crc == [zlib crc32 tEXt$text]}] [string range $bytes end-7 end-4]
} -result [list tEXt "Comment\x00made by doc/curves.tcl" 1 IEND]

test stamp-not-png {a file that is not a PNG fails} -body {
    set path [put [file join $work text.png] "not a picture\n"]
    catch {curves::stamp $path x} message
    string equal $message "curves: $path is not a PNG"
} -result 1

# COMMAND LINE
# Bad input fails before anything is drawn, and leaves no picture.
set out [file join $work out]

test main-missing-corner {a missing corner's log fails, names it, and writes nothing} -body {
    catch {curves::main [list -from $from -out $out -curves raw]} message
    list $message [file exists $out]
} -result [list "curves: no file [file join $spec transfer slow_cold command.log]" 0]

test main-unknown-curve {an unknown curve fails} -body {
    curves::main [list -from $from -out $out -curves {raw bode}]
} -returnCodes error -result {curves: unknown curve "bode"; the curves are raw error rail loop}

test main-unknown-corner {an unknown corner fails} -body {
    curves::main [list -from $from -out $out -corners nokit]
} -returnCodes error -result {curves: unknown corner "nokit"; the corners are tt slow_cold fast_hot}

test main-unknown-option {an unknown option fails} -body {
    catch {curves::main [list -form $from]} message
    string match "curves: unknown option -form; usage: *" $message
} -result 1

test main-odd {an option without its value fails} -body {
    catch {curves::main [list -from]} message
    string match "curves: usage: *" $message
} -result 1

test main-no-folder {a folder that does not exist fails} -body {
    curves::main [list -from [file join $work nowhere] -out $out -curves raw -corners tt]
} -returnCodes error -result "curves: no folder [file join $work nowhere]"

test draw-no-gnuplot {drawing without gnuplot fails and writes nothing} -setup {
    set path $env(PATH)
    set env(PATH) [file join $work nowhere]
    array unset ::auto_execs
} -body {
    catch {curves::draw [dict create curves raw] $out [file join $work curves]} message
    list $message [file exists $out]
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -result {{curves: gnuplot is not installed (make curves installs gnuplot-nox)} 0}

test gather-all-tt {every input of the four curves at one corner} -body {
    set data [curves::gather $from $spec tt {raw error rail loop}]
    list [dict get $data spec] [dict get $data transfer_source] [dict get $data rail_source] \
        [dict get $data loop_source] [string match "commit *" [dict get $data run]]
} -result {build/signoff/tsense/spec {whole sensor, extracted rings, other cells schematic} {extracted rings, other cells schematic} schematic 1}

file delete -force $work
cleanupTests
