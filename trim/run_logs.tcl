# Command line and figures of the scripts that read signoff's run logs. Both
# call the script's own fail.

namespace eval run_logs {}

# ?-out FILE? LOG ... ; returns the output file (out unless given) and the logs
proc run_logs::arguments {argv out} {
    set logs {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set argument [lindex $argv $i]
        if {$argument eq "-out"} {
            incr i
            if {$i >= [llength $argv]} {
                fail "-out needs a file"
            }
            set out [lindex $argv $i]
        } else {
            lappend logs $argument
        }
    }
    return [list $out $logs]
}

# The one figure "name = number" of a log, finite, or positive if asked
proc run_logs::value {log text name {positive 0}} {
    set found [regexp -all -inline "(?n)^$name = (\\S+)\\s*\$" $text]
    if {[llength $found] == 0} {
        fail "$log has no $name"
    }
    if {[llength $found] > 2} {
        fail "$log prints $name more than once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite
            || ($positive && $value <= 0)} {
        fail "$log has a garbled $name: \"$value\""
    }
    return $value
}
