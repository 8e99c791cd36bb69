# Figures of the routed control: routing violations, slack at the slow and fast corners, cell area.

namespace eval report {
    variable flow [file dirname [file normalize [info script]]]
    variable sdc [file join $flow tsense_ctrl.sdc]
    variable libraries {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ROUTING
# The detailed router prints the violations left after each iteration, and
# the last such line is its result.
proc report::route_violations {log} {
    if {![file exists $log]} {
        error "the detailed-route log $log is missing"
    }
    set file [open $log]
    set text [read $file]
    close $file
    set counts [regexp -all -inline {(?n)^\s*\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $text]
    if {![llength $counts]} {
        error "no violation count in $log"
    }
    if {![regexp {(?n)^\[INFO DRT-0198\] Complete detail routing\.} $text]} {
        error "$log does not show detailed routing complete"
    }
    return [lindex $counts end]
}

# OPENROAD RUNS
# Each corner in its own openroad process, so that only its library is
# loaded. The script and its output stay beside the results.
proc report::openroad {script lines} {
    set file [open $script w]
    puts $file [join $lines \n]
    close $file
    set command [list openroad -no_init -no_splash -exit $script]
    if {[catch {exec {*}$command 2>@1} text]} {
        error "openroad failed on $script: $text"
    }
    set file [open [file rootname $script].log w]
    puts $file $text
    close $file
    return $text
}

proc report::corner_run {results corner check} {
    variable sdc
    variable libraries
    global env
    set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
    set liberty [file join $platform lib [dict get $libraries $corner]]
    foreach path [list $liberty [file join $results 6_final.odb] [file join $results 6_final.spef] $sdc] {
        if {![file exists $path]} {
            error "$path is missing"
        }
    }
    return [openroad [file join $results report_$corner.tcl] [list \
        "read_db [file join $results 6_final.odb]" \
        "read_liberty $liberty" \
        "set ::clock_tree_built 1" \
        "read_sdc $sdc" \
        "read_spef [file join $results 6_final.spef]" \
        "report_parasitic_annotation -report_unannotated" \
        "set floating {}" \
        "foreach instance \[\[ord::get_db_block\] getInsts\] {" \
        "    foreach iterm \[\$instance getITerms\] {" \
        "        if {\[\$iterm isOutputSignal\] && \[\$iterm getNet\] eq \"NULL\"} {" \
        "            lappend floating \[\$instance getName\]/\[\[\$iterm getMTerm\] getName\]" \
        "        }" \
        "    }" \
        "}" \
        "puts \"floating_outputs = \$floating\"" \
        "report_checks -path_delay $check -group_path_count 1 -format full_clock_expanded" \
        "puts \"worst_slack = \[worst_slack -$check\]\""]]
}

proc report::slack {text} {
    variable number
    if {[regexp {(?n)^\s*\[ERROR .*$} $text line]} {
        error "openroad: $line"
    }
    # Outputs that drive no net, such as the dummy loads of the clock tree,
    # have nothing to extract.
    if {![regexp {(?n)^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)} $text -> count listed]} {
        error "no parasitic annotation report in openroad's output"
    }
    if {![regexp {(?n)^floating_outputs = (.*)$} $text -> floating]} {
        error "no list of floating outputs in openroad's output"
    }
    set unannotated {}
    foreach driver $listed {
        if {$driver ni $floating} {
            lappend unannotated $driver
        }
    }
    if {[llength $listed] != $count || [llength $unannotated]} {
        error "[llength $unannotated] of $count drivers have no extracted parasitics: [join [lrange $unannotated 0 9] {, }]"
    }
    if {![regexp "(?n)^worst_slack = ($number)\\s*\$" $text -> slack]} {
        error "no worst slack in openroad's output"
    }
    if {abs($slack) > 1e20} {
        error "no constrained path (worst slack $slack)"
    }
    return $slack
}

# AREA
# Every placed cell with a Liberty view that is not a fill cell: the logic,
# the clock tree and its dummy loads, the buffers of placement and timing
# repair, tie cells and any antenna diodes. The platform places no tap cells.
proc report::area {results} {
    set text [openroad [file join $results report_area.tcl] [list \
        "read_db [file join $results 6_final.odb]" \
        "read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib" \
        "set area 0.0" \
        "set count 0" \
        "set block \[ord::get_db_block\]" \
        "set micron \[\$block getDbUnitsPerMicron\]" \
        "foreach instance \[\$block getInsts\] {" \
        "    set master \[\$instance getMaster\]" \
        "    if {\[\$master isFiller\] || \[sta::find_liberty_cell \[\$master getName\]\] eq \"NULL\"} continue" \
        "    set area \[expr {\$area + double(\[\$master getWidth\]) * \[\$master getHeight\] / (\$micron * \$micron)}\]" \
        "    incr count" \
        "}" \
        "puts \"cell_area_um2 = \[format %.1f \$area\]\"" \
        "puts \"cell_count = \$count\""]]
    if {![regexp {(?n)^cell_area_um2 = ([0-9.]+)$} $text -> area]
            || ![regexp {(?n)^cell_count = (\d+)$} $text -> count]} {
        error "no cell area in openroad's output: $text"
    }
    if {$count == 0} {
        error "the routed design holds no cell with a Liberty view"
    }
    return [list $area $count]
}

proc report::main {results logs} {
    puts "route_violations = [route_violations [file join $logs 5_2_route.log]]"
    puts "setup_slack_ns = [format %.3f [slack [corner_run $results slow max]]]"
    puts "hold_slack_ns = [format %.3f [slack [corner_run $results fast min]]]"
    lassign [area $results] area count
    puts "cell_area_um2 = $area"
    puts "cell_count = $count"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh flow/report.tcl RESULTS_DIR LOGS_DIR"
        exit 2
    }
    if {[catch {report::main {*}$argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
