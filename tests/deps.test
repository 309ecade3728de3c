# First use: what `make lib` / `make test` do before SWEPT runs.  The
# package installer says that it installs Debian packages, on the line before
# apt-get runs; here dpkg, apt-get and sudo are stand-ins on PATH that only
# record what they were asked (nothing is installed).
source [file join [file dirname [info script]] common.tcl]

test deps-apt-line {install_deps says it installs Debian packages with apt-get, on the line before apt-get runs} -setup {
    set stub [file join $::swept_tmp stub-bin]
    file mkdir $stub
    # dpkg: every package is there but tclx8.4.
    ::swept::tools::write_file $stub/dpkg "#!/bin/sh\n\[ \"\$2\" = tclx8.4 \] && exit 1\nexit 0\n"
    # apt-get's output is hidden by the script: the stand-in writes to the
    # log that the script's own output is appended to, so the order shows.
    set ::apt_log [file join $stub log]
    ::swept::tools::write_file $stub/apt-get "#!/bin/sh\necho \"APT-GET CALLED: \$*\" >> $::apt_log\n"
    ::swept::tools::write_file $stub/sudo "#!/bin/sh\nexec \"\$@\"\n"
    foreach f {dpkg apt-get sudo} { file attributes $stub/$f -permissions 0755 }
    set path $::env(PATH)
    set ::env(PATH) $stub:$path
} -body {
    exec [file join $::swept_repo scripts install_deps.sh] >>$::apt_log 2>@1
    set f [open $::apt_log]; set lines [split [string trim [read $f]] \n]; close $f
    set i [lsearch -glob $lines "APT-GET CALLED:*"]
    list [expr {$i > 0}] [lindex $lines $i] [string match "install_deps: installing Debian packages with apt-get*: tclx8.4" [lindex $lines [expr {$i - 1}]]]
} -cleanup {
    set ::env(PATH) $path
} -result {1 {APT-GET CALLED: install -y tclx8.4} 1}

test deps-nothing-missing {with every package there, apt-get is not run and nothing is said} -setup {
    set stub [file join $::swept_tmp stub-bin2]
    file mkdir $stub
    ::swept::tools::write_file $stub/dpkg "#!/bin/sh\nexit 0\n"
    ::swept::tools::write_file $stub/apt-get "#!/bin/sh\necho \"APT-GET CALLED: \$*\" >> $stub/log\n"
    foreach f {dpkg apt-get} { file attributes $stub/$f -permissions 0755 }
    set path $::env(PATH)
    set ::env(PATH) $stub:$path
} -body {
    list [exec [file join $::swept_repo scripts install_deps.sh] 2>@1] [file exists $stub/log]
} -cleanup {
    set ::env(PATH) $path
} -result {{} 0}

# Each test run has its own temporary folder under TMPDIR; tools started by
# SWEPT put their scratch files in it, not in a fixed /tmp path.
test deps-tmpdir {the test run's temporary folder is under the caller's TMPDIR and TMPDIR points into it} -body {
    list [string match "$::swept_tmp_base/swept-tests-*" $::swept_tmp] \
        [string match "$::swept_tmp/*" $::env(TMPDIR)] \
        [string match "$::swept_tmp/*" [::swept::tools::scratch probe]]
} -result {1 1 1}

test deps-tmpdir-removed {a test file run alone removes its temporary folder, and honours TMPDIR} -body {
    set base [file join $::swept_tmp outer]
    file mkdir $base
    set f [::tcltest::makeFile "source [file join $::swept_repo tests common.tcl]
test probe {} -body {::swept::tools::write_file \[file join \$::env(TMPDIR) x\] 1; set ::swept_tmp} -match glob -result *
puts \"TMP=\$::swept_tmp\"
cleanupTests
" probe_[pid].test $::swept_tmp]
    set saved $::env(TMPDIR)
    set ::env(TMPDIR) $base
    catch {exec [info nameofexecutable] $f 2>@1} out
    set ::env(TMPDIR) $saved
    regexp {TMP=(\S+)} $out - used
    list [string match "$base/swept-tests-*" $used] [file exists $used] [glob -nocomplain -directory $base *]
} -result {1 0 {}}

# make release refuses while UNMET.md lists a figure, and names each one.  Run
# on a copy (Makefile, UNMET.md, the package's version line) so that the test
# can never tag: the copy is not a git repository.
test deps-release-refused {make release refuses while UNMET.md holds a row, naming every row} -body {
    set d [file join $::swept_tmp release]
    file mkdir [file join $d lib swept]
    file copy -force [file join $::swept_repo Makefile] [file join $d Makefile]
    file copy -force [file join $::swept_repo lib swept swept.tcl] [file join $d lib swept swept.tcl]
    set f [open [file join $::swept_repo UNMET.md]]
    set text [read $f]
    close $f
    set ids [lmap l [split $text \n] {expr {[regexp {^\| ([a-z0-9]+(-[a-z0-9]+)+) \|} $l - id] ? $id : [continue]}}]
    set note "<!-- A copy of UNMET.md written by tests/deps.test (deps-release-refused) for one test run; make release must refuse it. -->\n"
    if {![llength $ids]} {
        # An empty list: plant one row so the refusal is still exercised.
        append text "| planted-row | a figure | 1 | 2 | here | a reason |\n"
        set ids planted-row
        set note "<!-- DELIBERATE TEST BUG, planted by tests/deps.test (deps-release-refused) in this copy of UNMET.md\n     for one test run: the row planted-row added.  make release must refuse it. -->\n"
    }
    ::swept::write_text [file join $d UNMET.md] "$note$text"
    set rc [catch {exec make -s -C $d release 2>@1} out]
    list $rc [regexp {release refused: UNMET.md lists (\d+) unmet} $out - n] [expr {$n == [llength $ids]}] \
        [llength [lmap id $ids {expr {[string first $id $out] >= 0 ? [continue] : $id}}]]
} -result {1 1 1 0}

cleanupTests
