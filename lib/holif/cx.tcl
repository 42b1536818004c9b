# Complex arithmetic on {re im} pairs, for the hand analysis.
package provide holif::cx 0.1

namespace eval holif::cx {
    namespace export *
}

proc holif::cx::c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc holif::cx::polar {mag ang} { list [expr {$mag*cos($ang)}] [expr {$mag*sin($ang)}] }
proc holif::cx::add {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar+$br}] [expr {$ai+$bi}] }
proc holif::cx::sub {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar-$br}] [expr {$ai-$bi}] }
proc holif::cx::mul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}]
}
proc holif::cx::div {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br+$bi*$bi}]
    if {$d == 0.0} { error "holif::cx::div: division by zero" }
    list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}]
}
proc holif::cx::scale {a k} { lassign $a ar ai; list [expr {$ar*$k}] [expr {$ai*$k}] }
proc holif::cx::conj {a} { lassign $a ar ai; list $ar [expr {-$ai}] }
proc holif::cx::abs {a} { lassign $a ar ai; expr {hypot($ar,$ai)} }
proc holif::cx::arg {a} { lassign $a ar ai; expr {atan2($ai,$ar)} }
proc holif::cx::expj {phi} { list [expr {cos($phi)}] [expr {sin($phi)}] }

# Solve A x = b for complex A (list of rows of {re im}) by Gaussian
# elimination with partial pivoting; small nodal problems only.
proc holif::cx::solve {A b} {
    set n [llength $b]
    for {set k 0} {$k < $n} {incr k} {
        set piv $k
        set best [abs [lindex $A $k $k]]
        for {set i [expr {$k+1}]} {$i < $n} {incr i} {
            set m [abs [lindex $A $i $k]]
            if {$m > $best} { set best $m; set piv $i }
        }
        if {$best < 1e-300} { error "holif::cx::solve: singular matrix" }
        if {$piv != $k} {
            set t [lindex $A $k]; lset A $k [lindex $A $piv]; lset A $piv $t
            set t [lindex $b $k]; lset b $k [lindex $b $piv]; lset b $piv $t
        }
        set akk [lindex $A $k $k]
        for {set i [expr {$k+1}]} {$i < $n} {incr i} {
            set f [div [lindex $A $i $k] $akk]
            if {[abs $f] == 0.0} continue
            for {set j $k} {$j < $n} {incr j} {
                lset A $i $j [sub [lindex $A $i $j] [mul $f [lindex $A $k $j]]]
            }
            lset b $i [sub [lindex $b $i] [mul $f [lindex $b $k]]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} {
        set s [lindex $b $i]
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            set s [sub $s [mul [lindex $A $i $j] [lindex $x $j]]]
        }
        lset x $i [div $s [lindex $A $i $i]]
    }
    return $x
}
