package require Tcl 8.6

namespace eval curves {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script doc/curves.tcl
    variable all_curves {raw error rail loop}
    variable temps {-20 25 60 100 125}
    variable colours {tt #000000 slow_cold #1f5fbf fast_hot #c8322d}
    variable points {tt {6 1.8} slow_cold {8 1.5} fast_hot {4 1.1}}
    variable files {raw raw_code.png error trim_error.png rail rail_startup.png loop ldo_loop.png}
    variable usage "usage: tclsh doc/curves.tcl ?-from FOLDER? ?-spec DIR? ?-out DIR?\
        ?-corners LIST? ?-curves LIST?"
}

proc curves::fail {message} {
    return -code error -errorcode CURVES "curves: $message"
}

# READING

proc curves::read_text {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$path is empty"
    }
    return $text
}

proc curves::is_number {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite]
        && $finite}]
}

# Every value of each "name = number" line of a log
proc curves::figures {text path} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [is_number $value]} {
            dict lappend out $name $value
        }
    }
    return $out
}

# A figure that is read must carry one value wherever it is printed.
proc curves::figure {figures name path} {
    if {![dict exists $figures $name]} {
        fail "$path has no $name"
    }
    set values [dict get $figures $name]
    foreach value $values {
        if {$value != [lindex $values 0]} {
            fail "$path prints $name as [join $values { and }]"
        }
    }
    return [lindex $values 0]
}

proc curves::integer_figure {figures name path} {
    set value [figure $figures $name $path]
    if {abs($value - round($value)) > 1e-9} {
        fail "$path gives $name as $value, not a whole number"
    }
    return [expr {entier(round($value))}]
}

proc curves::temp_name {temp} {
    return [string map {- m} $temp]
}

# Columns of numbers under a header line that must read as given.
proc curves::table {path header columns {least 10}} {
    set lines [split [string trim [read_text $path]] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        fail "$path begins with \"[string trim [lindex $lines 0]]\", not \"[join $header]\""
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            fail "$path line $number has [llength $fields] fields, not $columns"
        }
        foreach field $fields {
            if {![is_number $field]} {
                fail "$path line $number holds \"$field\", not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < $least} {
        fail "$path holds [llength $rows] rows, fewer than $least"
    }
    set previous -Inf
    foreach row $rows {
        if {[lindex $row 0] <= $previous} {
            fail "$path: the first column does not rise at [lindex $row 0]"
        }
        set previous [lindex $row 0]
    }
    return $rows
}

# Which cells of a run folder were simulated from their extraction, from
# the comments that signoff writes into its cells.spice.
proc curves::netlist_source {folder} {
    set path [file join $folder cells.spice]
    set text [read_text $path]
    set cells {}
    foreach {line cell} [regexp -all -inline -line {^\* (\S+), extracted by Magic$} $text] {
        lappend cells $cell
    }
    set cells [lsort -unique $cells]
    if {[llength $cells] == 0} {
        return schematic
    }
    if {$cells eq {ring_ref ring_sense}} {
        return "extracted rings, other cells schematic"
    }
    return "extracted [join $cells { and }], other cells schematic"
}

proc curves::sources {folders} {
    set labels {}
    foreach folder $folders {
        set label [netlist_source $folder]
        if {$label ni $labels} {
            lappend labels $label
        }
    }
    return [join $labels "; "]
}

# TRANSFER
# Raw codes at each temperature and the two-point words, from the transfer
# bench's command.log.

proc curves::transfer {spec corner} {
    variable temps
    set path [file join $spec transfer $corner command.log]
    set text [read_text $path]
    set figures [figures $text $path]
    set codes [dict create]
    set means [dict create]
    foreach temp $temps {
        set name [temp_name $temp]
        set mean [figure $figures raw_$name $path]
        if {[regexp -line "^codes_$name:(.*)\$" $text -> listed]} {
            set listed [string trim $listed]
            if {$listed eq ""} {
                fail "$path lists no codes at $temp C"
            }
            foreach code $listed {
                if {![string is entier -strict $code]} {
                    fail "$path lists \"$code\" among the codes at $temp C"
                }
            }
            set sum 0
            foreach code $listed {
                incr sum $code
            }
            if {abs(double($sum) / [llength $listed] - $mean) > 0.006} {
                fail "$path: the codes at $temp C do not average to raw_$name = $mean"
            }
        } else {
            set listed [list [integer_figure $figures raw_$name $path]]
        }
        dict set codes $temp $listed
        dict set means $temp $mean
    }
    set words [dict create]
    foreach word {offset gain curve} {
        dict set words $word [integer_figure $figures trim_${word}_word $path]
    }
    return [dict create codes $codes means $means words $words \
        worst [figure $figures trim2_error_c $path] path $path]
}

# The product's correction of the run's own commit, in an interpreter of its
# own, so that a run of another commit is read with its own arithmetic.
proc curves::corrector {folder} {
    set path [file join $folder trim correct.tcl]
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set interp [interp create]
    if {[catch {$interp eval [list source $path]} message]} {
        interp delete $interp
        fail "$path: $message"
    }
    if {[$interp eval {info commands ::tsense::correct}] eq ""} {
        interp delete $interp
        fail "$path defines no tsense::correct"
    }
    return $interp
}

# Each conversion's error in C, as {temp error} pairs. The worst must be the
# figure that the bench printed.
proc curves::trim_errors {transfer interp} {
    set words [dict get $transfer words]
    set pairs {}
    set worst 0
    dict for {temp codes} [dict get $transfer codes] {
        foreach code $codes {
            if {[catch {$interp eval [list tsense::correct $code [dict get $words offset] \
                    [dict get $words gain] [dict get $words curve]]} reading]} {
                fail "[dict get $transfer path]: $reading"
            }
            set error [expr {$reading - $temp}]
            lappend pairs $temp $error
            set worst [expr {max($worst, abs($error))}]
        }
    }
    if {abs($worst - [dict get $transfer worst]) > 1e-6} {
        fail "[dict get $transfer path]: its codes and words give errors up to $worst C,\
            but it prints trim2_error_c = [dict get $transfer worst]"
    }
    return $pairs
}

# MODEL SWEEP
# The model bench's conversions over -20 to 125 C after its own two-point
# trim. Returns temperature -> the errors in C that its phases gave.

proc curves::model_sweep {spec} {
    set folder [file join $spec model tt]
    set path [file join $folder model_sweep run.log]
    set text [read_text $path]
    set bands [dict create]
    set count 0
    foreach line [split $text \n] {
        if {![string match "conversion *" $line]} {
            continue
        }
        if {![regexp {^conversion temp_c=(\S+) phase=\S+ raw=\d+ temp=(-?\d+)\s*$} $line -> temp reading]
                || ![is_number $temp]} {
            fail "$path: unreadable line \"$line\""
        }
        set error [expr {$reading - $temp}]
        set key [format %g $temp]
        if {![dict exists $bands $key] || $error ni [dict get $bands $key]} {
            dict lappend bands $key $error
        }
        incr count
    }
    if {$count == 0} {
        fail "$path holds no conversion"
    }
    set figures [figures $text $path]
    if {[integer_figure $figures conversions $path] != $count} {
        fail "$path holds $count conversions, but prints conversions = [dict get $figures conversions]"
    }
    set worst 0
    dict for {temp errors} $bands {
        foreach error $errors {
            set worst [expr {max($worst, abs($error))}]
        }
    }
    set log [file join $folder command.log]
    set printed [figure [figures [read_text $log] $log] trim2_error_c $log]
    if {abs($worst - $printed) > 1e-6} {
        fail "$path reaches $worst C, but $log prints trim2_error_c = $printed"
    }
    set sorted [dict create]
    foreach temp [lsort -real [dict keys $bands]] {
        dict set sorted $temp [lsort -real [dict get $bands $temp]]
    }
    return $sorted
}

# RAIL START-UP

proc curves::rail {spec corner} {
    set folder [file join $spec ldo_start $corner]
    set log [file join $folder run.log]
    set figures [figures [read_text $log] $log]
    set t_en [figure $figures t_en $log]
    set settle [figure $figures settle_us $log]
    set rows [table [file join $folder rail.txt] {t_curve v_curve} 2 100]
    set points {}
    foreach row $rows {
        lassign $row time rail
        lappend points [expr {($time - $t_en) * 1e6}] [expr {$rail * 1e3}]
    }
    return [dict create points $points settle_us $settle]
}

# LOOP GAIN
# The case with the least phase margin at the corner, which is the figure
# of ldo_stability.

proc curves::loop {spec corner} {
    set folder [file join $spec ldo_loop $corner]
    set log [file join $folder run.log]
    set text [read_text $log]
    set cases [regexp -all -inline -line \
        {^loop (stop|run) at (-?\d+) C: margin (\S+) deg, crossover (\S+) MHz} $text]
    if {[llength $cases] == 0} {
        fail "$log reports no loop case"
    }
    set least {}
    foreach {line case temp margin crossover} $cases {
        foreach value [list $margin $crossover] {
            if {![is_number $value]} {
                fail "$log: unreadable line \"$line\""
            }
        }
        if {$least eq "" || $margin < [lindex $least 2]} {
            set least [list $case $temp $margin $crossover]
        }
    }
    lassign $least case temp margin crossover
    set printed [figure [figures $text $log] phase_margin_deg $log]
    if {abs($printed - $margin) > 1e-3} {
        fail "$log: the least margin of its cases is $margin deg, but it prints phase_margin_deg = $printed"
    }
    set rows [table [file join $folder loop_${case}_$temp.txt] {frequency lg_db lg_ph} 3 100]
    return [dict create case $case temp $temp margin $margin crossover_mhz $crossover points [concat {*}$rows]]
}

# RUN NAME

proc curves::run_name {from} {
    if {![file isdirectory $from]} {
        fail "no folder $from"
    }
    if {[catch {exec git -C $from rev-parse --short HEAD 2>@1} commit]} {
        fail "$from is not a git work tree: $commit"
    }
    if {[catch {exec git -C $from status --porcelain --untracked-files=no 2>@1} changes]} {
        fail "git status failed in $from: $changes"
    }
    if {$changes ne ""} {
        return "commit $commit with local changes"
    }
    return "commit $commit"
}

proc curves::spec_label {from spec} {
    set from [file normalize $from]
    set spec [file normalize $spec]
    if {[string first $from/ $spec] == 0} {
        return [string range $spec [string length $from/] end]
    }
    return $spec
}

# INPUTS
# Everything is read before anything is drawn, so bad input writes nothing.

proc curves::gather {from spec corners curves} {
    set data [dict create run [run_name $from] spec [spec_label $from $spec] corners $corners \
        curves $curves]
    if {"raw" in $curves || "error" in $curves} {
        set interp [corrector $from]
        set folders {}
        foreach corner $corners {
            set transfer [transfer $spec $corner]
            dict set transfer errors [trim_errors $transfer $interp]
            dict set data transfer $corner $transfer
            lappend folders [file join $spec transfer $corner]
        }
        interp delete $interp
        dict set data transfer_source "whole sensor, [sources $folders]"
    }
    if {"error" in $curves} {
        dict set data model [model_sweep $spec]
    }
    foreach {curve bench} {rail ldo_start loop ldo_loop} {
        if {$curve ni $curves} {
            continue
        }
        set folders {}
        foreach corner $corners {
            dict set data $curve $corner [$curve $spec $corner]
            lappend folders [file join $spec $bench $corner]
        }
        dict set data ${curve}_source "[sources $folders]"
    }
    return $data
}

# DRAWING

proc curves::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc curves::data_file {work name pairs {columns 2}} {
    set lines {}
    for {set index 0} {$index < [llength $pairs]} {incr index $columns} {
        lappend lines [join [lrange $pairs $index [expr {$index + $columns - 1}]] " "]
    }
    set path [file join $work $name]
    write_file $path "[join $lines \n]\n"
    return $name
}

proc curves::footer {data source} {
    variable script
    return "Run of [dict get $data run] ([dict get $data spec]), drawn by $script\\nSource: $source"
}

proc curves::preamble {output title footer} {
    return [join [list \
        "set terminal pngcairo size 800,500 font \"DejaVu Sans,10\" noenhanced" \
        "set output \"$output\"" \
        "set title \"$title\"" \
        "set grid" \
        "set bmargin 6" \
        "set label 1 \"$footer\" at screen 0.01, screen 0.045 font \",8\""] \n]
}

proc curves::style {corner {kind line}} {
    variable colours
    variable points
    set colour [dict get $colours $corner]
    lassign [dict get $points $corner] type size
    if {$kind eq "line"} {
        return "lc rgb \"$colour\" lw 2"
    }
    return "lc rgb \"$colour\" pt $type ps $size lw 1.5"
}

proc curves::draw_raw {data work output} {
    set lines [list [preamble $output "Raw code against die temperature" \
        [footer $data [dict get $data transfer_source]]]]
    lappend lines "set xlabel \"die temperature (C)\"" "set ylabel \"raw code (LSB)\"" \
        "set xrange \[-30:135\]" "set key top left"
    set plots {}
    foreach corner [dict get $data corners] {
        set pairs {}
        dict for {temp mean} [dict get $data transfer $corner means] {
            lappend pairs $temp $mean
        }
        set name [data_file $work raw_$corner.dat $pairs]
        lappend plots "\"$name\" using 1:2 with linespoints [style $corner point] title \"$corner\""
    }
    lappend lines "plot [join $plots {, }]"
    return [join $lines \n]
}

proc curves::draw_error {data work output} {
    set source "[dict get $data transfer_source]; grey: real-number model at tt"
    set lines [list [preamble $output "Error after two-point trim at 25 and 100 C" \
        [footer $data $source]]]
    lappend lines "set xlabel \"die temperature (C)\"" "set ylabel \"temp less die temperature (C)\"" \
        "set xrange \[-30:135\]" "set yrange \[-3.5:3.5\]" "set ytics 1" "set key top right"
    set pairs {}
    dict for {temp errors} [dict get $data model] {
        foreach error $errors {
            lappend pairs $temp $error
        }
    }
    set name [data_file $work model.dat $pairs]
    set plots [list "\"$name\" using 1:2 with points pt 5 ps 0.45 lc rgb \"#b0b0b0\"\
        title \"model at tt, every error of 100 phases, 1 C steps\""]
    foreach corner [dict get $data corners] {
        set name [data_file $work error_$corner.dat [dict get $data transfer $corner errors]]
        lappend plots "\"$name\" using 1:2 with points [style $corner point] title \"$corner\""
    }
    lappend lines "plot [join $plots {, }]"
    return [join $lines \n]
}

proc curves::draw_rail {data work output} {
    set lines [list [preamble $output "Rail start-up, rings loading it" \
        [footer $data [dict get $data rail_source]]]]
    lappend lines "set xlabel \"time from en (us)\"" "set ylabel \"VRING (mV)\"" "set key bottom right"
    set plots {}
    foreach corner [dict get $data corners] {
        set rail [dict get $data rail $corner]
        set name [data_file $work rail_$corner.dat [dict get $rail points]]
        set title [format "%s, %.2f us to 1 %%" $corner [dict get $rail settle_us]]
        lappend plots "\"$name\" using 1:2 with lines [style $corner] title \"$title\""
    }
    lappend lines "plot [join $plots {, }]"
    return [join $lines \n]
}

proc curves::draw_loop {data work output} {
    set lines [list [preamble $output "" [footer $data [dict get $data loop_source]]]]
    lappend lines "unset title" "set multiplot layout 2,1 title \"LDO loop gain, least margin at each corner\"" \
        "set logscale x" "set format x \"%.0s%cHz\"" "set xrange \[10:1e9\]" \
        "set lmargin 10" "set bmargin 2" "set key top right" "set ylabel \"gain (dB)\""
    set gains {}
    set phases {}
    foreach corner [dict get $data corners] {
        set loop [dict get $data loop $corner]
        set state [expr {[dict get $loop case] eq "run" ? "rings running" : "rings stopped"}]
        set name [data_file $work loop_$corner.dat [dict get $loop points] 3]
        set title [format "%s, %s, %s C: %.1f deg at %.2f MHz" $corner $state \
            [dict get $loop temp] [dict get $loop margin] [dict get $loop crossover_mhz]]
        lappend gains "\"$name\" using 1:2 with lines [style $corner] title \"$title\""
        lappend phases "\"$name\" using 1:3 with lines [style $corner] notitle"
    }
    lappend lines "plot [join $gains {, }]" "unset label 1" "set bmargin 6" \
        "set xlabel \"frequency\"" "set ylabel \"phase (deg)\"" "set ytics 45" \
        "plot [join $phases {, }]" "unset multiplot"
    return [join $lines \n]
}

# A tEXt chunk after IHDR that names the script and the run.
proc curves::stamp {path text} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    if {[string range $bytes 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $bytes 12 15] ne "IHDR"} {
        fail "$path is not a PNG"
    }
    set data "Comment\x00$text"
    set chunk [binary format Ia4a*I [string length $data] tEXt $data [zlib crc32 tEXt$data]]
    set channel [open $path wb]
    puts -nonewline $channel "[string range $bytes 0 32]$chunk[string range $bytes 33 end]"
    close $channel
}

proc curves::draw {data out work} {
    variable files
    variable script
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (make curves installs gnuplot-nox)"
    }
    file delete -force $work
    file mkdir $work
    set made {}
    foreach curve [dict get $data curves] {
        set output [dict get $files $curve]
        write_file [file join $work $curve.gp] "[draw_$curve $data $work $output]\n"
        set here [pwd]
        cd $work
        set failed [catch {exec gnuplot $curve.gp 2>@1} message]
        cd $here
        if {$failed || $message ne "" || ![file isfile [file join $work $output]]
                || [file size [file join $work $output]] == 0} {
            fail "gnuplot failed on [file join $work $curve.gp]: $message"
        }
        stamp [file join $work $output] "made by $script from the run of [dict get $data run] ([dict get $data spec])"
        lappend made $output
    }
    file mkdir $out
    foreach output $made {
        file copy -force [file join $work $output] [file join $out $output]
        puts "[file join $out $output]: [file size [file join $out $output]] bytes"
    }
}

# COMMAND LINE

proc curves::main {arguments} {
    variable root
    variable all_curves
    variable usage
    set options [dict create -from $root -spec "" -out [file join $root doc] \
        -corners {tt slow_cold fast_hot} -curves $all_curves]
    if {[llength $arguments] % 2} {
        fail $usage
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            fail "unknown option $option; $usage"
        }
        dict set options $option $value
    }
    set curves [dict get $options -curves]
    foreach curve $curves {
        if {$curve ni $all_curves} {
            fail "unknown curve \"$curve\"; the curves are $all_curves"
        }
    }
    set corners [dict get $options -corners]
    if {[llength $curves] == 0 || [llength $corners] == 0} {
        fail "no curve or no corner given; $usage"
    }
    foreach corner $corners {
        if {$corner ni {tt slow_cold fast_hot}} {
            fail "unknown corner \"$corner\"; the corners are tt slow_cold fast_hot"
        }
    }
    set from [file normalize [dict get $options -from]]
    set spec [dict get $options -spec]
    if {$spec eq ""} {
        set spec [file join $from build signoff tsense spec]
    }
    set data [gather $from [file normalize $spec] $corners $curves]
    draw $data [file normalize [dict get $options -out]] [file join $root build curves]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {curves::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
