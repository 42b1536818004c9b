# The planted-fault suite (sourced by tests/faults.test).  Every fault of
# tests/cases/faults.tcl is a patch under tests/cases/faults/: the suite
# copies the tree under build/<block>/faults/<name>/tree, applies the patch
# there with git apply, and runs the checks the list names in that copy
# with the copy's own code (tests/faults/sim.tcl for simulations,
# tests/faults/layout.tcl for layouts).  The clean control runs the same
# checks in the product's own tree in the same run and must pass them all.
# Each check's outcome is one of
#   caught   the check failed with the signature the list expects
#   passed   the check passed where the list expects a pass (a case just
#            inside a tolerance)
#   slipped  the check passed on the faulted design
#   error    the check could not judge (a patch that does not apply, a
#            crash, no report, a failed run) or gave another signature or
#            verdict: an error of the suite, never a catch
# (control checks: pass or fail).
package require holif::tools
package require holif::runner

namespace eval faultsuite {
    variable sim_checks {irr2 band_select gain_moved mc_spread bias_stop iq_sequence}
    # check -> the tool of tests/faults/layout.tcl that runs it
    variable layout_checks {netgen_lvs netgen klayout_lvs klvs klayout_drc kdrc soft_connections soft magic_drc mdrc interface iface}
    variable block downconverter
}

proc faultsuite::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc faultsuite::spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# The fault list, checked: every entry names a patch that exists, how it
# runs (sim, layout rebuild, layout clean) and for each check an
# expectation (fail, property or pass) and a signature.
proc faultsuite::load {file} {
    variable sim_checks; variable layout_checks
    set t [slurp $file]
    regsub -all -line {^\s*#.*$} $t {} body
    if {[catch {dict size $body}]} { error "holif: fault list '$file' is not a well-formed table" }
    set dir [file join [file dirname $file] faults]
    dict for {name f} $body {
        foreach k {what patch run checks} {
            if {![dict exists $f $k]} { error "holif: fault '$name' lacks '$k'" }
        }
        set p [file join $dir [dict get $f patch]]
        if {![file readable $p]} { error "holif: fault '$name': patch [dict get $f patch] is missing from $dir" }
        set run [dict get $f run]
        if {$run ni {sim {layout rebuild} {layout clean}}} { error "holif: fault '$name': run '$run' (sim, {layout rebuild} or {layout clean})" }
        dict for {check e} [dict get $f checks] {
            set known [expr {$run eq "sim" ? $check in $sim_checks : [dict exists $layout_checks $check]}]
            if {!$known} { error "holif: fault '$name': unknown check '$check' for a $run fault" }
            if {[llength $e] != 2} { error "holif: fault '$name': check '$check' needs {expect signature}" }
            lassign $e expect sig
            # an expectation outcome does not know would be read as a
            # failure to catch (caught on any signature it matches)
            if {$check eq "gain_moved"} {
                if {![string is double -strict $expect] || !($expect > 0) || $expect == Inf} {
                    error "holif: fault '$name': check gain_moved expects '$expect' (a move in dB, a positive number)"
                }
            } elseif {$expect ni {fail property pass}} {
                error "holif: fault '$name': check '$check' expects '$expect' (fail, property or pass)"
            }
            if {[string trim $sig] eq ""} { error "holif: fault '$name': check '$check' has an empty signature" }
        }
    }
    return $body
}

# The first lines of a patch must say that it is a deliberate test bug.
proc faultsuite::patch_header {file} {
    set head [lindex [split [slurp $file] \n] 0]
    string match "# DELIBERATE TEST BUG*" $head
}

# The outcome of a check against its expectation.  verdict: pass | fail |
# error (the check could not judge); sig: what it reported.
proc faultsuite::outcome {expect pattern verdict sig} {
    if {$verdict eq "error"} { return error }
    # nor does one that is neither pass nor fail (a garbled or empty record)
    if {$verdict ni {pass fail}} { return error }
    if {$expect eq "pass"} {
        if {$verdict ne "pass"} { return error }
        return [expr {[string match $pattern $sig] ? "passed" : "error"}]
    }
    if {$verdict eq "pass"} { return slipped }
    if {$expect eq "property" && ![string match -nocase "*property*" $sig]} { return error }
    expr {[string match $pattern $sig] ? "caught" : "error"}
}

# The files of the tree under root (relative paths), optionally only those
# under the given folders: what git tracks or would track where root is the
# top of a checkout, else every file but build/ and .git (a copy made by
# tests/mutate.sh sits inside the product's ignored build/ folder).
proc faultsuite::tree_files {root args} {
    if {![catch {exec git -C $root rev-parse --show-toplevel 2>/dev/null} top] && [file normalize $top] eq [file normalize $root]} {
        set out [exec sh -c {cd "$1" && shift && git ls-files -co --exclude-standard -- "$@"} sh $root {*}$args]
    } else {
        set out [exec sh -c {cd "$1" && shift && find "${@:-.}" -path ./build -prune -o -path ./.git -prune -o -type f -print | sed 's#^\./##'} sh $root {*}$args]
    }
    split [string trim $out] \n
}

# A copy of the tree (tree_files, as they are in the work tree) with one
# patch applied.  Returns {ok tree} or {error why}.
proc faultsuite::copy_tree {name patch} {
    variable block
    set root [holif::tools::root]
    set base [file join $root build $block faults $name]
    set tree [file join $base tree]
    if {![file readable $patch]} { return [list error "patch $patch is missing"] }
    file delete -force $base
    file mkdir $tree
    if {[catch {
        set h [open [file join $base files.txt] w]; puts $h [join [tree_files $root] \n]; close $h
        exec sh -c {cd "$1" && tar -cf - -T "$3" | tar -xf - -C "$2"} sh $root $tree [file join $base files.txt]
    } msg]} {
        return [list error "the tree could not be copied: $msg"]
    }
    if {![file exists [file join $tree tests faults sim.tcl]]} { return [list error "the copy lacks tests/faults (the tree listed no files)"] }
    # git must not find the product's repository above the copy: the
    # patch applies to the copy's files alone
    set env [list GIT_CEILING_DIRECTORIES=$base]
    if {[catch {exec env {*}$env sh -c {cd "$1" && git apply --check "$2" && git apply "$2"} sh $tree $patch 2>@1} msg]} {
        return [list error "patch [file tail $patch] does not apply: [string trim $msg]"]
    }
    list ok $tree
}

# Simulation faults and the control: one parallel batch of every tree's
# runs, then each tree judges its own.  Returns a list of
# {name check expect verdict outcome detail}, the control's first.
# The runs a tree's sim.tcl wrote ({{id deck} ...}), or an error naming
# the file when it is missing or garbled.
proc faultsuite::jobs_of {jf} {
    if {![file readable $jf]} { error "$jf is missing (no list of jobs)" }
    if {[catch {dict get [slurp $jf] jobs} js] || [catch {llength $js}]} { error "$jf is garbled (no list of jobs)" }
    foreach j $js {
        if {[catch {llength $j} n] || $n != 2} { error "$jf is garbled (a job '$j' is not {id deck})" }
    }
    return $js
}

proc faultsuite::run_sim {faults trees} {
    variable block
    set root [holif::tools::root]
    set names [dict keys [dict filter $faults script {n f} { expr {[dict get $f run] eq "sim"} }]]
    # the control runs every check a fault uses, expecting a pass
    set cchecks [dict create]
    foreach n $names { dict for {c e} [dict get $faults $n checks] { dict set cchecks $c {pass *} } }
    set work [dict create control [list $root $cchecks]]
    set out {}
    foreach n $names {
        lassign [dict get $trees $n] st tree
        if {$st ne "ok"} {
            dict for {c e} [dict get $faults $n checks] { lappend out [list $n $c [lindex $e 0] error error $tree] }
            continue
        }
        dict set work $n [list $tree [dict get $faults $n checks]]
    }
    set jobs {}; set jerr [dict create]
    dict for {n w} $work {
        lassign $w tree checks
        set d [file join $tree build $block faults-sim $n]
        file delete -force $d; file mkdir $d
        if {[catch {exec tclsh [file join $tree tests faults sim.tcl] jobs $block $n $checks [file join $d jobs.tcl] 2>@1} msg]} {
            dict set jerr $n "the runs could not be written: [string range $msg 0 400]"; continue
        }
        # a garbled list of runs is an error of that tree's checks, naming it
        if {[catch {jobs_of [file join $d jobs.tcl]} js]} { dict set jerr $n $js; continue }
        lappend jobs {*}$js
    }
    # A failed run is an error of every check that reads it, not a reason
    # to stop the suite: the runs that worked are kept.
    lassign [holif::runner::run_partial $jobs] res failed
    dict for {n w} $work {
        lassign $w tree checks
        set d [file join $tree build $block faults-sim $n]
        if {[dict exists $jerr $n]} { set verdicts [dict map {c e} $checks { list error "" [dict get $jerr $n] }] } else {
            set ids [lmap j [dict get [slurp [file join $d jobs.tcl]] jobs] { lindex $j 0 }]
            spit [file join $d results.tcl] [list values [dict filter $res key {*}$ids] failed [dict filter $failed key {*}$ids]]
            set ctl [expr {$n eq "control" ? "" : [file join $root build $block faults-sim control judged.tcl]}]
            if {[catch {exec tclsh [file join $tree tests faults sim.tcl] judge $block $n $checks [file join $d results.tcl] $ctl [file join $d judged.tcl] 2>@1} msg]} {
                set verdicts [dict map {c e} $checks { list error "" "the judge stopped: [string range $msg 0 400]" }]
            } else {
                set verdicts [read_judged [file join $d judged.tcl] [dict keys $checks]]
            }
        }
        dict for {c e} $checks {
            lassign $e expect pattern
            lassign [dict get $verdicts $c] verdict sig detail
            if {$n eq "control"} {
                lappend out [list control $c pass $verdict [expr {$verdict eq "pass" ? "pass" : ($verdict eq "error" ? "error" : "fail")}] $detail]
            } else {
                lappend out [list $n $c $expect $verdict [outcome $expect $pattern $verdict $sig] $detail]
            }
        }
    }
    lsort -index 0 -command {apply {{a b} { expr {$a eq "control" ? -1 : ($b eq "control" ? 1 : [string compare $a $b])} }}} $out
}

# The judge's file (tests/faults/sim.tcl judge): checks -> {verdict
# signature detail}.  A file that is garbled, or lacks a check, or holds a
# verdict that is not pass, fail or error makes that check an error naming
# the file, never a verdict read from a broken record.
proc faultsuite::read_judged {file checks} {
    set bad ""
    if {![file readable $file]} {
        set bad "the judge wrote no $file"
    } elseif {[catch {dict get [slurp $file] checks} v] || [catch {dict size $v}]} {
        set bad "$file is garbled (no table of checks)"
    }
    set out [dict create]
    foreach c $checks {
        if {$bad ne ""} { dict set out $c [list error "" $bad]; continue }
        if {![dict exists $v $c]} { dict set out $c [list error "" "$file has no verdict of check '$c'"]; continue }
        set e [dict get $v $c]
        if {[catch {llength $e} n] || $n != 3 || [lindex $e 0] ni {pass fail error}} {
            dict set out $c [list error "" "$file: check '$c' reads '[string range $e 0 80]', not {pass|fail|error signature detail}"]
            continue
        }
        dict set out $c $e
    }
    return $out
}

# Start tests/faults/layout.tcl in a tree; finish reads its check record
# ({results signature error}; an error record when it wrote none).
proc faultsuite::start {tree mode tools} {
    variable block
    set cmd [list env -u HOLIF_BUILD tclsh [file join $tree tests faults layout.tcl] $block $mode [file join [holif::tools::root] build] $tools]
    open |[concat $cmd [list 2>@1]] r
}
proc faultsuite::finish {ch tree} {
    variable block
    set txt [read $ch]; catch {close $ch}
    set cf [file join $tree build $block faultcheck check.tcl]
    set r [dict create results {} signature {} error "no check record ([string range [string trim $txt] end-300 end])"]
    if {[file readable $cf]} {
        # a garbled record leaves every check "not run", an error naming it
        set t [slurp $cf]
        if {[catch {dict size $t}] || ![dict exists $t results] || [catch {dict size [dict get $t results]}]} {
            return [dict create results {} signature {} error "$cf is garbled (no table of results)"]
        }
        set r [dict merge [dict create signature {} error ""] $t]
    }
    return $r
}

# Layout faults: the product's own tree runs the same checks first (the
# control, with every tool the faults use; its Magic output is what the
# "layout clean" faults start from), beside the "layout rebuild" faults;
# then the "layout clean" faults.  Every copy runs tests/faults/layout.tcl.
proc faultsuite::run_layout {faults trees} {
    variable block; variable layout_checks
    set root [holif::tools::root]
    set out {}
    set tools {}
    set rebuild {}; set clean {}
    dict for {name f} $faults {
        lassign [dict get $f run] kind mode
        if {$kind ne "layout"} continue
        foreach c [dict keys [dict get $f checks]] { lappend tools [dict get $layout_checks $c] }
        lassign [dict get $trees $name] st tree
        if {$st ne "ok"} {
            dict for {c e} [dict get $f checks] { lappend out [list $name $c [lindex $e 0] error error $tree] }
            continue
        }
        if {$mode eq "rebuild"} { lappend rebuild $name } else { lappend clean $name }
    }
    set tools [lsort -unique $tools]
    set chans [dict create]
    set cch [start $root rebuild $tools]
    foreach name $rebuild {
        set tree [lindex [dict get $trees $name] 1]
        dict set chans $name [list [start $tree rebuild [lmap c [dict keys [dict get $faults $name checks]] { dict get $layout_checks $c }]] $tree]
    }
    # the control: every tool must pass on the product's layout
    set cr [finish $cch $root]
    set back [dict create]
    dict for {c t} $layout_checks { dict set back $t $c }
    foreach t $tools {
        set c [dict get $back $t]
        if {![dict exists $cr results $t]} { lappend out [list control $c pass "not run" error [dict get $cr error]]; continue }
        lassign [dict get $cr results $t] verdict line
        lappend out [list control $c pass $verdict [expr {$verdict eq "pass" ? "pass" : ($verdict eq "error" ? "error" : "fail")}] $line]
    }
    foreach name $clean {
        set tree [lindex [dict get $trees $name] 1]
        dict set chans $name [list [start $tree clean [lmap c [dict keys [dict get $faults $name checks]] { dict get $layout_checks $c }]] $tree]
    }
    dict for {name c} $chans {
        lassign $c ch tree
        set r [finish $ch $tree]
        set res [dict get $r results]; set sig [dict get $r signature]
        dict for {check e} [dict get $faults $name checks] {
            lassign $e expect pattern
            set tool [dict get $layout_checks $check]
            if {![dict exists $res $tool]} {
                lappend out [list $name $check $expect "not run" error [dict get $r error]]
                continue
            }
            lassign [dict get $res $tool] verdict line
            set s [expr {[dict exists $sig $tool] ? [join [dict get $sig $tool] " | "] : ""}]
            lappend out [list $name $check $expect $verdict [outcome $expect $pattern $verdict $s] [expr {$s eq "" ? $line : $s}]]
        }
    }
    return $out
}
