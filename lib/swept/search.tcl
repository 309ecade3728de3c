# Search room: the smallest x (a charge, a pulse width, a data-to-clock
# offset) at which a deck's margin turns non-negative.  Bracket first, then
# close in with Illinois regula falsi and a probe across the estimate (or plain
# bisection, the reference).  Every open search of a batch runs its next deck
# in the same runner round, so the pool stays full and a rerun is served by
# the cache.  The caller gives the physics as command prefixes:
#   job    {p x}          -> runner job (rendered deck)
#   margin {p job meas}   -> signed margin, >= 0 when x is enough
#   excursion {p job meas}-> how far the output moved (guides bracketing), or {}
#   first  {p}            -> first x to try
#   what   {p}            -> text naming the search in errors
# and settings: resolution (relative), x_min, x_max, method secant|bisect,
# max_rounds, unit_scale/unit and msg_all_pass/msg_none_pass (for the error
# when no bracket is found), code (the error code), and all_pass_ok (default
# 0): when 1, a search whose every try passed down to x_min is an answer, not
# an error: x 0 and x_lo 0 (any x passes), flagged all_pass 1, with x_pass, the
# job and the meas of the smallest passing try.  Never passing up to x_max
# stays an error whatever all_pass_ok says.

namespace eval ::swept::search {}

# Next x of one search, from its state; sets 'done' when the bracket is closed.
proc ::swept::search::next_x {sVar cfg} {
    upvar 1 $sVar s
    set resolution [dict get $cfg resolution]
    set method [dict get $cfg method]
    set haveLo [dict exists $s lo]
    set haveHi [dict exists $s hi]
    if {!$haveLo || !$haveHi} {
        # Bracketing: step away from the side we are on.
        set x [dict get $s last_x]
        if {$method eq "secant" && [dict exists $s last_exc] && [dict get $s last_exc] ne "" && [dict get $s last_exc] > 0} {
            # Excursion roughly proportional to x below the threshold: aim past it.
            set ratio [expr {[dict get $s half] / [dict get $s last_exc]}]
            set f [expr {$haveHi ? max(0.25, min(0.8, $ratio * 0.9)) : max(1.25, min(8.0, $ratio * 1.2))}]
        } else {
            set f [expr {$haveHi ? [dict get $cfg step_down] : [dict get $cfg step_up]}]
        }
        set next [expr {$x * $f}]
        if {$haveHi && $next < [dict get $cfg x_min] && [dict get $cfg all_pass_ok]} {
            # Every try passed down to x_min: the answer is 0 (see run).
            dict set s all_pass 1
            dict set s done 1
            return {}
        }
        if {$next < [dict get $cfg x_min] || $next > [dict get $cfg x_max]} {
            set sc [dict get $cfg unit_scale]
            set u [dict get $cfg unit]
            ::swept::fail [dict get $cfg code] "[dict get $s what]: no bracket in [format %.3g [expr {[dict get $cfg x_min]/$sc}]]..[format %.3g [expr {[dict get $cfg x_max]/$sc}]] $u: [dict get $cfg [expr {$haveHi ? "msg_all_pass" : "msg_none_pass"}]] [format %.4g [expr {$x/$sc}]] $u"
        }
        return $next
    }
    lassign [dict get $s lo] xlo mlo
    lassign [dict get $s hi] xhi mhi
    if {$xhi - $xlo <= $resolution * $xhi} {
        dict set s done 1
        return {}
    }
    if {$method eq "bisect"} {
        return [expr {($xlo + $xhi) / 2.0}]
    }
    # Illinois regula falsi on the margin, then a probe just across the
    # estimate so that the bracket closes from both sides.
    set wlo [expr {[dict exists $s wlo] ? [dict get $s wlo] : 1.0}]
    set whi [expr {[dict exists $s whi] ? [dict get $s whi] : 1.0}]
    set a [expr {$mlo * $wlo}]
    set b [expr {$mhi * $whi}]
    set est [expr {$xlo - $a * ($xhi - $xlo) / ($b - $a)}]
    set off [expr {0.4 * $resolution * $est}]
    set est [expr {[dict get $s moved] eq "lo" ? $est + $off : $est - $off}]
    set lim [expr {0.1 * ($xhi - $xlo)}]
    return [expr {min($xhi - $lim * 0.01, max($xlo + $lim * 0.01, $est))}]
}

proc ::swept::search::record {sVar x m exc} {
    upvar 1 $sVar s
    dict incr s runs
    dict set s last_x $x
    dict set s last_m $m
    dict set s last_exc $exc
    # Illinois: when the same end moves twice running, halve the weight of
    # the other end's margin so the estimate leaves it.
    set side [expr {$m >= 0 ? "hi" : "lo"}]
    set other [expr {$m >= 0 ? "lo" : "hi"}]
    if {[dict exists $s $side] && [dict get $s moved] eq $side} {
        dict set s w$other [expr {([dict exists $s w$other] ? [dict get $s w$other] : 1.0) * 0.5}]
    } else {
        dict set s w$other 1.0
    }
    dict set s w$side 1.0
    dict set s $side [list $x $m]
    dict set s moved $side
}

# Default settings; a caller's cfg overrides them.
proc ::swept::search::defaults {} {
    return [dict create resolution 0.005 x_min 0 x_max inf method secant max_rounds 40 \
        step_up 4.0 step_down 0.25 unit_scale 1.0 unit "" code SRCH-1 all_pass_ok 0 \
        msg_all_pass "the output crosses at every value tried down to" \
        msg_none_pass "the output never crosses up to" excursion {} half 0.0]
}

# Run every search in PROBLEMS.  Returns, in order, one dict per problem:
#   x (upper end of the bracket), x_lo, runs, job and meas of the deck at x;
# with all_pass_ok, a search that passed at every x tried returns x 0, x_lo 0,
# all_pass 1 and x_pass (the smallest x tried), job and meas of the deck there.
proc ::swept::search::run {problems cfg {label search}} {
    set cfg [dict merge [defaults] $cfg]
    set states {}
    foreach p $problems {
        lappend states [dict create runs 0 last_x [{*}[dict get $cfg first] $p] moved none \
            half [dict get $cfg half] what [{*}[dict get $cfg what] $p]]
    }
    if {[dict exists $cfg half_of]} {
        set i 0
        foreach p $problems {
            lset states $i [dict replace [lindex $states $i] half [{*}[dict get $cfg half_of] $p]]
            incr i
        }
    }
    set round 0
    set pending [lsearch -all [lrepeat [llength $states] 1] 1]
    set next_xs [lmap s $states {dict get $s last_x}]
    while {[llength $pending]} {
        if {[incr round] > [dict get $cfg max_rounds]} {
            ::swept::fail [dict get $cfg code] "$label: search did not close in [dict get $cfg max_rounds] rounds"
        }
        set jobs {}
        foreach i $pending {
            lappend jobs [{*}[dict get $cfg job] [lindex $problems $i] [lindex $next_xs $i]]
        }
        set meas [::swept::runner::run $jobs "$label round $round"]
        set still {}
        foreach i $pending j $jobs m $meas {
            set p [lindex $problems $i]
            set s [lindex $states $i]
            set mg [{*}[dict get $cfg margin] $p $j $m]
            set exc [expr {[dict get $cfg excursion] eq "" ? "" : [{*}[dict get $cfg excursion] $p $j $m]}]
            record s [lindex $next_xs $i] $mg $exc
            # Keep the deck of the smallest passing x for the caller's checks.
            if {$mg >= 0} {
                dict set s hi_job $j
                dict set s hi_meas $m
            }
            set x [next_x s $cfg]
            lset states $i $s
            if {![dict exists $s done]} {
                lset next_xs $i $x
                lappend still $i
            }
        }
        set pending $still
    }
    set out {}
    foreach s $states {
        if {[dict exists $s all_pass]} {
            lappend out [dict create x 0.0 x_lo 0.0 all_pass 1 x_pass [lindex [dict get $s hi] 0] \
                runs [dict get $s runs] job [dict get $s hi_job] meas [dict get $s hi_meas]]
            continue
        }
        lappend out [dict create x [lindex [dict get $s hi] 0] x_lo [lindex [dict get $s lo] 0] \
            runs [dict get $s runs] job [dict get $s hi_job] meas [dict get $s hi_meas]]
    }
    return $out
}
