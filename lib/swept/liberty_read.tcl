# A small Liberty reader: enough of the grammar for library headers, cell
# groups, tables and user-defined attributes.  Used three ways: to read the
# shipped header (units, thresholds, grids), to read shipped tables as the
# independent reference, and to read SWEPT's own libraries back (OpenSTA
# cannot return user attributes through get_property).
#
# A parsed node is a list:
#   {group TYPE ARGS CHILDREN}   e.g. {group cell {INVx1_ASAP7_75t_R} {...}}
#   {attr NAME VALUE}            simple attribute  name : value ;
#   {cattr NAME ARGS}            complex attribute name (a, b) ;

namespace eval ::swept::lib {}

proc ::swept::lib::tokenize {text} {
    # Comments and line continuations carry no meaning.
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\s*\n} $text " " text
    # A simple attribute may end at the line end without ';' (the kit's
    # "area : 0.04374" lines): close it so the parser sees one statement.
    regsub -all -line {^(\s*[A-Za-z_][A-Za-z0-9_]*\s*:[^;{}]*?)\s*$} $text {\1 ;} text
    return [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^\s(){}:;,"]+|[(){}:;,]} $text]
}

proc ::swept::lib::unquote {tok} {
    if {[string index $tok 0] eq "\""} {
        return [string range $tok 1 end-1]
    }
    return $tok
}

# Parse TEXT (one or more statements) and return the list of nodes.
proc ::swept::lib::parse {text {what "liberty text"}} {
    set toks [tokenize $text]
    set pos 0
    set nodes [ParseStatements $toks pos [llength $toks] $what]
    return $nodes
}

proc ::swept::lib::ParseStatements {toks posVar n what} {
    upvar 1 $posVar pos
    set nodes {}
    while {$pos < $n} {
        set tok [lindex $toks $pos]
        if {$tok eq "\}"} {
            return $nodes
        }
        if {$tok eq ";"} {
            incr pos
            continue
        }
        lappend nodes [ParseStatement $toks pos $n $what]
    }
    return $nodes
}

proc ::swept::lib::Expect {toks pos tok what} {
    if {[lindex $toks $pos] ne $tok} {
        set near [join [lrange $toks [expr {max(0,$pos-6)}] [expr {$pos+3}]] " "]
        ::swept::fail LIB-1 "malformed Liberty in $what: expected '$tok' near: $near"
    }
}

proc ::swept::lib::ParseStatement {toks posVar n what} {
    upvar 1 $posVar pos
    set name [lindex $toks $pos]
    incr pos
    set tok [lindex $toks $pos]
    if {$tok eq ":"} {
        incr pos
        # A value may be several tokens (e.g. an expression); gather to ';'.
        set val {}
        while {$pos < $n && [lindex $toks $pos] ni {; \}}} {
            lappend val [unquote [lindex $toks $pos]]
            incr pos
        }
        if {[lindex $toks $pos] eq ";"} { incr pos }
        return [list attr $name [join $val " "]]
    }
    if {$tok eq "("} {
        incr pos
        set args {}
        while {$pos < $n && [lindex $toks $pos] ne ")"} {
            set t [lindex $toks $pos]
            if {$t ne ","} {
                lappend args [unquote $t]
            }
            incr pos
        }
        Expect $toks $pos ")" $what
        incr pos
        if {[lindex $toks $pos] eq "\{"} {
            incr pos
            set children [ParseStatements $toks pos $n $what]
            Expect $toks $pos "\}" $what
            incr pos
            return [list group $name $args $children]
        }
        if {[lindex $toks $pos] eq ";"} { incr pos }
        return [list cattr $name $args]
    }
    set near [join [lrange $toks [expr {max(0,$pos-6)}] [expr {$pos+3}]] " "]
    ::swept::fail LIB-1 "malformed Liberty in $what: unexpected '$tok' after '$name' near: $near"
}

# --- queries on parsed nodes -------------------------------------------------

proc ::swept::lib::children {node} { lindex $node 3 }

proc ::swept::lib::groups {node type} {
    set out {}
    foreach c [lindex $node 3] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] eq $type} {
            lappend out $c
        }
    }
    return $out
}

proc ::swept::lib::group {node type name} {
    foreach g [groups $node $type] {
        if {[lindex $g 2 0] eq $name} { return $g }
    }
    return {}
}

# Simple attribute value, or DEFAULT (an error when no default is given).
proc ::swept::lib::attr {node name args} {
    foreach c [lindex $node 3] {
        if {[lindex $c 0] eq "attr" && [lindex $c 1] eq $name} {
            return [lindex $c 2]
        }
    }
    if {[llength $args]} { return [lindex $args 0] }
    ::swept::fail LIB-2 "Liberty group [lindex $node 1]([lindex $node 2]) has no attribute '$name'"
}

proc ::swept::lib::cattrs {node name} {
    set out {}
    foreach c [lindex $node 3] {
        if {[lindex $c 0] eq "cattr" && [lindex $c 1] eq $name} {
            lappend out [lindex $c 2]
        }
    }
    return $out
}

proc ::swept::lib::numlist {s} {
    set out {}
    foreach x [split $s ","] {
        set x [string trim $x]
        if {$x ne ""} { lappend out $x }
    }
    return $out
}

# A table group (cell_rise ...) as a dict: index_1, index_2, values (list of rows).
proc ::swept::lib::table {node} {
    set i1 [numlist [lindex [cattrs $node index_1] 0 0]]
    set i2 [numlist [lindex [cattrs $node index_2] 0 0]]
    set rows {}
    foreach r [lindex [cattrs $node values] 0] {
        lappend rows [numlist $r]
    }
    return [dict create template [lindex $node 2 0] index_1 $i1 index_2 $i2 values $rows]
}

# --- file-level helpers --------------------------------------------------------

# Read a Liberty file (plain or .gz) as text; memoised per path.
proc ::swept::lib::read_text {path} {
    variable text_cache
    if {[info exists text_cache($path)]} { return $text_cache($path) }
    if {![file readable $path]} {
        ::swept::fail LIB-3 "cannot read Liberty file $path"
    }
    set f [open $path rb]
    set data [read $f]
    close $f
    if {[string match *.gz $path]} {
        if {[catch {set data [zlib gunzip $data]} err]} {
            ::swept::fail LIB-3 "cannot gunzip Liberty file $path: $err"
        }
    }
    set data [encoding convertfrom utf-8 $data]
    set text_cache($path) $data
    return $data
}

# The library group with its header statements only (no cells), parsed.
proc ::swept::lib::read_header {path} {
    set text [read_text $path]
    # The header is everything before the first cell; comments go first so a
    # word like "library" in a licence text is not taken for the group.
    if {[regexp -indices {\n\s*cell\s*\(} $text m]} {
        set head [string range $text 0 [lindex $m 0]]
        set closed 0
    } else {
        set head $text
        set closed 1
    }
    regsub -all {/\*.*?\*/} $head " " head
    if {![regexp -indices {\mlibrary\s*\(} $head m]} {
        ::swept::fail LIB-4 "malformed Liberty header in $path: no library group"
    }
    set head [string range $head [lindex $m 0] end]
    if {!$closed} { append head "\n\}" }
    set nodes [parse $head "header of $path"]
    set lib [lindex $nodes 0]
    if {[lindex $lib 0] ne "group" || [lindex $lib 1] ne "library"} {
        ::swept::fail LIB-4 "malformed Liberty header in $path: first group is not library"
    }
    return $lib
}

# Does the file define cell NAME?  (Cheap text search, no parse.)
proc ::swept::lib::has_cell {path name} {
    set text [read_text $path]
    return [regexp "\\mcell\\s*\\(\\s*\"?[quote_re $name]\"?\\s*\\)" $text]
}

proc ::swept::lib::quote_re {s} {
    regsub -all {[][{}()*+?.\\^$|]} $s {\\&} s
    return $s
}

# Parse just one cell group out of a library file.
proc ::swept::lib::read_cell {path name} {
    set text [read_text $path]
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?[quote_re $name]\"?\\s*\\)\\s*\\x7b" $text m]} {
        ::swept::fail LIB-5 "cell $name not found in $path"
    }
    set start [lindex $m 0]
    set i [lindex $m 1]
    set depth 1
    set len [string length $text]
    # Walk braces to the end of the group (strings in Liberty hold no braces).
    while {$depth > 0} {
        set o [string first "\{" $text [expr {$i+1}]]
        set c [string first "\}" $text [expr {$i+1}]]
        if {$c < 0} {
            ::swept::fail LIB-1 "malformed Liberty in $path: cell $name is not closed"
        }
        if {$o >= 0 && $o < $c} {
            incr depth
            set i $o
        } else {
            incr depth -1
            set i $c
        }
    }
    set nodes [parse [string range $text $start $i] "cell $name of $path"]
    return [lindex $nodes 0]
}

# Names of all cells in a library file, in file order.
proc ::swept::lib::cell_names {path} {
    set text [read_text $path]
    set out {}
    foreach {- n} [regexp -all -inline {\mcell\s*\(\s*"?([^\s")]+)"?\s*\)} $text] {
        lappend out $n
    }
    return $out
}

# A whole Liberty file, parsed (for SWEPT's own libraries, which are small).
proc ::swept::lib::read_library {path} {
    set nodes [parse [read_text $path] $path]
    set lib [lindex $nodes 0]
    if {[lindex $lib 0] ne "group" || [lindex $lib 1] ne "library"} {
        ::swept::fail LIB-4 "malformed Liberty in $path: no library group"
    }
    return $lib
}

# Timing group of CELL (parsed cell group) for output OUT from PIN with WHEN.
proc ::swept::lib::timing_of {cell out pin when} {
    set opin [group $cell pin $out]
    foreach t [groups $opin timing] {
        if {[attr $t related_pin] eq $pin && [attr $t when ""] eq $when} {
            return $t
        }
    }
    return {}
}

# Table KIND (cell_rise, ...) of a timing group, as from 'table', or {}.
proc ::swept::lib::timing_table {timing kind} {
    foreach c [children $timing] {
        if {[lindex $c 0] eq "group" && [lindex $c 1] eq $kind} {
            return [table $c]
        }
    }
    return {}
}
