# Measure room: reading ngspice's .meas results out of a batch log.

namespace eval ::swept::measure {}

# Parse an ngspice batch log.  Returns dict:
#   values  {name value ...}   every '.meas' that printed a number
#   failed  {name ...}         every '.meas' ngspice reported as failed
#   errors  {line ...}         'Error' lines other than failed measurements
proc ::swept::measure::parse_log {text} {
    set values [dict create]
    set failed {}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+([-+0-9.eE]+)(\s|$)} $line - n v]
                && [string is double -strict $v]} {
            dict set values [string tolower $n] $v
        } elseif {[regexp -nocase {^\s*\.meas\S*\s+\S+\s+(\S+)\s.*failed!} $line - n]} {
            lappend failed [string tolower $n]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+failed} $line - n]} {
            lappend failed [string tolower $n]
        } elseif {[regexp -nocase {^\s*error|timestep too small|undefined parameter|unknown (sub|param|model)|could not find} $line]
                  && ![regexp -nocase {measure\s} $line]} {
            lappend errors [string trim $line]
        }
    }
    return [dict create values $values failed [lsort -unique $failed] errors $errors]
}

# Check that each EXPECTED measurement is present; return a list of problems
# (empty when all are there).
proc ::swept::measure::problems {parsed expected} {
    set out {}
    foreach e [dict get $parsed errors] {
        lappend out "ngspice: $e"
    }
    foreach m $expected {
        set m [string tolower $m]
        if {$m in [dict get $parsed failed]} {
            lappend out "measurement $m failed"
        } elseif {![dict exists $parsed values $m]} {
            lappend out "measurement $m missing"
        }
    }
    return $out
}
