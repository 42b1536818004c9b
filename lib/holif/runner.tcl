# Runs ngspice decks in parallel (up to nproc), shows progress, and collects
# the values each deck prints as `HOLIF <key> <value...>` lines.  A deck
# that fails, does not converge or does not reach its `HOLIF_DONE` line is
# an error naming the deck, never a number.
package require holif::tools
package provide holif::runner 0.1

namespace eval holif::runner {
    variable state
    variable order {}
    # Progress goes to stderr; the tests send it to stdout (tcltest counts
    # anything a test file writes to stderr as a file error).
    variable chan stderr
    variable quiet 0
}

# Prepare a run folder: the kit's .spiceinit (one thread per process, since
# several processes at once with ngspice's default two threads ran 25-60x
# slower on this kind of machine).
proc holif::runner::prepare {dir} {
    file mkdir $dir
    set src [file join [holif::tools::pdk] libs.tech ngspice .spiceinit]
    if {![file readable $src]} { error "holif: the kit's ngspice init '$src' is missing" }
    set h [open $src]; set init [read $h]; close $h
    set h [open [file join $dir .spiceinit] w]
    puts $h $init
    puts $h "set num_threads=1"
    close $h
}

# jobs: list of {id deckpath}.  Returns dict id -> {key {values} ...}.
# On any failure: error listing every failed deck with the reason.
proc holif::runner::run {jobs {nmax ""}} {
    variable state
    lassign [run_partial $jobs $nmax] res failed
    if {[llength $state(errors)]} {
        error "holif: [llength $state(errors)] of $state(total) simulation(s) failed:\n[join $state(errors) \n]"
    }
    return $res
}

# The same runs, for a caller that reports each failure where it belongs
# (the sign-off: a failed run is a failed cell, not the end of the table):
# returns {results failed}, failed a dict id -> reason naming the deck and
# its log.  A job refused before any run (missing deck, unbounded
# transient, unseeded noise) is still an error.
proc holif::runner::run_partial {jobs {nmax ""}} {
    variable state
    variable quiet
    if {$nmax eq ""} { set nmax [holif::tools::nproc] }
    set ::env(PDK) ihp-sg13g2
    holif::tools::pdk
    if {[auto_execok ngspice] eq ""} { error "holif: ngspice is not on PATH" }
    foreach j $jobs {
        lassign $j id deck
        if {![file readable $deck]} { error "holif: deck '$deck' for '$id' does not exist" }
        check_bound $deck
        if {[trnoise_seed $deck] ne ""} { seed_by_pid_available }
    }
    array unset state
    set state(queue) $jobs
    set state(running) 0
    set state(done) 0
    set state(total) [llength $jobs]
    set state(results) [dict create]
    set state(errors) {}
    set state(failed) [dict create]
    set state(t0) [clock milliseconds]
    set state(nmax) $nmax
    set state(active) [dict create]
    set state(order) {}
    variable times [dict create]
    if {$state(total) == 0} { return [list {} {}] }
    _fill
    while {$state(running) > 0} {
        after 250 { ::holif::runner::_poll }
        vwait ::holif::runner::state(tick)
    }
    variable order $state(order)
    list $state(results) $state(failed)
}

# Same deck, same numbers: inside one test run (tests/all.tcl sets
# HOLIF_SAME_RUN to a folder it empties first) a deck whose text and
# included netlists are byte for byte one already simulated in that run takes
# that run's log instead of simulating again.  Nothing carries over from one
# test run to the next.  Several test files simulate the same typical
# decks (milestone 1's baseline and the sign-off's typical runs among
# them): 8 runs, about 4 minutes of the 2-core CI.
proc holif::runner::same_run_key {deck} {
    if {![info exists ::env(HOLIF_SAME_RUN)] || $::env(HOLIF_SAME_RUN) eq ""} { return "" }
    set h [open $deck]; set text [read $h]; close $h
    set all $text
    foreach {- inc} [regexp -all -inline -line {^\.include\s+(\S+)} $text] {
        if {![file readable $inc]} { return "" }
        set h [open $inc]; append all "\n.INCLUDED $inc\n" [read $h]; close $h
    }
    lindex [exec sha256sum << $all] 0
}

# Every transient is bounded by a count: the deck must set 'stop after N'
# (N accepted time points, all saved from t = 0) before its 'tran'.  ngspice
# then interrupts a run that would take more and parse reports it as a
# failure naming the deck.  op, ac and noise analyses are bounded by
# ngspice's own iteration limits (itl1, itl2, gmin and source steps).
proc holif::runner::check_bound {deck} {
    set h [open $deck]; set t [read $h]; close $h
    set bound 0
    foreach line [split $t \n] {
        if {[regexp -nocase {^\s*stop\s+after\s+(\d+)\s*$} $line -> n] && $n > 0} { set bound 1 }
        if {[regexp -nocase {^\s*\.?tran\s} $line] && !$bound} {
            error "holif: deck '$deck' runs a transient without a bound ('stop after N' before its tran)"
        }
    }
}

# ngspice 45 draws trnoise from a Gaussian pool it fills once at start-up,
# seeded by its process id; 'setseed' and 'rndseed' do not reach it (two
# identical runs differed).  A deck with trnoise sources therefore names its
# seed with 'setseed N' (which also seeds the pool's shuffles) and runs as
# process N of a pid namespace of its own, so the same deck draws the same
# noise.  Returns N, or "" for a deck without trnoise.
proc holif::runner::trnoise_seed {deck} {
    set h [open $deck]; set t [read $h]; close $h
    set noisy 0; set seed ""
    foreach line [split $t \n] {
        if {[regexp {^\s*[*]} $line]} continue
        if {[regexp -nocase {trnoise\s*\(} $line]} { set noisy 1 }
        regexp -nocase {^\s*setseed\s+(\d+)\s*$} $line -> seed
    }
    if {!$noisy} { return "" }
    set max 32768
    catch { set h [open /proc/sys/kernel/pid_max]; set max [string trim [read $h]]; close $h }
    if {$seed eq "" || $seed < 2 || $seed >= $max} {
        error "holif: deck '$deck' has trnoise sources without a seed ('setseed N', 2 <= N < $max): its noise would differ on every run"
    }
    return $seed
}

proc holif::runner::seed_by_pid_available {} {
    variable pidns
    if {![info exists pidns]} {
        set pidns [expr {![catch {exec unshare --pid --fork --mount-proc sh -c {echo 9 > /proc/sys/kernel/ns_last_pid && sh -c 'echo $$'}} out]}]
        if {$pidns && [string trim $out] ne "10"} { set pidns 0 }
        if {!$pidns} { variable pidns_why $out }
    }
    if {!$pidns} {
        variable pidns_why
        error "holif: trnoise runs need a fixed seed, which ngspice 45 takes only from its process id, and this machine gives no pid namespace (unshare --pid --fork --mount-proc: $pidns_why)"
    }
}

# Jobs run as detached shells that write their exit code to a file; the
# runner polls those files.  (Pipes to many children at once held each
# other's ends open here, so a finished job was only seen when its whole
# batch had finished.)
proc holif::runner::_fill {} {
    variable state
    while {$state(running) < $state(nmax) && [llength $state(queue)]} {
        set state(queue) [lassign $state(queue) job]
        lassign $job id deck
        set dir [file dirname [file normalize $deck]]
        set base [file rootname [file tail $deck]]
        set log [file join $dir $base.log]
        set rcf [file join $dir $base.rc]
        file delete $rcf $log
        set key [same_run_key $deck]
        set state(key,$id) $key
        set state(start,$id) [clock milliseconds]
        if {$key ne "" && [file readable [file join $::env(HOLIF_SAME_RUN) $key.log]]} {
            file copy -force [file join $::env(HOLIF_SAME_RUN) $key.log] $log
            set h [open $rcf w]; puts $h 0; close $h
            set state(same,$id) 1
            dict set state(active) $id [list $deck $log $rcf]
            incr state(running)
            continue
        }
        set seed [trnoise_seed $deck]
        if {$seed eq ""} {
            exec sh -c {cd "$1" && ngspice -b "$2" > "$3" 2>&1; echo $? > "$4.tmp" && mv "$4.tmp" "$4"} \
                sh $dir [file tail $deck] $log $rcf </dev/null >/dev/null 2>/dev/null &
        } else {
            # ngspice is the next process the namespace's shell (pid 1) forks
            exec unshare --pid --fork --mount-proc sh -c {cd "$1" && echo $(($5 - 1)) > /proc/sys/kernel/ns_last_pid && ngspice -b "$2" > "$3" 2>&1; echo $? > "$4.tmp" && mv "$4.tmp" "$4"} \
                sh $dir [file tail $deck] $log $rcf $seed </dev/null >/dev/null 2>/dev/null &
        }
        dict set state(active) $id [list $deck $log $rcf]
        incr state(running)
    }
}

proc holif::runner::_poll {} {
    variable state
    dict for {id d} $state(active) {
        lassign $d deck log rcf
        if {![file exists $rcf]} continue
        set h [open $rcf]; set rc [string trim [read $h]]; close $h
        dict unset state(active) $id
        _done $id $deck $log $rc
    }
    _fill
    set state(tick) 1
}

proc holif::runner::_done {id deck log rc} {
    variable state
    variable quiet
    incr state(running) -1
    incr state(done)
    lappend state(order) $id
    set dt [expr {([clock milliseconds] - $state(start,$id))/1000.0}]
    # wall time of each run of the last batch (holif::runner::times): a
    # report's cost figures come from here
    variable times
    set same [info exists state(same,$id)]
    if {$same} {
        # a run taken from the cache reports the time the run it reuses took
        set tf [file join $::env(HOLIF_SAME_RUN) $state(key,$id).s]
        if {[file readable $tf]} { set h [open $tf]; set dt [string trim [read $h]]; close $h }
    }
    dict set times $id [list $dt $same]
    if {[catch {parse $log} res]} {
        lappend state(errors) "  $id: $res (deck $deck, log $log)"
        dict set state(failed) $id "$res (deck $deck, log $log)"
        set tag FAILED
    } elseif {$rc ne "0"} {
        lappend state(errors) "  $id: ngspice exited with $rc (deck $deck, log $log)"
        dict set state(failed) $id "ngspice exited with $rc (deck $deck, log $log)"
        set tag FAILED
    } else {
        dict set state(results) $id $res
        set tag ok
        if {[info exists state(same,$id)]} {
            set tag same
        } elseif {$state(key,$id) ne ""} {
            file copy -force $log [file join $::env(HOLIF_SAME_RUN) $state(key,$id).log]
            set h [open [file join $::env(HOLIF_SAME_RUN) $state(key,$id).s] w]; puts $h $dt; close $h
        }
    }
    if {!$quiet} {
        set el [expr {([clock milliseconds] - $state(t0))/1000.0}]
        variable chan
        # Left: the runs not finished at the rate seen so far (runs done per
        # second of this batch), which counts the parallel slots.
        set left [expr {$state(total) - $state(done)}]
        set eta [expr {$left ? [format ", about %.0f s left" [expr {$el/$state(done)*$left}]] : ""}]
        puts $chan [format "  \[%d/%d\] %-40s %-6s %6.1f s  (elapsed %.0f s%s)" $state(done) $state(total) $id $tag $dt $el $eta]
    }
}

# Parse a log: HOLIF lines into a dict; errors for known failure signatures.
# Every line the decks print for the kit is read or refused: an empty log,
# a log cut before HOLIF_DONE, a HOLIF_ERROR the deck printed, a HOLIF line
# that does not parse (no value, a truncated key), a key printed twice, and
# a value that is not a finite number are each an error naming the line.
proc holif::runner::parse {log} {
    if {![file readable $log]} { error "no log written" }
    set h [open $log]; set text [read $h]; close $h
    if {[string trim $text] eq ""} { error "the log is empty" }
    # A singular pivot in the operating point that gmin stepping then
    # solved (an RC view's operating point, more often with KLU) leaves a
    # converged operating point; one in the transient, or one left
    # unsolved, is a failure.
    set op [string first "Initial Transient Solution" $text]
    set op [expr {$op > 0 ? $op : [string length $text]}]
    set head [string range $text 0 $op]
    set last [string last "singular matrix" $head]
    if {$last >= 0 && [string first "gmin stepping completed" $head $last] > $last} {
        set text "[regsub -all {singular matrix} $head {singular pivot (solved by gmin stepping)}][string range $text [expr {$op + 1}] end]"
    }
    foreach {pat why} {
        {condition met: stop\s+after\s+\d+} "bound reached: more accepted time points than the deck's 'stop after' allows"
        {singular matrix}           "singular matrix"
        {[Tt]imestep too small}     "timestep too small (no convergence)"
        {simulation\(s\) aborted}   "simulation aborted"
        {[Nn]o such vector}         "a measured vector does not exist"
        {[Ee]rror: .*}              "ngspice error"
        {Could not find include file} "a model or netlist include is missing"
        {[Uu]nknown subckt}         "unknown subcircuit"
    } {
        if {[regexp -line -- $pat $text line]} { error "$why: [string trim $line]" }
    }
    if {[regexp -line {^HOLIF_ERROR.*$} $text line]} { error "the deck reported an error: [string trim $line]" }
    if {![regexp -line {^HOLIF_DONE\s*$} $text]} { error "the deck did not reach its end (no HOLIF_DONE line)" }
    set res [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        # the kit's lines: "HOLIF key values..." and HOLIF_DONE
        if {![string match HOLIF* $line]} continue
        if {[regexp {^HOLIF_DONE\s*$} $line]} continue
        if {![regexp {^HOLIF\s+(\S+)\s+(\S.*)$} $line -> key vals]} {
            error "line $n does not parse as 'HOLIF key value...': '[string range $line 0 120]'"
        }
        if {[dict exists $res $key]} { error "'$key' is printed twice (line $n)" }
        set vals [string trim $vals]
        if {[catch {llength $vals}]} { error "line $n does not parse as 'HOLIF key value...': '[string range $line 0 120]'" }
        foreach v $vals {
            # NaN, inf and a double past range (1e400 reads as Inf)
            if {![string is double -strict $v] || $v != $v || abs($v) == Inf} {
                error "value '$v' for '$key' is not a number (line $n)"
            }
        }
        dict set res $key $vals
    }
    return $res
}
