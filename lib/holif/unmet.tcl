# The one list of what is not met or not built (tests/cases/unmet.tcl):
# loading, judging each row, and printing it.  A row names the test that
# judges it ("judge"); a listed row that the judge finds met, and a failing
# or unmeasured cell that no row lists, are both errors of the list, which
# the tests turn red.
#
# Judges:
#   cell VIEW ROW CORNER   a cell of the sign-off (row field form: short, from
#                          this run's verdicts; full, from the committed
#                          record of the last complete full-form run); met when
#                          it passes, unmet when it fails or was not measured
#   column VIEW CORNER     every cell of one column of the short sign-off: a
#                          column the form lists but does not simulate (its
#                          cells are n/r); met when the column was simulated
#   fullform               met when a complete full-form record is committed
#   block NAME             met when blocks/NAME has a spec and a committed
#                          datasheet whose result is PASS
#   subckt BLOCK NAME      met when block BLOCK is met and defines NAME
#   check NAME             a named predicate below (holif::unmet::check_NAME)
#   fault NAME CHECK       a fault of tests/cases/faults.tcl that CHECK no
#                          longer catches (build/<block>/faults/results.tcl,
#                          written by tests/faults.test): met when this run
#                          caught it (or passed a case just inside a
#                          tolerance), unmet when it slipped or erred
package require holif::tools
package require holif::spec
package provide holif::unmet 0.1

namespace eval holif::unmet {
    variable fields {item view corner best limit issue reason judge}
    variable kinds {cell column fullform block subckt check fault}
    # Views of the sign-off and the suffix of their columns.
    variable suffix {schematic "" extracted -post}
}

# Dict text with # comment lines, as every table of the kit.
proc holif::unmet::read_table {file} {
    if {![file readable $file]} { error "holif: unmet list '$file' not found" }
    set h [open $file]; set t [read $h]; close $h
    regsub -all -line {^\s*#.*$} $t {} t
    if {[catch {dict size $t} n]} { error "holif: unmet list '$file' is not a well-formed table: $n" }
    return $t
}

proc holif::unmet::load {file} {
    variable fields; variable kinds
    set rows [read_table $file]
    # the arguments each judge takes after its kind
    set arity {cell 3 column 2 fullform 0 block 1 subckt 2 check 1 fault 2}
    dict for {id r} $rows {
        if {[catch {dict size $r}] || ![dict size $r]} { error "holif: unmet list '$file': row '$id' is not a table of fields ('[string range $r 0 60]')" }
        foreach f $fields {
            if {![dict exists $r $f]} { error "holif: unmet row '$id' lacks '$f'" }
        }
        foreach f {item best limit reason} {
            if {[string trim [dict get $r $f]] eq ""} { error "holif: unmet row '$id' has an empty '$f'" }
        }
        set k [lindex [dict get $r judge] 0]
        if {$k ni $kinds} { error "holif: unmet row '$id' has judge '$k' ([join $kinds {, }])" }
        if {[llength [dict get $r judge]] != 1 + [dict get $arity $k]} {
            error "holif: unmet row '$id': judge '[dict get $r judge]' takes [dict get $arity $k] argument(s) after '$k'"
        }
        if {$k eq "check" && [info commands ::holif::unmet::check_[lindex [dict get $r judge] 1]] eq ""} {
            error "holif: unmet row '$id' names an unknown check '[lindex [dict get $r judge] 1]'"
        }
        if {$k eq "column"} {
            lassign [dict get $r judge] - view corner
            if {$view ne [dict get $r view] || $corner ne [dict get $r corner]} {
                error "holif: unmet row '$id': its view/corner differ from its judge"
            }
        }
        if {$k eq "cell"} {
            lassign [dict get $r judge] - view row corner
            if {$view ne [dict get $r view] || $corner ne [dict get $r corner]} {
                error "holif: unmet row '$id': its view/corner differ from its judge"
            }
            if {[form $r] ni {short full}} { error "holif: unmet row '$id' has form '[form $r]' (short or full)" }
        }
    }
    return $rows
}

# A field of a record as read, or the word for its absence.  (Not through
# expr's ?: which turns a "NaN" it passes into a domain error.)
proc holif::unmet::shown {d path {none missing}} {
    if {[dict exists $d {*}$path]} { return [dict get $d {*}$path] }
    return $none
}

# A finite number (NaN and infinities read as doubles in Tcl): holif::spec's.
proc holif::unmet::finite {v} { holif::spec::finite $v }

proc holif::unmet::form {r} { expr {[dict exists $r form] ? [dict get $r form] : "short"} }

# The context the judges read: what this run wrote, where it exists.
#   verdicts: build/<block>/signoff/verdicts.tcl (the short sign-off's views)
#   figures:  build/<block>/signoff/figures.tcl
#   layout:   build/<block>/layout/summary.tcl
#   full:     blocks/<block>/signoff_full.tcl (committed full-form record)
proc holif::unmet::context {{block downconverter}} {
    set root [holif::tools::root]
    set ctx [dict create root $root block $block]
    foreach {key f} [list verdicts [file join $root build $block signoff verdicts.tcl] \
                          figures [file join $root build $block signoff figures.tcl] \
                          layout [file join $root build $block layout summary.tcl] \
                          faults [file join $root build $block faults results.tcl] \
                          full [file join $root blocks $block signoff_full.tcl]] {
        if {[file readable $f]} {
            set t [read_record $f]
            if {$key eq "verdicts"} { check_views $t $f }
            if {$key eq "full"} {
                if {![dict exists $t views]} { error "holif: $f holds no 'views'" }
                check_views [dict get $t views] $f
            }
            if {$key eq "faults"} { check_fault_results $t $f }
            dict set ctx $key $t
        }
    }
    return $ctx
}

# A record a run wrote (dict text with # comment lines).  Written but empty
# (a run cut short) or not a table is an error naming the file: a judge
# reading it would see "not in this run" or a Tcl error instead.
proc holif::unmet::read_record {f} {
    set h [open $f]; set t [read $h]; close $h
    regsub -all -line {^\s*#.*$} $t {} t
    if {[string trim $t] eq ""} { error "holif: $f is empty" }
    if {[catch {dict size $t} n]} { error "holif: $f is not a well-formed table: $n" }
    return $t
}

# The sign-off's verdicts as holif signoff writes them (verdicts.tcl, and
# the full-form record's views): view -> {columns fails cells}, cells row ->
# column -> {value verdict why}.  A view, row or cell that breaks the shape,
# or a verdict not one of the datasheet's, is an error naming the file and
# the cell: a garbled verdict read as a pass would hide a failing cell.
namespace eval holif::unmet { variable verdict_words {pass fail info n/r skip} }
proc holif::unmet::check_views {views f} {
    variable suffix; variable verdict_words
    if {![dict size $views]} { error "holif: $f holds no view" }
    dict for {view d} $views {
        if {![dict exists $suffix $view] && $view ne "layout"} { error "holif: $f: unknown view '$view' (schematic, extracted, layout)" }
        if {[catch {dict size $d}]} { error "holif: $f: view '$view' is not a table" }
        set need [expr {$view eq "layout" ? {columns fails} : {columns fails cells}}]
        foreach k $need {
            if {![dict exists $d $k]} { error "holif: $f: view '$view' lacks '$k'" }
        }
        if {$view eq "layout"} continue
        if {[catch {dict size [dict get $d cells]}]} { error "holif: $f: view '$view': its cells are not a table" }
        dict for {row cols} [dict get $d cells] {
            if {[catch {dict size $cols}]} { error "holif: $f: view '$view', row '$row' is not a table of columns" }
            dict for {col cell} $cols {
                if {[catch {dict size $cell}]} { error "holif: $f: view '$view', row '$row', column '$col': the cell is not a table" }
                foreach k {value verdict why} {
                    if {![dict exists $cell $k]} { error "holif: $f: view '$view', row '$row', column '$col' lacks '$k'" }
                }
                if {[dict get $cell verdict] ni $verdict_words} {
                    error "holif: $f: view '$view', row '$row', column '$col' has verdict '[dict get $cell verdict]' ([join $verdict_words {, }])"
                }
            }
        }
    }
}

# The fault suite's results (tests/faults.test): NAME/CHECK -> {expect
# observed outcome detail}, outcome one of the suite's words.
proc holif::unmet::check_fault_results {t f} {
    dict for {k e} $t {
        if {[llength [split $k /]] != 2} { error "holif: $f: entry '$k' is not NAME/CHECK" }
        if {[catch {llength $e} n] || $n != 4} { error "holif: $f: entry '$k' is not {expect observed outcome detail}" }
        if {[lindex $e 2] ni {caught passed slipped error pass fail}} { error "holif: $f: entry '$k' has outcome '[lindex $e 2]'" }
    }
}

# met | unmet | unknown (the context lacks what the judge reads), with why.
proc holif::unmet::judge {r ctx} {
    set j [dict get $r judge]
    switch -- [lindex $j 0] {
        cell {
            lassign $j - view row corner
            set src [expr {[form $r] eq "full" ? "full" : "verdicts"}]
            if {![dict exists $ctx $src]} { return [list unknown "no $src in this run"] }
            set views [dict get $ctx $src]
            if {$src eq "full"} { set views [dict get $views views] }
            set cell [cell_of $views $view $row $corner]
            if {$cell eq ""} { return [list unknown "no cell $view/$row/$corner"] }
            set v [dict get $cell verdict]
            set x [dict get $cell value]
            if {[finite $x]} { set x [format %.2f $x] }
            return [list [expr {$v in {pass info skip} ? "met" : "unmet"}] [expr {$v eq "n/r" ? "not measured" : "$v $x"}]]
        }
        column {
            # every cell of one column: met when the column was simulated
            # and none of its cells is n/r
            lassign $j - view corner
            if {![dict exists $ctx verdicts]} { return [list unknown "no verdicts in this run"] }
            set views [dict get $ctx verdicts]
            if {![column_in $views $view $corner]} { return [list unmet "no column $view/$corner in this run"] }
            set cells [lmap c [open_cells $views] { expr {[lindex $c 0] eq $view && [lindex $c 2] eq $corner ? $c : [continue]} }]
            set nr [lmap c $cells { expr {[lindex $c 3] eq "n/r" ? [lindex $c 1] : [continue]} }]
            if {[llength $nr]} { return [list unmet "not measured: [join $nr {, }]"] }
            return [list met "column $view/$corner simulated"]
        }
        fullform {
            if {[dict exists $ctx full] && [dict exists $ctx full complete] && [dict get $ctx full complete]} {
                return [list met "complete run of [dict get $ctx full date]"]
            }
            return [list unmet "no complete full-form record"]
        }
        block {
            return [block_met [dict get $ctx root] [lindex $j 1]]
        }
        subckt {
            lassign $j - b name
            lassign [block_met [dict get $ctx root] $b] m why
            if {$m ne "met"} { return [list unmet $why] }
            return [subckt_in [dict get $ctx root] $b $name]
        }
        check {
            return [check_[lindex $j 1] $ctx]
        }
        fault {
            lassign $j - name check
            if {![dict exists $ctx faults]} { return [list unknown "the fault suite wrote no results in this run"] }
            if {![dict exists $ctx faults $name/$check]} { return [list unknown "the fault suite did not run $name/$check"] }
            lassign [dict get $ctx faults $name/$check] expect observed outcome detail
            return [list [expr {$outcome in {caught passed} ? "met" : "unmet"}] "$outcome: $detail"]
        }
    }
}

proc holif::unmet::cell_of {views view row corner} {
    variable suffix
    if {![dict exists $suffix $view]} { return "" }
    set col $corner[dict get $suffix $view]
    if {![dict exists $views $view cells $row $col]} { return "" }
    dict get $views $view cells $row $col
}

proc holif::unmet::block_met {root b} {
    set d [file join $root blocks $b]
    if {![file exists [file join $d spec.tcl]]} { return [list unmet "blocks/$b has no spec"] }
    set ds [file join $d datasheet.md]
    if {![file readable $ds]} { return [list unmet "blocks/$b has no datasheet"] }
    set h [open $ds]; set t [read $h]; close $h
    if {![string match {*\*\*Result: PASS\*\**} $t]} { return [list unmet "blocks/$b datasheet does not pass"] }
    return [list met "blocks/$b signed off"]
}

proc holif::unmet::subckt_in {root b name} {
    foreach f [glob -nocomplain -dir [file join $root blocks $b] *.spice] {
        set h [open $f]; set t [read $h]; close $h
        if {[regexp -nocase -line "^\\.subckt\\s+$name\\s" $t]} { return [list met "$name in [file tail $f]"] }
    }
    return [list unmet "no subckt $name in blocks/$b"]
}

# Failing and unmeasured cells of the views (dict view -> {cells ...}):
# list of {view row corner verdict value}.  Every one must be listed.
# Does a view hold a column for the corner (any row's cell)?
proc holif::unmet::column_in {views view corner} {
    variable suffix
    if {![dict exists $suffix $view] || ![dict exists $views $view cells]} { return 0 }
    set col $corner[dict get $suffix $view]
    dict for {row cols} [dict get $views $view cells] { if {[dict exists $cols $col]} { return 1 } }
    return 0
}

proc holif::unmet::open_cells {views} {
    variable suffix
    set out {}
    dict for {view d} $views {
        if {![dict exists $suffix $view] || ![dict exists $d cells]} continue
        set sfx [dict get $suffix $view]
        dict for {row cols} [dict get $d cells] {
            dict for {col cell} $cols {
                set v [dict get $cell verdict]
                if {$v ni {fail n/r}} continue
                set corner [expr {$sfx eq "" ? $col : [string range $col 0 end-[string length $sfx]]}]
                lappend out [list $view $row $corner $v [dict get $cell value]]
            }
        }
    }
    return $out
}

# Compare the list's cell rows of one form with the views' open cells.
# Returns {unlisted listed_met}: open cells no row names ("view/row/corner
# verdict value"), and ids of cell rows whose cell is met.
proc holif::unmet::compare_cells {rows views form} {
    set listed [dict create]; set columns [dict create]
    dict for {id r} $rows {
        if {[form $r] ne $form} continue
        switch -- [lindex [dict get $r judge] 0] {
            cell {
                lassign [dict get $r judge] - view row corner
                dict set listed $view/$row/$corner $id
            }
            column {
                lassign [dict get $r judge] - view corner
                dict set columns $view/$corner $id
            }
        }
    }
    set unlisted {}
    foreach c [open_cells $views] {
        lassign $c view row corner v value
        # a column not simulated in this form is one listed row, its cells n/r
        if {$v eq "n/r" && [dict exists $columns $view/$corner]} continue
        if {![dict exists $listed $view/$row/$corner]} { lappend unlisted "$view/$row/$corner [expr {$v eq "n/r" ? $v : "$v $value"}]" }
    }
    set met {}
    dict for {key id} $listed {
        lassign [split $key /] view row corner
        set cell [cell_of $views $view $row $corner]
        if {$cell eq "" || [dict get $cell verdict] ni {fail n/r}} { lappend met $id }
    }
    dict for {key id} $columns {
        lassign [split $key /] view corner
        set nr [lmap c [open_cells $views] { expr {"[lindex $c 0]/[lindex $c 2]" eq $key && [lindex $c 3] eq "n/r" ? $c : [continue]} }]
        if {[column_in $views $view $corner] && ![llength $nr]} { lappend met $id }
    }
    list $unlisted $met
}

# The printed list: a header and one line per row.
# Prints every row with this run's figure; returns the ids of the rows this
# run finds met (a listed row that passes: take it off the list).
proc holif::unmet::print {rows ctx {chan stdout}} {
    puts $chan "UNMET ([dict size $rows] rows)"
    set met {}
    dict for {id r} $rows {
        lassign [judge $r $ctx] state why
        if {$state eq "met"} { lappend met $id }
        set now [expr {$state eq "unknown" ? "" : "; this run: $why"}]
        set where [expr {[dict get $r view] eq "-" ? "-" : "[dict get $r view]/[dict get $r corner]"}]
        if {[lindex [dict get $r judge] 0] eq "cell"} { append where " ([form $r] form)" }
        puts $chan "- [dict get $r item] | $where | best [dict get $r best]$now | limit [dict get $r limit] | issue [dict get $r issue] | [dict get $r reason]"
    }
    return $met
}

# CI within the hour on two cores: .ci/run writes build/ci_time.tcl
# ({wall_s S cores N}) after the tests and before it prints this list.
# Met only by a run on at most 2 cores that took at most 3600 s.
namespace eval holif::unmet { variable ci_limit_s 3600 ci_cores 2 }
proc holif::unmet::check_ci_time {ctx} {
    variable ci_limit_s; variable ci_cores
    set f [file join [dict get $ctx root] build ci_time.tcl]
    if {![file readable $f]} { return {unmet "no CI timing in this run (.ci/run writes it after the tests)"} }
    set h [open $f]; set t [read $h]; close $h
    if {[catch {dict get $t wall_s} s] || [catch {dict get $t cores} n] || ![string is integer -strict $s] || ![string is integer -strict $n]} {
        return [list unmet "unreadable CI timing in $f"]
    }
    if {$n > $ci_cores} { return [list unmet "not timed on $ci_cores cores in this run ($s s on $n cores)"] }
    if {$s > $ci_limit_s} { return [list unmet [format "%.1f min on %d cores" [expr {$s/60.0}] $n]] }
    return [list met [format "%.1f min on %d cores" [expr {$s/60.0}] $n]]
}

# ---------------------------------------------------------------- checks
# Each returns {met|unmet|unknown why}; unknown when the context lacks what
# it reads.  They look at what the kit measures or writes, not at intentions.

# Gain referred to the RF pins: the tone figures carry the differential
# input impedance and the pin gain beside the available-voltage gain, and
# the linearity figures their pin-referred compression (issue 13).
proc holif::unmet::check_pin_gain {ctx} {
    if {![dict exists $ctx figures]} { return {unknown "no figures in this run"} }
    set f [dict get $ctx figures]
    foreach band {low high} {
        foreach k {zin gain_iq gain_av} {
            if {![dict exists $f typ tone $band $k]} { return [list unmet "no $k in the $band band's tone figures"] }
        }
        if {![dict exists $f typ ip $band p1db_vi comp]} { return [list unmet "no pin-referred P1dB in the $band band"] }
    }
    return {met "tone figures carry the input impedance, pin and available gains; linearity is pin-referred"}
}

# The whole band: gain, IRR1 and IRR2 at five IF points or more with both
# edges (15 and 45 MHz), on I and Q, in both bands of every column of this
# run and of every Monte Carlo sample.
proc holif::unmet::whole_band_of {t where} {
    foreach band {low high} {
        foreach k {gain_iq irr1_iq irr2_iq} {
            if {![dict exists $t $band $k]} { return "$where $band: no $k" }
            set rows [dict get $t $band $k]
            set fs [lmap e $rows {expr {round([lindex $e 0]/1e5)/10.0}}]
            if {15.0 ni $fs || 45.0 ni $fs || [llength $fs] < 5} { return "$where $band $k at [join $fs /] MHz" }
            foreach e $rows {
                if {[llength $e] != ($k eq "gain_iq" ? 3 : 5)} { return "$where $band $k: not on both outputs" }
            }
        }
    }
    return ""
}
proc holif::unmet::check_whole_band {ctx} {
    if {![dict exists $ctx figures]} { return {unknown "no figures in this run"} }
    set f [dict get $ctx figures]
    set cols [lmap c [dict keys $f] { expr {[dict exists $f $c tone] ? $c : [continue]} }]
    if {![llength $cols]} { return {unmet "no tone figures"} }
    foreach c $cols {
        set why [whole_band_of [dict get $f $c tone] $c]
        if {$why ne ""} { return [list unmet $why] }
    }
    if {![dict exists $f mc samples]} { return {unmet "no Monte Carlo samples"} }
    dict for {seed d} [dict get $f mc samples] {
        set why [whole_band_of [dict get $d figures] "MC seed $seed"]
        if {$why ne ""} { return [list unmet $why] }
    }
    return [list met "gain, IRR1, IRR2 at 15..45 MHz on I and Q in [llength $cols] columns and [dict size [dict get $f mc samples]] samples"]
}

# IM3 and fundamental slopes of the two-tone runs, checked in every column
# that measured IIP3 (IM3 3 +- 0.3, fundamental 1 +- 0.1 dB/dB).
proc holif::unmet::check_im3_slope {ctx} {
    if {![dict exists $ctx figures]} { return {unknown "no figures in this run"} }
    set f [dict get $ctx figures]
    set n 0
    dict for {c d} $f {
        if {![dict exists $d ip]} continue
        dict for {band ip} [dict get $d ip] {
            incr n
            foreach {k want tol} {im3_slope 3.0 0.3 fund_slope 1.0 0.1} {
                if {![dict exists $ip $k] || ![finite [dict get $ip $k]]} { return [list unmet "$c $band: no $k ('[shown $ip [list $k]]' in figures.tcl)"] }
                if {abs([dict get $ip $k] - $want) > $tol} { return [list unmet "$c $band: $k [format %.2f [dict get $ip $k]]"] }
            }
        }
    }
    if {!$n} { return {unmet "no two-tone figures"} }
    return [list met "$n two-tone sweeps with slopes in range"]
}

# Settles proven against 500 ns by the committed script
# reports/settle/settle.tcl (its settle_result.tcl): at slow and fast the
# short form's figures within 0.1 dB and IM3 within 0.1 dB; at slow the
# full form's figures within 0.2 dB; both recorded with the settles the kit
# uses now (a result for other settles proves nothing).
proc holif::unmet::check_iip3_settle {ctx} {
    package require holif::measure
    set file [file join [dict get $ctx root] reports settle settle_result.tcl]
    if {![file readable $file]} { return {unmet "no committed settle proof (reports/settle/settle_result.tcl)"} }
    # a garbled proof (empty, not a table, a field missing or not a number)
    # proves nothing: unmet, naming the file and the field
    if {[catch {read_record $file} r]} { return [list unmet [regsub {^holif: } $r {}]] }
    set rel reports/settle/settle_result.tcl
    foreach {form corners lim} {short {slow fast} 0.1 full {slow} 0.2} {
        if {![dict exists $r $form]} { return [list unmet "no $form-form result in $rel"] }
        set d [dict get $r $form]
        if {[catch {dict size $d}]} { return [list unmet "$rel: the $form-form result is not a table"] }
        foreach {k now} [list settle [dict get $holif::measure::settle $form] ip_settle [holif::measure::ip_settle $form] window [expr {1.0/[holif::measure::if_grid $form]}]] {
            if {![dict exists $d $k] || ![holif::measure::finite [dict get $d $k]]} {
                return [list unmet "$rel: $form form: the proof's $k is '[shown $d [list $k]]', not a number"]
            }
            if {abs([dict get $d $k] - $now) > 1e-12} { return [list unmet "$form form: the proof's $k differs from the kit's"] }
        }
        foreach c $corners {
            if {![dict exists $d $c]} { return [list unmet "$form form: no $c result in $rel"] }
            if {[catch {dict size [dict get $d $c]}]} { return [list unmet "$rel: $form form at $c: not a table"] }
            if {[dict exists $d $c nonnumeric]} { return [list unmet "$rel: $form form at $c: a figure was a bound or rejected ([dict get $d $c nonnumeric])"] }
            foreach {cls l} [list figure $lim im3 0.1] {
                if {![dict exists $d $c $cls] || ![holif::measure::finite [dict get $d $c $cls]]} {
                    return [list unmet "$rel: $form form at $c: $cls is '[shown $d [list $c $cls]]', not a number"]
                }
                if {[dict get $d $c $cls] > $l + 1e-9} {
                    return [list unmet "$form form at $c: $cls moved [format %.2f [dict get $d $c $cls]] dB against 500 ns (limit $l)"]
                }
            }
        }
    }
    return {met "settles proven against 500 ns (reports/settle/settle.md)"}
}

# Layout summary keys (flow/signoff_layout.tcl); the IR-drop and EM limits
# come with the figures (flow/irem.tcl states them once).
proc holif::unmet::summary_key {ctx key test what} {
    if {![dict exists $ctx layout]} { return {unknown "no layout summary in this run"} }
    set s [dict get $ctx layout]
    if {![dict exists $s $key]} { return [list unmet "the layout flow reports no $what"] }
    set v [dict get $s $key]
    if {[apply [list v $test] $v]} { return [list met "$what: $v"] }
    return [list unmet "$what: $v"]
}
proc holif::unmet::check_ir_drop {ctx} {
    set lim [shown $ctx {layout ir_limit_mV} none]
    summary_key $ctx ir_drop_mV "holif::unmet::within \$v [list $lim]" "supply drop (mV, limit $lim)"
}
proc holif::unmet::check_em {ctx} {
    set lim [shown $ctx {layout em_limit} none]
    summary_key $ctx em_ratio "holif::unmet::within \$v [list $lim]" "electromigration ratio (limit $lim)"
}
# A figure within its limit: both finite numbers (a NaN, an infinity, a
# unit glued on or a missing limit is never within).
proc holif::unmet::within {v lim} { expr {[finite $v] && [finite $lim] && $v <= $lim} }
proc holif::unmet::check_matched_layout {ctx} { summary_key $ctx matched {expr {[llength $v] > 0}} "matched structures" }
proc holif::unmet::check_wiring_budget {ctx} { summary_key $ctx budget {expr {$v eq "pass"}} "wiring budget check" }
proc holif::unmet::check_power_grid {ctx} { summary_key $ctx power_grid {expr {$v eq "pass"}} "power grid check" }

# The reduced RC view the benches run moves no figure by more than 0.1 dB
# against the unreduced one (reports/rcx/reduction.tcl, committed result).
proc holif::unmet::check_rc_reduction {ctx} {
    set f [file join [dict get $ctx root] reports rcx reduction_result.tcl]
    if {![file readable $f]} { return {unmet "no reduction proof (reports/rcx/reduction.tcl)"} }
    # a garbled proof proves nothing: unmet, naming the file and the field
    if {[catch {read_record $f} d]} { return [list unmet [regsub {^holif: } $d {}]] }
    set rel reports/rcx/reduction_result.tcl
    if {![dict exists $d worst_db] || [catch {dict size [dict get $d worst_db]}] || ![dict exists $d worst_db kit]} {
        return [list unmet "$rel holds no worst_db of the kit's reduction"]
    }
    set w [dict get $d worst_db kit]
    package require holif::measure
    if {![holif::measure::finite $w]} { return [list unmet "$rel: worst_db kit is '$w', not a number"] }
    if {![dict exists $d worst_at kit]} { return [list unmet "$rel: no worst_at of the kit's reduction"] }
    if {abs($w) <= 0.1} { return [list met "the kit's reduction moves no figure by more than 0.1 dB (worst [format %+.3f $w] dB)"] }
    return [list unmet "the kit's reduction moves [dict get $d worst_at kit] by [format %+.2f $w] dB"]
}

# The hand model against simulation over the LO-error points of the
# committed milestone-1 report (reports/milestone1.md, written by
# holif::report::milestone1): met when it compared points and its worst
# disagreement is within holif::hand's tolerance.  A report without its
# "Compared points" line, or with none compared, is unmet naming the file.
proc holif::unmet::check_hand_model {ctx} {
    set rel reports/milestone1.md
    set f [file join [dict get $ctx root] $rel]
    if {![file readable $f]} { return [list unmet "no $rel (tclsh bin/holif milestone1)"] }
    set h [open $f]; set t [read $h]; close $h
    if {![regexp {Compared points: (\d+) of (\d+); worst disagreement ([-0-9.]+) dB} $t -> n all w]
            || ![string is double -strict $w]} {
        return [list unmet "$rel has no readable 'Compared points: N of M; worst disagreement X dB' line"]
    }
    if {$n == 0} { return [list unmet "$rel compared no point (of $all)"] }
    package require holif::hand
    set tol $holif::hand::tolerance
    set out [expr {[regexp {Outside tolerance \((\d+) points?\)} $t -> k] ? $k : "?"}]
    if {$w <= $tol + 1e-9} { return [list met "hand model within $tol dB at all $n compared points of $all (worst $w dB)"] }
    return [list unmet "hand model $w dB from simulation, past its $tol dB at $out of $n compared points ($rel)"]
}

# The bench resolves the IRR it judges after extraction: every IRR point's
# floor 20 dB past the limit in every extracted column this run simulated.
proc holif::unmet::check_post_floors {ctx} {
    if {![dict exists $ctx figures]} { return {unknown "no figures in this run"} }
    package require holif::signoff
    set fig [dict get $ctx figures]
    set cols [lmap c [dict keys $fig] { expr {[string match *-post $c] && [dict exists $fig $c tone] ? $c : [continue]} }]
    if {![llength $cols]} { return {unknown "no extracted column simulated"} }
    set root [dict get $ctx root]
    set spec [holif::spec::load [file join $root blocks downconverter spec.tcl]]
    set bad [holif::signoff::floors_short $spec $fig $cols]
    if {![llength $bad]} { return [list met "floors reach 20 dB past the limit in [join $cols {, }]"] }
    set worst [lindex [lsort -real -index end $bad] 0]
    return [list unmet "[llength $bad] IRR points below reach, worst [lrange $worst 0 end-1] at [lindex $worst end] dB"]
}

# A second method beside the transient bench for a figure: a cross-check
# registered in holif::xcheck (issue 15).
proc holif::unmet::check_xcheck {ctx fig} {
    if {[catch {package require holif::xcheck}]} { return {unmet "no cross-check package"} }
    if {$fig in [holif::xcheck::figures]} { return [list met "$fig cross-checked"] }
    return [list unmet "$fig has no cross-check"]
}
foreach fig {gain irr1 irr2 band_select iq iip3 p1db nf current area mc_yield zin ir_em} {
    proc holif::unmet::check_xcheck_$fig {ctx} [list check_xcheck \$ctx $fig]
}
unset fig
