# Bias sanity before any bench: an operating point per column (corner and
# view) reads the supply current and the drain current of every bias
# branch the block's spec names (spec: bias {pin ref supply_min branches}),
# and checks each against its band.  An open or floating reference shows as
# a reference branch far out of band; the sign-off then stops with a message
# that names the pin and the branch, instead of running every bench on a
# dead block.
package require holif::bench
package provide holif::bias 0.1

namespace eval holif::bias {}

# One operating point per corner of a view; returns {jobs meta}.
proc holif::bias::jobs {spec corner args} {
    set opts [dict create tag "" extra {}]
    foreach {k v} $args {
        if {![dict exists $opts $k]} { error "holif: bias jobs has no option '$k'" }
        dict set opts $k $v
    }
    set id $corner[dict get $opts tag]/bias
    set dir [holif::bench::rundir $spec bias $corner[dict get $opts tag]]
    set deck [holif::bench::bias_deck $spec $corner [dict get $opts extra] $dir]
    list [list [list $id $deck]] [dict create $id [dict create bench bias]]
}

# Judge one run: {ivdd_mA x branches {name {uA band ok what}} fails {...} ref_ok 0|1}
# A current the run read that is missing, not a finite number (NaN, an
# infinity, a unit glued on) or not one value is an error naming the branch,
# never a current in or out of band.
proc holif::bias::judge {spec res} {
    package require holif::spec
    set b [dict get $spec bias]
    set out [dict create ivdd_mA [expr {[current $res ivdd "the supply current"] * 1e3}] fails {} ref_ok 1]
    dict for {name d} [dict get $b branches] {
        set ua [expr {[current $res i_$name "branch '$name' ([dict get $d dev])"] * 1e6}]
        lassign [dict get $d band] lo hi
        set ok [expr {$ua >= $lo && $ua <= $hi}]
        dict set out branches $name [dict create uA $ua band [dict get $d band] ok $ok what [dict get $d what] dev [dict get $d dev]]
        if {!$ok} {
            dict lappend out fails [format "%s (%s, %s) %.2f uA outside %s-%s uA" $name [dict get $d what] [dict get $d dev] $ua $lo $hi]
            if {$name eq [dict get $b ref]} { dict set out ref_ok 0 }
        }
    }
    set ma [dict get $out ivdd_mA]
    if {$ma < [dict get $b supply_min]} {
        dict lappend out fails [format "supply current %.3f mA below %s mA" $ma [dict get $b supply_min]]
    }
    return $out
}

# Whether a branch's band holds its currents over the corners (uA, one per
# corner; reports/bias/bias.tcl): the band must cover the least widened by
# 30 % down and the greatest by 30 % up, and stay within 40 % of them.
# Returns {least greatest ok}.
proc holif::bias::band_holds {band ua} {
    set lo [tcl::mathfunc::min {*}$ua]; set hi [tcl::mathfunc::max {*}$ua]
    lassign $band blo bhi
    list $lo $hi [expr {$blo <= 0.7 * $lo + 1e-9 && $bhi >= 1.3 * $hi - 1e-9 && $blo >= 0.6 * $lo && $bhi <= 1.4 * $hi}]
}

# Whether the supply minimum (mA) holds the corners' supply currents: at
# most their least less 30 % (0.01 mA of rounding).  Returns {least ok}.
proc holif::bias::supply_holds {smin ma} {
    set lo [tcl::mathfunc::min {*}$ma]
    list $lo [expr {$smin <= 0.7 * $lo + 0.01}]
}

# One current of a bias run's results (key i_<branch> or ivdd), checked.
proc holif::bias::current {res key what} {
    if {![dict exists $res $key]} { error "holif: bias: the run read no current for $what (no '$key' in its results)" }
    set v [dict get $res $key]
    if {![holif::spec::finite $v]} { error "holif: bias: $what reads '$v' ('$key'), not a number" }
    return $v
}

# The message that stops a sign-off whose reference is dead.
proc holif::bias::stop_message {spec col j} {
    set b [dict get $spec bias]
    set r [dict get $j branches [dict get $b ref]]
    format "bias check at %s: pin %s: the %s (%s) carries %.2f uA against %s uA: the reference current is open or floating, nothing downstream is biased (%d branch(es) out of band, supply %.3f mA)" \
        $col [dict get $b pin] [dict get $r what] [dict get $r dev] [dict get $r uA] [join [dict get $r band] -] \
        [llength [dict get $j fails]] [dict get $j ivdd_mA]
}

# The datasheet's table: branch x column, each current with its verdict.
proc holif::bias::table {spec bias cols} {
    set b [dict get $spec bias]
    set md "| branch | device | band (uA) |"
    foreach c $cols { append md " $c |" }
    append md "\n|---|---|---|[string repeat ---| [llength $cols]]\n"
    dict for {name d} [dict get $b branches] {
        append md "| $name: [dict get $d what] | [dict get $d dev] | [join [dict get $d band] -] |"
        foreach c $cols {
            if {![dict exists $bias $c branches $name]} { append md " - |"; continue }
            set x [dict get $bias $c branches $name]
            append md [format " %.1f%s |" [dict get $x uA] [expr {[dict get $x ok] ? "" : " FAIL"}]]
        }
        append md \n
    }
    append md "| supply current | vdd | > [dict get $b supply_min] mA |"
    foreach c $cols {
        if {![dict exists $bias $c ivdd_mA]} { append md " - |"; continue }
        set ma [dict get $bias $c ivdd_mA]
        append md [format " %.3f mA%s |" $ma [expr {$ma < [dict get $b supply_min] ? " FAIL" : ""}]]
    }
    return "$md\n"
}
