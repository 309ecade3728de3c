# Command layer in the style of OpenSTA's Tcl: every user command has a usage
# string (define_cmd_args) and parses its -keys/-flags with parse_key_args;
# every user-facing error goes through swept::fail so it reads the same way.

namespace eval ::swept {
    variable cmd_usage
    array set cmd_usage {}
}

proc ::swept::define_cmd_args {cmd arglist} {
    variable cmd_usage
    set cmd_usage($cmd) $arglist
}

proc ::swept::usage {cmd} {
    variable cmd_usage
    if {[info exists cmd_usage($cmd)]} {
        return "$cmd $cmd_usage($cmd)"
    }
    return $cmd
}

# One reporter for errors: a code (e.g. KIT-1) and a sentence that names the
# thing at fault.  bin/swept prints it and exits non-zero.
proc ::swept::fail {code msg} {
    return -code error -errorcode [list SWEPT $code] "Error SWEPT-$code: $msg"
}

proc ::swept::warn {code msg} {
    puts stderr "Warning SWEPT-$code: $msg"
}

proc ::swept::info_msg {msg} {
    puts stderr "SWEPT: $msg"
}

# parse_key_args cmd arg_var key_var keys ?flag_var flags?
# Removes "-key value" pairs (keys) and "-flag" switches (flags) from the
# caller's argument list; what is left are the positional arguments.
proc ::swept::parse_key_args {cmd arg_var key_var keys {flag_var ""} {flags {}}} {
    upvar 1 $arg_var args
    upvar 1 $key_var key_value
    if {$flag_var ne ""} {
        upvar 1 $flag_var flag_present
    }
    array set key_value {}
    array set flag_present {}
    set rest {}
    while {[llength $args]} {
        set arg [lindex $args 0]
        if {[string match -* $arg] && ![string is double -strict $arg]} {
            if {$arg in $keys} {
                if {[llength $args] < 2} {
                    fail CMD-1 "$cmd: $arg needs a value. Usage: [usage $cmd]"
                }
                set key_value($arg) [lindex $args 1]
                set args [lrange $args 2 end]
                continue
            } elseif {$arg in $flags} {
                set flag_present($arg) 1
                set args [lrange $args 1 end]
                continue
            } else {
                fail CMD-2 "$cmd: unknown option $arg. Usage: [usage $cmd]"
            }
        }
        lappend rest $arg
        set args [lrange $args 1 end]
    }
    set args $rest
}

proc ::swept::check_positional {cmd args_list min max} {
    set n [llength $args_list]
    if {$n < $min || $n > $max} {
        fail CMD-3 "$cmd: wrong number of arguments. Usage: [usage $cmd]"
    }
}

proc ::swept::check_float {cmd key value} {
    if {![string is double -strict $value]} {
        fail CMD-4 "$cmd: $key wants a number, got '$value'"
    }
    return $value
}

# A quantity that is only meaningful above zero (a load, a slew, a width, a
# charge, a time constant): a number > 0, else a usage error.
proc ::swept::check_positive {cmd key value {unit ""}} {
    check_float $cmd $key $value
    if {$value <= 0} {
        fail CMD-4 "$cmd: $key must be positive[expr {$unit ne "" ? " ($unit)" : ""}], got '$value'. Usage: [usage $cmd]"
    }
    return $value
}

proc ::swept::check_oneof {cmd key value choices} {
    if {$value ni $choices} {
        fail CMD-5 "$cmd: $key must be one of [join $choices {, }], got '$value'"
    }
    return $value
}
