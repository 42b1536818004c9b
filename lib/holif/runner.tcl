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
    variable quiet
    if {$nmax eq ""} { set nmax [holif::tools::nproc] }
    set ::env(PDK) ihp-sg13g2
    holif::tools::pdk
    if {[auto_execok ngspice] eq ""} { error "holif: ngspice is not on PATH" }
    foreach j $jobs {
        lassign $j id deck
        if {![file readable $deck]} { error "holif: deck '$deck' for '$id' does not exist" }
    }
    array unset state
    set state(queue) $jobs
    set state(running) 0
    set state(done) 0
    set state(total) [llength $jobs]
    set state(results) [dict create]
    set state(errors) {}
    set state(t0) [clock milliseconds]
    set state(nmax) $nmax
    set state(active) [dict create]
    set state(order) {}
    if {$state(total) == 0} { return {} }
    _fill
    while {$state(running) > 0} {
        after 250 { ::holif::runner::_poll }
        vwait ::holif::runner::state(tick)
    }
    variable order $state(order)
    if {[llength $state(errors)]} {
        error "holif: [llength $state(errors)] of $state(total) simulation(s) failed:\n[join $state(errors) \n]"
    }
    return $state(results)
}

# Same deck, same numbers: inside one test run (tests/all.tcl sets
# HOLIF_SAME_RUN to a folder it empties first) a deck whose text and
# included netlists are byte for byte one already simulated in that run takes
# that run's log instead of simulating again.  Nothing carries over from one
# test run to the next.  The fault suite's clean control, milestone 1's
# baseline and the sign-off's typical runs are the same decks: 8 runs, about
# 4 minutes of the 2-core CI.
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
        exec sh -c {cd "$1" && ngspice -b "$2" > "$3" 2>&1; echo $? > "$4.tmp" && mv "$4.tmp" "$4"} \
            sh $dir [file tail $deck] $log $rcf </dev/null >/dev/null 2>/dev/null &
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
    if {[catch {parse $log} res]} {
        lappend state(errors) "  $id: $res (deck $deck, log $log)"
        set tag FAILED
    } elseif {$rc ne "0"} {
        lappend state(errors) "  $id: ngspice exited with $rc (deck $deck, log $log)"
        set tag FAILED
    } else {
        dict set state(results) $id $res
        set tag ok
        if {[info exists state(same,$id)]} {
            set tag same
        } elseif {$state(key,$id) ne ""} {
            file copy -force $log [file join $::env(HOLIF_SAME_RUN) $state(key,$id).log]
        }
    }
    if {!$quiet} {
        set el [expr {([clock milliseconds] - $state(t0))/1000.0}]
        variable chan
        puts $chan [format "  \[%d/%d\] %-40s %-6s %6.1f s  (elapsed %.0f s)" $state(done) $state(total) $id $tag $dt $el]
    }
}

# Parse a log: HOLIF lines into a dict; errors for known failure signatures.
proc holif::runner::parse {log} {
    if {![file readable $log]} { error "no log written" }
    set h [open $log]; set text [read $h]; close $h
    foreach {pat why} {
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
    if {![regexp -line {^HOLIF_DONE} $text]} { error "the deck did not reach its end (no HOLIF_DONE line)" }
    set res [dict create]
    foreach line [split $text \n] {
        if {[regexp {^HOLIF\s+(\S+)\s+(.*)$} $line -> key vals]} {
            set vals [string trim $vals]
            foreach v $vals {
                if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                    error "value '$v' for '$key' is not a number"
                }
            }
            dict set res $key $vals
        }
    }
    return $res
}
