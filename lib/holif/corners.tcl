# The corner set, in one place.  A corner names the model sections, the
# supply and the temperature; benches take a corner by name.
package provide holif::corners 0.1

namespace eval holif::corners {
    # slow: slow MOS, the RC corner that raises R and C (lower IF poles),
    # low supply, hot.  fast: the opposite.  Resistor/capacitor "wcs"/"bcs"
    # are the kit's worst/best-case sections; which way they move the poles
    # is checked by the tests against the kit's models, not assumed here.
    variable set {
        typ   {mos mos_tt res res_typ cap cap_typ vdd 1.2  temp 27  short 1}
        slow  {mos mos_ss res res_wcs cap cap_wcs vdd 1.08 temp 85  short 1}
        fast  {mos mos_ff res res_bcs cap cap_bcs vdd 1.32 temp -40 short 1}
        sf    {mos mos_sf res res_typ cap cap_typ vdd 1.2  temp 27  short 0}
        fs    {mos mos_fs res res_typ cap cap_typ vdd 1.2  temp 27  short 0}
        typ_hot  {mos mos_tt res res_typ cap cap_typ vdd 1.2 temp 85  short 0}
        typ_cold {mos mos_tt res res_typ cap cap_typ vdd 1.2 temp -40 short 0}
    }
}

proc holif::corners::names {{form full}} {
    variable set
    set out {}
    dict for {n c} $set {
        if {$form eq "full" || [dict get $c short]} { lappend out $n }
    }
    return $out
}

proc holif::corners::get {name} {
    variable set
    if {![dict exists $set $name]} {
        error "holif: unknown corner '$name' (known: [join [dict keys $set] {, }])"
    }
    dict get $set $name
}

# The model-library lines for a corner; mismatch adds the kit's *_mismatch
# sections (which draw agauss values on every reset).
proc holif::corners::libs {name {mismatch 0}} {
    set c [get $name]
    set sfx [expr {$mismatch ? "_mismatch" : ""}]
    set lines {}
    lappend lines ".lib cornerMOSlv.lib [dict get $c mos]$sfx"
    # Resistor and capacitor mismatch sections exist only as *_mismatch of
    # each corner; the same suffix applies.
    lappend lines ".lib cornerRES.lib [dict get $c res]$sfx"
    lappend lines ".lib cornerCAP.lib [dict get $c cap]$sfx"
    join $lines \n
}
