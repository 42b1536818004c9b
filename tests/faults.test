# The planted-fault suite (tests/cases/faults.tcl, tests/faults/suite.tcl):
# every fault is a patch applied to a copy of the tree; each must be caught
# by each of its checks with the signature the list expects (or pass, where
# the list expects a case just inside a tolerance), and the clean design
# must pass the same checks in the same run.  A patch that does not apply,
# a crash, a missing report or another signature is an error of the suite,
# never a catch.  A check that no longer catches its fault is a failure
# unless the unmet list carries it (judge {fault NAME CHECK}).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::ROOT tests faults suite.tcl]
package require holif::unmet

set listfile [file join $::CASES faults.tcl]
set faults [faultsuite::load $listfile]

# ---- the judgement itself, on made-up reports ----
test fault-outcome-1 {a check is caught only by a failure with the expected signature; an expected pass only by a pass} -body {
    list [faultsuite::outcome fail {total 1 | M2.b=1} fail {total 1 | M2.b=1}] \
         [faultsuite::outcome fail {total 1 | M2.b=1} fail {total 2 | M1.b=2}] \
         [faultsuite::outcome fail {total 1 | M2.b=1} error {}] \
         [faultsuite::outcome fail {total 1 | M2.b=1} pass {total 0}] \
         [faultsuite::outcome property {*property errors*} fail {Final result: Netlists do not match.}] \
         [faultsuite::outcome pass {*match uniquely*} pass {Final result: Circuits match uniquely.}] \
         [faultsuite::outcome pass {*match uniquely*} fail {Final result: Circuits match uniquely.}] \
         [faultsuite::outcome pass {*match uniquely*} error {}]
} -result {caught error error slipped error passed error error}

test fault-outcome-2 {a fault list entry without a signature, a patch or a known run kind is refused} -body {
    set d [scratch faults]
    file mkdir $d/faults
    set h [open $d/faults/x.patch w]; puts $h "# DELIBERATE TEST BUG"; close $h
    set r {}
    foreach {entry} {
        {x {what x patch x.patch run sim checks {band_select fail}}}
        {x {what x patch y.patch run sim checks {band_select {fail *}}}}
        {x {what x patch x.patch run layout checks {netgen_lvs {fail *}}}}
        {x {what x patch x.patch run sim checks {netgen_lvs {fail *}}}}
        {x {what x run sim checks {irr2 {fail *}}}}
    } {
        set h [open $d/f.tcl w]; puts $h $entry; close $h
        lappend r [expr {[catch {faultsuite::load $d/f.tcl} e] ? $e : "accepted"}]
    }
    set r
} -match glob -result {{*needs {expect signature}*} {*patch y.patch is missing*} {*run 'layout'*} {*unknown check 'netgen_lvs' for a sim fault*} {*lacks 'patch'*}}

test fault-patch-1 {every patch of the list says in its first line that it is a deliberate test bug} -body {
    set bad {}
    dict for {n f} $faults {
        if {![faultsuite::patch_header [file join $::CASES faults [dict get $f patch]]]} { lappend bad $n }
    }
    set bad
} -result {}

test fault-patch-2 {a patch that no longer applies is an error of the suite, never a catch} -body {
    set d [scratch faults-stale]
    set p $d/stale.patch
    set h [open $p w]
    puts $h "# DELIBERATE TEST BUG (a stale patch: its context is not in the tree)"
    puts $h "diff --git a/benches/tone.tcl b/benches/tone.tcl\n--- a/benches/tone.tcl\n+++ b/benches/tone.tcl\n@@ -1,2 +1,2 @@\n-no such line in the bench\n+a changed line\n no such context either"
    close $h
    lassign [faultsuite::copy_tree stale_patch $p] st why
    list $st [string match "*does not apply*" $why]
} -result {error 1}

# A check whose run failed, or whose results are missing, is an error of
# the suite in the copy's judge, never a pass or a catch (made-up results:
# no simulation).
test fault-judge-1 {the simulation judge: a failed run and a missing result are errors naming the run} -body {
    set d [scratch faults-judge]
    set h [open $d/jobs.tcl w]; puts $h {jobs {} meta {bias typ-fx/bias}}; close $h
    set out {}
    foreach {tag res} {failed {values {} failed {typ-fx/bias {ngspice error: no such model}}} missing {values {} failed {}}} {
        set h [open $d/results-$tag.tcl w]; puts $h $res; close $h
        exec tclsh [file join $::ROOT tests faults sim.tcl] judge downconverter fx {bias_stop {fail *}} $d/results-$tag.tcl "" $d/judged.tcl
        set h [open $d/judged.tcl]; set j [read $h]; close $h
        lappend out [lindex [dict get $j checks bias_stop] 0] [string match "*typ-fx/bias*" [lindex [dict get $j checks bias_stop] 2]]
    }
    set out
} -result {error 1 error 1}

# No product file carries a fault switch or names a planted fault: faults
# live only in tests/.  Checked: every file git lists under the product's
# folders, for the words plant/planted/planting, the names of the old
# switches (the layout library's FAULT and fault proc, the bench parameters
# lo1_seq and iref_mode, the planting scripts) and every fault's name.  The
# word "fault" alone is allowed: the unmet list's judge reads this suite's
# results by that name.
proc fault_mentions {t words} {
    set hits {}
    foreach w $words { if {[regexp -nocase "\\m$w\\M" $t]} { lappend hits $w } }
    # the layout library's switch and its proc (case matters: FAULT)
    foreach re {{\mFAULT\M} {holif::fault\M} {holif::lay::fault\M} {\[fault }} {
        if {[regexp -- $re $t]} { lappend hits $re }
    }
    return $hits
}
set fault_words [concat {plant planted planting lo1_seq iref_mode plant_fault check_fault gds_fault faultsuite net_via_removed missized_gm} [dict keys $faults]]

test fault-product-1 {no product file (lib/, flow/, benches/, blocks/, bin/) mentions a planted fault} -body {
    set files [faultsuite::tree_files $::ROOT lib flow benches blocks bin]
    if {[llength $files] < 20} { error "git listed only [llength $files] product files" }
    set hits {}
    foreach f $files {
        if {[file extension $f] in {.png .gds}} continue
        set h [open [file join $::ROOT $f]]; set t [read $h]; close $h
        foreach w [fault_mentions $t $::fault_words] { lappend hits "$f: $w" }
    }
    set hits
} -result {}

# The scan must see a switch where one is, and nothing in a clean text.
test fault-product-2 {the scan finds the old layout switch, its proc and a fault's name, and nothing in a plain line} -body {
    list [fault_mentions "variable FAULT {}\nset f \[fault open_drain \$inst\]\n" $::fault_words] \
         [fault_mentions "set d \[dict get \$p default\]  ;# a default fault-free line\n" $::fault_words]
} -result {{open_drain {\mFAULT\M} {\[fault }} {}}

# ---- the suite on the real block ----
puts stdout "faults: copying the tree and applying [dict size $faults] patches"
set trees [dict create]
dict for {n f} $faults {
    dict set trees $n [faultsuite::copy_tree $n [file join $::CASES faults [dict get $f patch]]]
    if {[lindex [dict get $trees $n] 0] ne "ok"} { puts stdout "faults: $n: [lindex [dict get $trees $n] 1]" }
}
puts stdout "faults: simulation faults and their control"
set simres [faultsuite::run_sim $faults $trees]
puts stdout "faults: layout faults and their control"
set layres [faultsuite::run_layout $faults $trees]
set all [concat $simres $layres]

# The outcomes, for the unmet list's fault judge (lib/holif/unmet.tcl).
set rf [file join $::ROOT build downconverter faults results.tcl]
file mkdir [file dirname $rf]
set h [open $rf w]
foreach r $all { puts $h [list [lindex $r 0]/[lindex $r 1] [lrange $r 2 end]] }
close $h

test fault-list-1 {every listed fault was planted and checked} -body {
    set seen [lsort -unique [lmap r $all {lindex $r 0}]]
    lmap n [dict keys $faults] { expr {$n in $seen ? [continue] : $n} }
} -result {}

# A fault a check does not catch is a listed miss when the unmet list
# carries it; then the test passes and the list prints it.
set rows [holif::unmet::load [file join $::CASES unmet.tcl]]
set listed [dict create]
dict for {id r} $rows {
    set j [dict get $r judge]
    if {[lindex $j 0] eq "fault"} { dict set listed [lindex $j 1]/[lindex $j 2] $id }
}
foreach r $all {
    lassign $r name check expect observed outcome detail
    set want [expr {$name eq "control" ? "pass" : ($expect eq "pass" ? "passed" : "caught")}]
    set tag [string toupper [expr {$outcome eq "error" ? "ERROR OF THE FAULT SUITE" : $outcome}]]
    puts stdout [format "faults: %-18s %-16s expect %-8s got %-8s %s  (%s)" $name $check $expect $observed $tag $detail]
    if {[dict exists $listed $name/$check]} {
        test fault-$name-$check "$name: $check, a listed miss ([dict get $listed $name/$check]): must not be $want yet" \
            -body [list expr "{$outcome} in {slipped error}"] -result 1
    } else {
        test fault-$name-$check "$name: $check must give $want" -body [list list $outcome $detail] -match glob -result [list $want *]
    }
}

testsDone
