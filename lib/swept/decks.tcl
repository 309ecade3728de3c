# Decks room: SPICE deck templates (templates/*.sp, with @NAME@ placeholders)
# rendered with named values.  A placeholder without a value, or a value
# without a placeholder, is an error: decks never go out half-filled.

namespace eval ::swept::decks {
    variable template_dir [file normalize [file join [file dirname [info script]] .. .. templates]]
    variable cache
    array set cache {}
}

proc ::swept::decks::template {name} {
    variable template_dir
    variable cache
    if {![info exists cache($name)]} {
        set p [file join $template_dir $name]
        if {![file readable $p]} {
            ::swept::fail DECK-1 "deck template $p does not exist"
        }
        set f [open $p r]
        set cache($name) [read $f]
        close $f
    }
    return $cache($name)
}

proc ::swept::decks::placeholders {text} {
    set out {}
    foreach {- n} [regexp -all -inline {@([A-Z0-9_]+)@} $text] {
        lappend out $n
    }
    return [lsort -unique $out]
}

# Render template NAME with VALUES (dict placeholder -> text).
proc ::swept::decks::render {name values} {
    set text [template $name]
    set want [placeholders $text]
    set have [lsort [dict keys $values]]
    set missing {}
    foreach p $want {
        if {$p ni $have} { lappend missing $p }
    }
    set extra {}
    foreach p $have {
        if {$p ni $want} { lappend extra $p }
    }
    if {[llength $missing] || [llength $extra]} {
        ::swept::fail DECK-2 "template $name: missing values for {$missing}, unused values {$extra}"
    }
    set map {}
    dict for {k v} $values {
        lappend map @${k}@ $v
    }
    return [string map $map $text]
}

# SPICE number text: engineering-free, enough digits to be exact for the grid.
proc ::swept::decks::num {x} {
    return [format %.10g $x]
}
