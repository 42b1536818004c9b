# Writes ngspice decks for a block, a bench, a corner and a parameter set.
# A bench is a template benches/<name>.sp with {{KEY}} fields plus its
# parameter table benches/<name>.tcl (defaults; anything else is an error).
# Benches drive the block only through its pins.
package require holif::tools
package require holif::corners
package require holif::spec
package require holif::runner
package provide holif::bench 0.1

namespace eval holif::bench {
    variable pi [expr {acos(-1.0)}]
}

proc holif::bench::dir {} { file join [holif::tools::root] benches }

proc holif::bench::names {} {
    lmap f [lsort [glob -nocomplain -directory [dir] *.sp]] { file rootname [file tail $f] }
}

proc holif::bench::defaults {bench} {
    set f [file join [dir] $bench.tcl]
    if {![file readable $f] || ![file readable [file join [dir] $bench.sp]]} {
        error "holif: unknown bench '$bench' (known: [join [names] {, }])"
    }
    set h [open $f]; set t [read $h]; close $h
    set d {}
    foreach line [split $t \n] { if {![regexp {^\s*#} $line]} { append d $line \n } }
    return [string trim $d]
}

# Merge user parameters over the bench defaults; unknown names are errors.
proc holif::bench::params {bench user} {
    set p [defaults $bench]
    dict for {k v} $user {
        if {![dict exists $p $k]} {
            error "holif: bench '$bench' has no parameter '$k' (known: [join [lsort [dict keys $p]] {, }])"
        }
        dict set p $k $v
    }
    return $p
}

# The block's stated conditions (its spec) that a bench also has as a
# parameter: the spec's value wins over the bench default, a user's over both.
proc holif::bench::conditions {spec bench} {
    set d [defaults $bench]
    dict filter [dict get $spec conditions] script {k v} { dict exists $d $k }
}

# LO source lines: I = cos, Q = g*sin(wt + theta); the errors sit on Q.
# tramp > 0 raises the LO under a raised-cosine envelope over tramp
# seconds.  Why: the operating point is solved with every source at its
# t = 0 value, and a cosine LO starts at its peak, so the I switches of
# every mixer sit fully steered at t = 0 while the Q switches are balanced:
# a differential state that the running LO averages away only through the
# polyphase's slow mode (~90 ns) and the bias network, and whose decay leaks
# into the lowest IF bins.  With the envelope every LO pin starts at 0 V:
# the mixers start balanced.
proc holif::bench::lo_lines {name f a rlo eps_db th_deg {tramp 0}} {
    variable pi
    set g [expr {pow(10.0, $eps_db/20.0)}]
    set aq [expr {$a*$g}]
    set L {}
    if {$tramp > 0} {
        set env [format "(time < %g ? 0.5-0.5*cos(%.9g*time) : 1)" $tramp [expr {$pi/$tramp}]]
        set w [expr {2.0*$pi*$f}]
        foreach {s amp ph} [list ip $a 90 in $a 270 qp $aq $th_deg qn $aq [expr {$th_deg+180.0}]] {
            lappend L [format "B${name}$s ${name}${s}_s 0 V = %s * %.9g*sin(%.12g*time+%.12g)" $env $amp $w [expr {$ph*$pi/180.0}]]
        }
    } else {
        lappend L "V${name}ip ${name}ip_s 0 sin(0 $a $f 0 0 90)"
        lappend L "V${name}in ${name}in_s 0 sin(0 $a $f 0 0 270)"
        lappend L "V${name}qp ${name}qp_s 0 sin(0 $aq $f 0 0 $th_deg)"
        lappend L "V${name}qn ${name}qn_s 0 sin(0 $aq $f 0 0 [expr {$th_deg+180.0}])"
    }
    foreach s {ip in qp qn} { lappend L "R${name}$s ${name}${s}_s ${name}$s $rlo" }
    join $L \n
}

# RF tone sources: one behavioural source per side sums the tones under a
# raised-cosine onset of tramp seconds.  An abrupt start excites the
# polyphase filter's slow mode (every phase's RC in series, near 90 ns),
# whose decay leaks into the image bins; the smooth onset does not.
# tones: list of {freq voc_peak phase_deg}.
proc holif::bench::rf_lines {tones rsrc {noise_na 0} {noise_nt 10e-12} {tramp 50e-9}} {
    variable pi
    set L {}
    if {$noise_na > 0} {
        # Independent white sources, one per source half (each half is a
        # resistor of its own).
        lappend L "Vrfnp rfp_s0 0 dc 0 trnoise($noise_na $noise_nt 0 0)" "Vrfnn rfn_s0 0 dc 0 trnoise($noise_na $noise_nt 0 0)"
    } else {
        lappend L "Vrfnp rfp_s0 0 0" "Vrfnn rfn_s0 0 0"
    }
    set terms {}
    foreach t $tones {
        lassign $t f voc ph
        if {$ph eq ""} { set ph 0 }
        if {$voc == 0} continue
        lappend terms [format "%.9g*sin(%.12g*time+%.9g)" [expr {$voc/2.0}] [expr {2.0*$pi*$f}] [expr {$ph*$pi/180.0}]]
    }
    if {[llength $terms]} {
        set env [format "(time < %g ? 0.5-0.5*cos(%.9g*time) : 1)" $tramp [expr {$pi/$tramp}]]
        set sum [join $terms " + "]
        lappend L "Brfp rfp_s1 rfp_s0 V = $env * ($sum)"
        lappend L "Brfn rfn_s1 rfn_s0 V = -$env * ($sum)"
    } else {
        lappend L "Vrfp rfp_s1 rfp_s0 0" "Vrfn rfn_s1 rfn_s0 0"
    }
    set r [expr {$rsrc/2.0}]
    lappend L "Rsrcp rfp_s1 rfp $r" "Rsrcn rfn_s1 rfn $r"
    join $L \n
}

# Phasor lines: complex amplitude of each named vector at each frequency,
# over the (linearised, coherent) window of npts points from t0 at tstep.
# detrend 0 is the plain rectangular DFT.  detrend d > 0 is a joint least-
# squares fit of the tones (cos and sin at every bin) together with
# Legendre polynomials of order 0..d over the window.  Why: the tone bench
# starts from the LO-at-rest operating point, and a DC offset that differs
# between that point and the LO-running steady state decays through the
# polyphase's slow mode (~90 ns) inside the window; its rectangular DFT
# leaks into the IF bins (about 1/k at k cycles), most into the lowest
# image bins.  On silicon the LO runs continuously, so that decay is a bench
# artefact.  Over 200 ns a ~90 ns exponential is within about 1 % of a
# cubic, so the polynomial absorbs the step while the on-grid tones, which
# the fit models exactly, are returned unbiased.  A fit rather than a
# window: a taper would also spread each tone into its neighbours, and the
# runs read empty bins one grid step from the tones.
# The fit is linear in the data and its design matrix depends only on the
# time grid, so the inverse Gram matrix is computed here once and the deck
# only forms inner products: coefficients = G * mean(x * column).  The
# result is the exact least-squares solution, not an iteration.
# k0: index of the window's first point in the linearised vectors (the
# tone deck keeps every point from t = 0, so the window starts at t0/tstep).
# lpf {L P}: the data vectors were low-passed by P passes of an L-point
# moving average (holif::bench::lpf_lines): their index k holds the average
# ending at time index k + P*L, and each phasor is divided by the filter's
# response at its bin, so it reads as the unfiltered signal's.
proc holif::bench::dft_lines {vecs freqs npts {detrend 0} {t0 0.0} {tstep 0.0} {k0 0} {lpf {}}} {
    if {![string is integer -strict $detrend] || $detrend < 0} {
        error "holif: bench tone: detrend '$detrend' (0 for the plain DFT, or a polynomial order >= 1)"
    }
    if {$detrend == 0} { return [plain_dft_lines $vecs $freqs $npts $k0 $lpf $tstep] }
    lsq_lines $vecs $freqs $npts $detrend $t0 $tstep [model_bins $freqs $npts $tstep] $k0 $lpf
}

# The low-pass before the fit.  The IF outputs carry LO-rate content (LO1
# and LO2 feedthrough and their products, all multiples of the LOs' common
# frequency, 810 MHz here) at levels near the IF tones'.  Over the window
# it is orthogonal to the IF bins but not to the fit's polynomials, which
# hand it on to the bins: a floor of 60-75 dB on the IRR runs (issue 13;
# runs before the low-pass came in with commit 064834a, whose commands were
# not recorded: not repeatable as written).
# A moving average over exactly one period of the common frequency (L
# points of the linearised grid) nulls every multiple of it and takes the
# IF sidebands around them down by about f_IF/810 MHz per pass; two passes
# leave the IF bins' own response at 0.99-0.999, divided out exactly.
# Each pass is a difference of the running sum (ngspice's avg() is the
# running mean), so it costs two vector operations.
proc holif::bench::lpf_lines {vecs len passes n} {
    set L {}
    foreach v $vecs {
        set m $n
        for {set p 0} {$p < $passes} {incr p} {
            lappend L "let cs_$v = avg($v)*(vector($m)+1)"
            lappend L "let $v = (cs_$v\[$len,[expr {$m-1}]\] - cs_$v\[0,[expr {$m-1-$len}]\])/$len"
            set m [expr {$m - $len}]
        }
    }
    return $L
}

# Response of P passes of an L-point moving average (causal, ending at the
# sample) at f: {re im}.
proc holif::bench::lpf_response {f len passes tstep} {
    variable pi
    set hr 1.0; set hi 0.0
    if {$passes == 0} { return [list 1.0 0.0] }
    set x [expr {$pi*$f*$tstep}]
    set mag [expr {abs(sin($x)) < 1e-300 ? 1.0 : sin($len*$x)/($len*sin($x))}]
    set ph [expr {-($len-1)*$x}]
    set r [expr {pow($mag, $passes)}]
    list [expr {$r*cos($passes*$ph)}] [expr {$r*sin($passes*$ph)}]
}

# Lines that divide the phasor (re, im) by the filter's response at f.
proc holif::bench::lpf_correct {f lpf tstep} {
    if {![llength $lpf]} { return {} }
    lassign $lpf len passes
    lassign [lpf_response $f $len $passes $tstep] hr hi
    set d [expr {$hr*$hr + $hi*$hi}]
    # (re + j im) / (hr + j hi) = (re + j im)(hr - j hi) / |h|^2
    list [format "let re2 = (re*(%.17g) + im*(%.17g))" [expr {$hr/$d}] [expr {$hi/$d}]] \
         [format "let im = (im*(%.17g) - re*(%.17g))" [expr {$hr/$d}] [expr {$hi/$d}]] \
         "let re = re2"
}

# Index offset of the filtered data against the time vector.
proc holif::bench::lpf_shift {lpf} {
    if {![llength $lpf]} { return 0 }
    expr {[lindex $lpf 0]*[lindex $lpf 1]}
}

# Tones of the fit: the measured bins (the same frequency written twice,
# 15e6 and 1.5e7, is one column).  Every bin that carries a tone must be
# measured: content on an unmodelled bin is orthogonal to the measured bins
# but not to the polynomials, which would take part of it and hand it on
# (every run therefore measures the bins of all its tones).  Not every bin of the
# grid: the low-order Legendre polynomials lie almost in the span of the
# first harmonics of the window (the even ones to a few 1e-5 of their norm
# with 20 bins), so a full-grid model is ill-conditioned (inverse Gram
# ~1e11) and would tell drift from tone only by the content far above the
# band, LO spurs included.
proc holif::bench::model_bins {freqs npts tstep} {
    set df [expr {1.0/($npts*$tstep)}]
    set out {}
    foreach f [lsort -real $freqs] {
        if {$f < 0.5*$df} { error "holif: bench tone: the least-squares phasor takes no bin at DC ($f Hz): the polynomial holds DC" }
        if {[llength $out] && abs($f - [lindex $out end]) < 1e-6*$df} continue
        lappend out $f
    }
    return $out
}

proc holif::bench::plain_dft_lines {vecs freqs npts {k0 0} {lpf {}} {tstep 0.0}} {
    variable pi
    set L {}
    set last [expr {$k0 + $npts-1}]
    set dk [lpf_shift $lpf]
    lappend L "let tw = time\[$k0,$last\]"
    foreach v $vecs {
        lappend L "let w_$v = $v\[[expr {$k0-$dk}],[expr {$last-$dk}]\]"
    }
    foreach f $freqs {
        set w [expr {2.0*$pi*$f}]
        lappend L "let cw = cos($w*tw)" "let sw = sin($w*tw)"
        foreach v $vecs {
            lappend L "let re = 2*mean(w_$v*cw)" "let im = -2*mean(w_$v*sw)"
            lappend L {*}[lpf_correct $f $lpf $tstep]
            lappend L "echo HOLIF dft_${v}_[format %g $f] \$&re \$&im"
        }
    }
    join $L \n
}

# Basis of the fit on the grid: a list of columns (each a list of npts
# values), cos and sin per frequency, then Legendre P0..Pd of u in [-1, 1]
# (near-orthogonal on a uniform grid, so the Gram matrix stays well
# conditioned at any order the bench uses).
proc holif::bench::lsq_basis {freqs npts order t0 tstep} {
    variable pi
    set cols {}
    foreach f $freqs {
        set w [expr {2.0*$pi*$f}]
        set c {}; set s {}
        for {set n 0} {$n < $npts} {incr n} {
            set t [expr {$t0 + $n*$tstep}]
            lappend c [expr {cos($w*$t)}]; lappend s [expr {sin($w*$t)}]
        }
        lappend cols $c $s
    }
    set u {}
    for {set n 0} {$n < $npts} {incr n} { lappend u [expr {2.0*$n/($npts-1) - 1.0}] }
    set p0 [lrepeat $npts 1.0]
    lappend cols $p0
    set pm $p0; set pk $u
    for {set k 1} {$k <= $order} {incr k} {
        lappend cols $pk
        # (k+1) P(k+1) = (2k+1) u P(k) - k P(k-1)
        set next [lmap x $u a $pk b $pm { expr {((2*$k+1)*$x*$a - $k*$b)/($k+1.0)} }]
        set pm $pk; set pk $next
    }
    return $cols
}

proc holif::bench::mean_dot {a b} {
    set s 0.0
    foreach x $a y $b { set s [expr {$s + $x*$y}] }
    expr {$s/[llength $a]}
}

# Inverse of a square matrix (list of rows), Gauss-Jordan with partial
# pivoting; a singular basis (e.g. a bin at DC with a polynomial) is an error.
proc holif::bench::invert {m} {
    set n [llength $m]
    set a {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $m $i]
        for {set j 0} {$j < $n} {incr j} { lappend row [expr {$i == $j ? 1.0 : 0.0}] }
        lappend a $row
    }
    set scale 0.0
    foreach r $m { foreach x $r { set scale [expr {max($scale, abs($x))}] } }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r $c} {$r < $n} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $p $c])} { set p $r }
        }
        if {abs([lindex $a $p $c]) <= 1e-12*$scale} { error "holif: least-squares basis is singular (a bin at DC or repeated?)" }
        if {$p != $c} {
            set t [lindex $a $p]; lset a $p [lindex $a $c]; lset a $c $t
        }
        set piv [lindex $a $c $c]
        lset a $c [lmap x [lindex $a $c] { expr {$x/$piv} }]
        set rc [lindex $a $c]
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set k [lindex $a $r $c]
            if {$k == 0.0} continue
            lset a $r [lmap x [lindex $a $r] y $rc { expr {$x - $k*$y} }]
        }
    }
    lmap r $a { lrange $r $n end }
}

# Rows of the inverse Gram matrix that give the tone coefficients; cached,
# since every deck of a plan shares its grid and bins.
proc holif::bench::lsq_gain {freqs npts order t0 tstep} {
    variable lsq_cache
    set key [list $freqs $npts $order $t0 $tstep]
    if {[info exists lsq_cache($key)]} { return $lsq_cache($key) }
    set cols [lsq_basis $freqs $npts $order $t0 $tstep]
    set gram {}
    set n [llength $cols]
    for {set i 0} {$i < $n} {incr i} { lappend gram [lrepeat $n 0.0] }
    for {set i 0} {$i < $n} {incr i} {
        for {set j $i} {$j < $n} {incr j} {
            set g [mean_dot [lindex $cols $i] [lindex $cols $j]]
            lset gram $i $j $g; lset gram $j $i $g
        }
    }
    set lsq_cache($key) [lrange [invert $gram] 0 [expr {2*[llength $freqs]-1}]]
}

# Least-squares phasors in ngspice: the basis columns from the window's own
# time vector, their inner products with the data, then the precomputed
# rows.  Phasor convention as the plain DFT: x = re cos(wt) - im sin(wt).
proc holif::bench::lsq_lines {vecs freqs npts order t0 tstep model {k0 0} {lpf {}}} {
    variable pi
    if {$tstep <= 0} { error "holif: bench tone: the least-squares phasor needs the window's time step" }
    set G [lsq_gain $model $npts $order $t0 $tstep]
    set df [expr {1.0/($npts*$tstep)}]
    set kl [expr {$k0 + $npts-1}]
    set last [expr {$npts-1}]
    set dk [lpf_shift $lpf]
    set L {}
    lappend L "let tw = time\[$k0,$kl\]"
    foreach v $vecs { lappend L "let w_$v = $v\[[expr {$k0-$dk}],[expr {$kl-$dk}]\]" }
    set names {}
    set k 0
    foreach f $model {
        set w [expr {2.0*$pi*$f}]
        lappend L "let b$k = cos($w*tw)"; lappend names b$k; incr k
        lappend L "let b$k = sin($w*tw)"; lappend names b$k; incr k
    }
    lappend L "let lu = 2*(tw - tw\[0\])/(tw\[$last\] - tw\[0\]) - 1"
    lappend L "let b$k = 0*lu + 1"; lappend names b$k; set km $k; incr k
    lappend L "let b$k = lu"; lappend names b$k; set kp $k; incr k
    for {set j 1} {$j < $order} {incr j} {
        lappend L [format "let b%d = (%d*lu*b%d - %d*b%d)/%d" $k [expr {2*$j+1}] $kp $j $km [expr {$j+1}]]
        lappend names b$k; set km $kp; set kp $k; incr k
    }
    foreach v $vecs {
        foreach b $names { lappend L "let c_${v}_$b = mean(w_$v*$b)" }
        foreach f $freqs {
            set i [model_index $model $f $df]
            lappend L {*}[combo re $v $names [lindex $G [expr {2*$i}]] 1.0]
            lappend L {*}[combo im $v $names [lindex $G [expr {2*$i+1}]] -1.0]
            lappend L {*}[lpf_correct $f $lpf $tstep]
            lappend L "echo HOLIF dft_${v}_[format %g $f] \$&re \$&im"
        }
    }
    join $L \n
}

proc holif::bench::model_index {model f df} {
    set i 0
    foreach m $model {
        if {abs($m - $f) < 1e-6*$df} { return $i }
        incr i
    }
    error "holif: bin $f Hz is not in the least-squares model"
}

# target = sign * sum(row_k * c_k), a few terms a line to keep lines short.
proc holif::bench::combo {target v names row sign} {
    set L [list "let $target = 0"]
    set terms {}
    foreach b $names g $row {
        lappend terms [format "(%.17g)*c_${v}_$b" [expr {$sign*$g}]]
        if {[llength $terms] == 6} { lappend L "let $target = $target + [join $terms { + }]"; set terms {} }
    }
    if {[llength $terms]} { lappend L "let $target = $target + [join $terms { + }]" }
    return $L
}

proc holif::bench::fill {template map} {
    set h [open $template]; set t [read $h]; close $h
    set m {}
    dict for {k v} $map { lappend m "{{$k}}" $v }
    set out [string map $m $t]
    if {[regexp {\{\{([A-Z0-9_]+)\}\}} $out -> miss]} {
        error "holif: bench template '$template' field '$miss' has no value"
    }
    return $out
}

# Common map entries: models for the corner, the block, supply, temperature.
proc holif::bench::common {spec corner mismatch} {
    set c [holif::corners::get $corner]
    set net [file join [dict get $spec dir] [dict get $spec netlist]]
    if {![file readable $net]} { error "holif: netlist '$net' of block '[dict get $spec block]' is missing" }
    set view [expr {[dict exists $spec view] ? [dict get $spec view] : "schematic"}]
    check_netlist $net [dict get $spec subckt] [dict keys [dict get $spec pins]] [expr {$view eq "extracted"}]
    dict create \
        LIBS [holif::corners::libs $corner $mismatch] \
        NETLIST $net \
        SUBCKT [dict get $spec subckt] \
        PINS [pin_nodes $spec] \
        TEMP [dict get $c temp] \
        VDD [dict get $c vdd] \
        CORNER $corner
}

# The band-select pins (s1, s2) for a band: (H, L) for low, (L, H) for high.
proc holif::bench::band_switch {band vdd bench} {
    switch -- $band {
        low  { return [list $vdd 0] }
        high { return [list 0 $vdd] }
        default { error "holif: bench $bench: band '$band' (low or high)" }
    }
}

# Bench nodes for the block's pins, in port order: the ground pin is the
# bench's node 0, every other pin a node of its own name.
proc holif::bench::pin_nodes {spec} {
    set out {}
    dict for {p d} [dict get $spec pins] {
        lappend out [expr {[dict get $d type] eq "ground" ? 0 : $p}]
    }
    return $out
}

# A malformed netlist is caught here, before ngspice prints a page of noise.
proc holif::bench::check_netlist {net subckt pins {parasitics 0}} {
    set h [open $net]; set t [read $h]; close $h
    # Join continuation lines.
    regsub -all {\n\+} $t " " t
    if {![regexp -line -nocase "^\\.subckt\\s+$subckt\\s+(.*)\$" $t -> ports]} {
        error "holif: netlist '$net' has no '.subckt $subckt'"
    }
    set ports [lmap p $ports { if {[string match *=* $p]} continue; string tolower $p }]
    if {$ports ne [string tolower $pins]} {
        error "holif: netlist '$net': subckt $subckt ports '$ports' differ from the spec's pins '$pins'"
    }
    set opens [regexp -all -line -nocase {^\s*\.subckt\s} $t]
    set ends [regexp -all -line -nocase {^\s*\.ends\M} $t]
    if {$opens != $ends} { error "holif: netlist '$net' is malformed: $opens .subckt against $ends .ends" }
    # Every element of a signed-off block is a kit device or a subcircuit
    # (X...); any other element letter is an ideal R, C, L, source or switch.
    foreach line [split $t \n] {
        if {[regexp {^\s*$} $line] || [regexp {^\s*[*.+;]} $line]} continue
        # An extracted view also carries the extractor's parasitic R and C.
        if {$parasitics && [regexp -nocase {^\s*[rc]} $line]} continue
        if {![regexp -nocase {^\s*x} $line]} {
            error "holif: netlist '$net' holds an ideal element inside the block: '[string trim $line]'"
        }
    }
}

proc holif::bench::write {path text} {
    file mkdir [file dirname $path]
    set h [open $path w]; puts -nonewline $h $text; close $h
    return $path
}

# Build-folder location for a run.  Each invocation of the kit gets its own
# folder (time and process id), so two sign-offs running at once never
# share a deck or a log.
proc holif::bench::rundir {spec args} {
    variable invocation
    if {![info exists invocation]} {
        set invocation [clock format [clock seconds] -format %Y%m%d-%H%M%S]-[pid]
    }
    file join [holif::tools::root] build [dict get $spec block] runs $invocation {*}$args
}

# The bound of a transient (holif::runner::check_bound): accepted time
# points allowed, bound_factor times the count the maximum step sets.  A
# tone run takes about 1.0 times that count (a two-tone run at slow: 28 005
# points for 280 ns at 10 ps), so a run past it is stuck in small steps.
namespace eval holif::bench { variable bound_factor 4 }
proc holif::bench::bound {tstop tmax} {
    variable bound_factor
    expr {int(ceil($bound_factor*$tstop/$tmax)) + 1000}
}

# The linearised grid and the low-pass of a tone run: {tstep lpf}.  With
# lpf > 0 passes the step is one lpf_len-th of the period of the LOs'
# common frequency (their greatest common divisor), so the moving average
# spans exactly one such period; a tstep given as a number must fit that.
# lpf 0 keeps tstep as given and no filter ({}).
proc holif::bench::grid {p} {
    set passes [dict get $p lpf]
    set ts [dict get $p tstep]
    if {![string is integer -strict $passes] || $passes < 0} { error "holif: bench tone: lpf '$passes' (0, or a number of passes)" }
    if {$passes == 0} {
        if {$ts eq "auto"} { error "holif: bench tone: tstep auto needs the low-pass (lpf > 0)" }
        return [list $ts {}]
    }
    set g [gcd [expr {wide(round([dict get $p flo1]))}] [expr {wide(round([dict get $p flo2]))}]]
    set len [dict get $p lpf_len]
    if {$ts ne "auto"} {
        set len [expr {1.0/($g*$ts)}]
        if {abs($len - round($len)) > 1e-6} { error "holif: bench tone: tstep $ts is not a whole fraction of the LOs' common period (1/$g s)" }
        set len [expr {int(round($len))}]
    }
    list [expr {1.0/($g*$len)}] [list $len $passes]
}
proc holif::bench::gcd {a b} {
    while {$b} { lassign [list $b [expr {$a % $b}]] a b }
    return $a
}

# The "tone" bench: returns the deck path written under dir.
proc holif::bench::tone_deck {spec corner user dir} {
    set p [params tone [dict merge [conditions $spec tone] $user]]
    set map [common $spec $corner [dict get $p mismatch]]
    set vdd [dict get $map VDD]
    lassign [band_switch [dict get $p band] $vdd tone] s1 s2
    set lo1ph [dict get $p lo1_ph]
    set twin [dict get $p twin]
    lassign [grid $p] tstep lpf
    set npts [expr {int(round($twin/$tstep))}]
    # Coherence: every tone and bin must fit a whole number of periods.
    foreach f [concat [lmap t [dict get $p tones] {lindex $t 0}] [dict get $p meas]] {
        set cyc [expr {$f*$twin}]
        if {abs($cyc - round($cyc)) > 1e-6} {
            error "holif: bench tone: $f Hz is not on the window's grid ([expr {1.0/$twin}] Hz)"
        }
    }
    foreach f [list [dict get $p flo1] [dict get $p flo2]] {
        set cyc [expr {$f*$twin}]
        if {abs($cyc - round($cyc)) > 1e-6} { error "holif: bench tone: LO $f Hz is not on the window's grid" }
    }
    if {[llength [dict get $p meas]] == 0} { error "holif: bench tone: no measurement bins (meas)" }
    set seed [dict get $p seed]
    set seedline ""
    if {[dict get $p mismatch]} {
        if {$seed <= 0} { error "holif: bench tone: mismatch needs a seed > 0" }
        set seedline "setseed $seed\nreset"
    } elseif {[dict get $p src_noise] > 0} {
        # trnoise draws: the runner runs the deck as process $seed (see
        # holif::runner::trnoise_seed)
        if {$seed < 2} { error "holif: bench tone: source noise (trnoise) needs a seed >= 2" }
        set seedline "setseed $seed"
    }
    set a1 [expr {[dict get $p alo]*pow(10.0, [dict get $p lo1_amp_db]/20.0)}]
    set a2 [expr {[dict get $p alo]*pow(10.0, [dict get $p lo2_amp_db]/20.0)}]
    set tlo [dict get $p tramp_lo]
    if {$tlo > 0 && $tlo >= [dict get $p tsettle]} { error "holif: bench tone: tramp_lo must end before the settling time" }
    set lo [lo_lines lo1 [dict get $p flo1] $a1 [dict get $p rlo] [dict get $p lo1_eps] $lo1ph $tlo]
    append lo \n [lo_lines lo2 [dict get $p flo2] $a2 [dict get $p rlo] [dict get $p lo2_eps] [dict get $p lo2_ph] $tlo]
    dict set map TITLE [dict get $p title]
    dict set map IREF [dict get $p iref]
    dict set map VS1 $s1
    dict set map VS2 $s2
    dict set map RSRC [dict get $p rsrc]
    dict set map RLO [dict get $p rlo]
    # Source noise for the SSB NF bench: each 50 ohm half gets its own
    # 4kTR at 290 K, scaled by src_noise (power scale) to sit far above the
    # simulator's floor; the NF code divides the scale back out.
    set na 0
    if {[dict get $p src_noise] > 0} {
        set e2 [expr {4.0*1.380649e-23*290.0*[dict get $p rsrc]/2.0*[dict get $p src_noise]}]
        set na [expr {sqrt($e2/(2.0*[dict get $p noise_nt]))}]
    }
    if {[dict get $p tramp] >= [dict get $p tsettle]} { error "holif: bench tone: tramp must end before the settling time" }
    dict set map RF_SOURCES [rf_lines [dict get $p tones] [dict get $p rsrc] $na [dict get $p noise_nt] [dict get $p tramp]]
    dict set map LO_SOURCES $lo
    dict set map CLOAD [dict get $p cload]
    dict set map SEED $seedline
    set tstop [expr {[dict get $p tsettle] + $twin}]
    set k0 [expr {int(round([dict get $p tsettle]/$tstep))}]
    if {abs($k0*$tstep - [dict get $p tsettle]) > 1e-6*$tstep} { error "holif: bench tone: tsettle is not a whole number of tstep" }
    dict set map TSTEP $tstep
    dict set map TSETTLE [dict get $p tsettle]
    dict set map TWIN $twin
    dict set map TSTOP $tstop
    dict set map TMAX [dict get $p tmax]
    dict set map RELTOL [dict get $p reltol]
    # ngspice's default solver unless asked: KLU runs the unreduced RC view
    # of reports/rcx/reduction.tcl several times faster (its factorisation
    # dominates there); on the reduced view it warns of a singular pivot in
    # the operating point, recovered by gmin stepping, which the runner
    # counts as a failure
    switch -- [dict get $p solver] {
        klu { dict set map SOLVER klu }
        sparse { dict set map SOLVER "" }
        default { error "holif: bench tone: solver '[dict get $p solver]' (sparse or klu)" }
    }
    dict set map MAXPTS [bound $tstop [dict get $p tmax]]
    dict set map K0 $k0
    dict set map KLAST [expr {$k0 + $npts-1}]
    # The RF voltage at the block's pins, at each tone: the gain's reference
    # (plain DFT of the unfiltered pin voltage; the tones are on the grid).
    set rff [lsort -real -unique [lmap t [dict get $p tones] {expr {[lindex $t 1] == 0 ? [continue] : [lindex $t 0]}}]]
    dict set map PIN [expr {[llength $rff] ? [plain_dft_lines vrf $rff $npts $k0 {} $tstep] : "* no RF tones"}]
    set nlin [expr {int(round($tstop/$tstep)) + 1}]
    dict set map LPF [expr {[llength $lpf] ? [join [lpf_lines {vi vq} {*}$lpf $nlin] \n] : "* no low-pass (lpf 0)"}]
    if {[llength $lpf] && $k0 < [lpf_shift $lpf]} { error "holif: bench tone: the settle ([dict get $p tsettle] s) is shorter than the low-pass's memory" }
    dict set map NLIN $nlin
    dict set map DFT [dft_lines {vi vq} [dict get $p meas] $npts [dict get $p detrend] [dict get $p tsettle] $tstep $k0 $lpf]
    dict set map WAVE [expr {[dict get $p wave] ? "wrdata wave.txt vi vq" : ""}]
    set deck [file join $dir tone.sp]
    holif::runner::prepare $dir
    write $deck [fill [file join [dir] tone.sp] $map]
}

# The "noise_static" bench: LO pins at the DC levels of one instant.
# The DC operating point with a probe per bias branch of the block's spec
# (bias {branches {name {dev PATH ...}}}): HOLIF i_<name> is the drain
# current of the device at PATH (xbias.xmnref: instance XMNREF of XBIAS),
# positive into the drain for an nmos and out of it for a pmos.
proc holif::bench::bias_deck {spec corner user dir} {
    set p [params bias [dict merge [conditions $spec bias] $user]]
    set map [common $spec $corner [dict get $p mismatch]]
    set vdd [dict get $map VDD]
    lassign [band_switch [dict get $p band] $vdd bias] s1 s2
    dict set map IREF_SOURCE "Iiref vdd iref [dict get $p iref]"
    set L {}
    foreach lo {lo1 lo2} { foreach x {ip in qp qn} { lappend L "V$lo$x $lo$x 0 0" } }
    set probes {}
    if {![dict exists $spec bias branches]} { error "holif: bench bias: block [dict get $spec block] states no bias branches" }
    dict for {name b} [dict get $spec bias branches] {
        set dev [string tolower [dict get $b dev]]
        set model [expr {[dict get $b type] eq "pmos" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        lappend probes "let i_$name = abs(@n.xdut.$dev.n$model\[ids\])" "echo HOLIF i_$name \$&i_$name"
    }
    dict set map TITLE [dict get $p title]
    dict set map VS1 $s1
    dict set map VS2 $s2
    dict set map LO_SOURCES [join $L \n]
    dict set map PROBES [join $probes \n]
    set deck [file join $dir bias.sp]
    holif::runner::prepare $dir
    write $deck [fill [file join [dir] bias.sp] $map]
}

proc holif::bench::noise_static_deck {spec corner user dir} {
    set p [params noise_static [dict merge [conditions $spec noise_static] $user]]
    set map [common $spec $corner [dict get $p mismatch]]
    set vdd [dict get $map VDD]
    lassign [band_switch [dict get $p band] $vdd noise_static] s1 s2
    variable pi
    set ph [expr {[dict get $p lo_phase]*$pi/180.0}]
    set a [dict get $p alo]
    set L {}
    foreach lo {lo1 lo2} {
        set vi [expr {$a*cos($ph)}]; set vq [expr {$a*sin($ph)}]
        foreach {pin v} [list ip $vi in [expr {-$vi}] qp $vq qn [expr {-$vq}]] {
            lappend L "V$lo$pin $lo${pin}_s 0 dc $v" "R$lo$pin $lo${pin}_s $lo$pin [dict get $p rlo] noisy=0"
        }
    }
    set seedline ""
    if {[dict get $p mismatch]} { set seedline "setseed [dict get $p seed]\nreset" }
    dict set map TITLE [dict get $p title]
    dict set map LO_PHASE [dict get $p lo_phase]
    dict set map IREF [dict get $p iref]
    dict set map VS1 $s1
    dict set map VS2 $s2
    dict set map RHALF [expr {[dict get $p rsrc]/2.0}]
    dict set map LO_SOURCES [join $L \n]
    dict set map CLOAD [dict get $p cload]
    dict set map NF_POINTS [dict get $p nf_points]
    dict set map F_LO [dict get $p f_lo]
    dict set map F_HI [dict get $p f_hi]
    set deck [file join $dir noise_static.sp]
    holif::runner::prepare $dir
    write $deck [fill [file join [dir] noise_static.sp] $map]
}
