# A small Liberty reader: enough of the grammar for library headers, cell
# groups, tables and user-defined attributes.  Used three ways: to read the
# shipped header (units, thresholds, grids), to read shipped tables as the
# independent reference, and to read SWEPT's own libraries back (OpenSTA
# cannot return user attributes through get_property).
#
# A parsed node is a list:
#   {group TYPE ARGS CHILDREN LOC}   e.g. {group cell {INVx1_ASAP7_75t_R} {...} {file.lib, line 88}}
#   {attr NAME VALUE LOC}            simple attribute  name : value ;
#   {cattr NAME ARGS LOC}            complex attribute name (a, b) ;
# LOC names the file (or the text's description) and the line the statement
# starts on, so that every error about Liberty says where to look.

namespace eval ::swept::lib {
    # The text being parsed: tokens, their offsets, where it came from, and
    # the last offset whose line was counted (lines are counted forward).
    variable P
    array set P {}
}

# Comments replaced by their newlines only: nothing after them moves line.
proc ::swept::lib::blank_comments {text} {
    set out ""
    set pos 0
    foreach pair [regexp -all -indices -inline {/\*.*?\*/} $text] {
        lassign $pair s e
        append out [string range $text $pos [expr {$s - 1}]] " " \
            [string repeat \n [regexp -all \n [string range $text $s $e]]]
        set pos [expr {$e + 1}]
    }
    append out [string range $text $pos end]
    return $out
}

# Tokens of TEXT and their offsets: {tokens offsets}, in a text whose line
# breaks are those of TEXT.
proc ::swept::lib::tokenize_at {text} {
    # Comments and line continuations carry no meaning.
    set text [blank_comments $text]
    regsub -all {\\[ \t\r]*\n} $text "\x01\n" text
    # A simple attribute may end at the line end without ';' (the kit's
    # "area : 0.04374" lines): close it so the parser sees one statement
    # (a line continued by a backslash does not end it).
    regsub -all -line {^(\s*[A-Za-z_][A-Za-z0-9_]*\s*:[^;{}\x01]*?)\s*$} $text {\1 ;} text
    set text [string map [list \x01 " "] $text]
    set toks {}
    set offs {}
    foreach pair [regexp -all -inline -indices {"(?:[^"\\]|\\.)*"|[^\s(){}:;,"]+|[(){}:;,]} $text] {
        lappend toks [string range $text {*}$pair]
        lappend offs [lindex $pair 0]
    }
    return [list $toks $offs $text]
}

proc ::swept::lib::tokenize {text} {
    return [lindex [tokenize_at $text] 0]
}

proc ::swept::lib::unquote {tok} {
    if {[string index $tok 0] eq "\""} {
        return [string range $tok 1 end-1]
    }
    return $tok
}

# Parse TEXT (one or more statements) and return the list of nodes.  WHAT
# describes the text for errors; FILE and LINE0 (the file's line on which
# TEXT starts) place each statement in the file.
proc ::swept::lib::parse {text {what "liberty text"} {file ""} {line0 1}} {
    variable P
    lassign [tokenize_at $text] toks offs P(text)
    set P(offs) $offs
    set P(where) [expr {$file ne "" ? $file : $what}]
    set P(line) $line0
    set P(off) 0
    set pos 0
    set nodes [ParseStatements $toks pos [llength $toks] $what]
    unset P(text) P(offs)
    return $nodes
}

# "FILE, line N" of token number POS of the text being parsed.
proc ::swept::lib::Loc {pos} {
    variable P
    set off [lindex $P(offs) $pos]
    if {$off eq ""} { set off [string length $P(text)] }
    if {$off > $P(off)} {
        incr P(line) [regexp -all \n [string range $P(text) $P(off) [expr {$off - 1}]]]
        set P(off) $off
    }
    return "$P(where), line $P(line)"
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
        ::swept::fail LIB-1 "malformed Liberty in $what ([Loc $pos]): expected '$tok' near: $near"
    }
}

proc ::swept::lib::ParseStatement {toks posVar n what} {
    upvar 1 $posVar pos
    set loc [Loc $pos]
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
        return [list attr $name [join $val " "] $loc]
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
            return [list group $name $args $children $loc]
        }
        if {[lindex $toks $pos] eq ";"} { incr pos }
        return [list cattr $name $args $loc]
    }
    set near [join [lrange $toks [expr {max(0,$pos-6)}] [expr {$pos+3}]] " "]
    ::swept::fail LIB-1 "malformed Liberty in $what ([Loc $pos]): unexpected '$tok' after '$name' near: $near"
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
    ::swept::fail LIB-2 "Liberty group [lindex $node 1]([lindex $node 2]) ([lindex $node 4]) has no attribute '$name'"
}

# Where a node is ("FILE, line N"); with NAME, where that attribute of the
# group is, or the group itself when it has none.
proc ::swept::lib::where {node {name ""}} {
    if {$name ne ""} {
        foreach c [lindex $node 3] {
            if {[lindex $c 0] in {attr cattr} && [lindex $c 1] eq $name} {
                return [lindex $c 3]
            }
        }
    }
    return [lindex $node [expr {[lindex $node 0] eq "group" ? 4 : 3}]]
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
    if {![file readable $path]} {
        ::swept::fail LIB-3 "cannot read Liberty file $path"
    }
    # Memoised by path, size and time: a file written again is read again.
    set key "$path|[file size $path]|[file mtime $path]"
    if {[info exists text_cache($key)]} { return $text_cache($key) }
    set f [open $path rb]
    set data [read $f]
    close $f
    if {[string match *.gz $path]} {
        if {[catch {set data [zlib gunzip $data]} err]} {
            ::swept::fail LIB-3 "cannot gunzip Liberty file $path: $err"
        }
    }
    set data [encoding convertfrom utf-8 $data]
    set text_cache($key) $data
    return $data
}

# Forget what was read of PATH (its writer calls this after writing it).
proc ::swept::lib::forget {path} {
    variable text_cache
    array unset text_cache "[string map {* \\* ? \\? [ \\[ ] \\]} $path]|*"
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
    set head [blank_comments $head]
    if {![regexp -indices {\mlibrary\s*\(} $head m]} {
        ::swept::fail LIB-4 "malformed Liberty header in $path: no library group"
    }
    set line0 [expr {1 + [regexp -all \n [string range $head 0 [lindex $m 0]]]}]
    set head [string range $head [lindex $m 0] end]
    if {!$closed} { append head "\n\}" }
    set nodes [parse $head "header of $path" $path $line0]
    set lib [lindex $nodes 0]
    if {[lindex $lib 0] ne "group" || [lindex $lib 1] ne "library"} {
        ::swept::fail LIB-4 "malformed Liberty header in $path, line $line0: first group is not library"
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
            ::swept::fail LIB-1 "malformed Liberty in $path, line [expr {1 + [regexp -all \n [string range $text 0 [expr {$start - 1}]]]}]: cell $name is not closed"
        }
        if {$o >= 0 && $o < $c} {
            incr depth
            set i $o
        } else {
            incr depth -1
            set i $c
        }
    }
    set line0 [expr {1 + [regexp -all \n [string range $text 0 [expr {$start - 1}]]]}]
    set nodes [parse [string range $text $start $i] "cell $name of $path" $path $line0]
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
    set nodes [parse [read_text $path] $path $path 1]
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
