# Known structures for the RC extraction bench (flow/testcell/rc_check.tcl),
# drawn in the top cell only, each tens of um from the next so none couples
# to another.  Sizes come from rcbench_sizes.tcl, which rc_check.tcl reads
# too, so the hand values and the drawing share one source.  Pins are labels on the metal at
# each end: the extraction reads the resistance from pin to pin.
#   line:   Metal2 LL x LW                                   pins l_a, l_b
#   chain:  NV+1 alternating Metal2/Metal3 segments of CS um, joined by NV
#           single Via2 cuts                                   pins v_a, v_b
#   snake:  Metal1 meander, NL legs of SL um, pitch SP, width SW  pins m_a, m_b
#   over:   Metal2 line OL x OW centred over a Metal1 plane    pins o_a, o_b, o_g
#   pair:   two Metal2 lines PL x PW, PS apart                 pins p_a, p_b, q_a, q_b
source [file join [file dirname [file normalize [info script]]] rcbench_sizes.tcl]
load $::CELL -force
box values 0 0 0 0
proc pin {name layer x y} {
    box values [holif::lay::g [expr {$x-0.05}]]um [holif::lay::g [expr {$y-0.05}]]um \
        [holif::lay::g [expr {$x+0.05}]]um [holif::lay::g [expr {$y+0.05}]]um
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}
dict with ::RCBENCH {
    # line
    set y 0.0
    holif::lay::rect metal2 0 $y $LL [expr {$y + $LW}]
    pin l_a metal2 [expr {$LW/2}] [expr {$y + $LW/2}]
    pin l_b metal2 [expr {$LL - $LW/2}] [expr {$y + $LW/2}]
    # via chain: segment k runs from x=k*CS to (k+1)*CS (centre to centre),
    # on Metal2 for even k and Metal3 for odd k; a Via2 at every inner joint
    set y 40.0
    set h [expr {$CW/2}]
    for {set k 0} {$k <= $NV} {incr k} {
        set lay [expr {$k % 2 ? "metal3" : "metal2"}]
        holif::lay::rect $lay [expr {$k*$CS - $h}] [expr {$y - $h}] [expr {($k+1)*$CS + $h}] [expr {$y + $h}]
    }
    for {set k 1} {$k <= $NV} {incr k} {
        holif::lay::rect metal2 [expr {$k*$CS - 0.2}] [expr {$y - 0.2}] [expr {$k*$CS + 0.2}] [expr {$y + 0.2}]
        holif::lay::rect metal3 [expr {$k*$CS - 0.2}] [expr {$y - 0.2}] [expr {$k*$CS + 0.2}] [expr {$y + 0.2}]
        holif::lay::sq via2 [expr {$k*$CS}] $y 0.2
    }
    set lastlay [expr {$NV % 2 ? "metal3" : "metal2"}]
    pin v_a metal2 0 $y
    pin v_b $lastlay [expr {($NV+1)*$CS}] $y
    # meander: legs up and down, joined alternately at the top and bottom
    set x0 0.0; set y0 80.0
    set h [expr {$SW/2}]
    for {set k 0} {$k < $NL} {incr k} {
        set x [expr {$x0 + $k*$SP}]
        holif::lay::rect metal1 [expr {$x - $h}] [expr {$y0 - $h}] [expr {$x + $h}] [expr {$y0 + $SL + $h}]
        if {$k < $NL - 1} {
            set yb [expr {$k % 2 ? $y0 : $y0 + $SL}]
            holif::lay::rect metal1 [expr {$x - $h}] [expr {$yb - $h}] [expr {$x + $SP + $h}] [expr {$yb + $h}]
        }
    }
    pin m_a metal1 $x0 $y0
    set xl [expr {$x0 + ($NL-1)*$SP}]
    pin m_b metal1 $xl [expr {($NL-1) % 2 ? $y0 : $y0 + $SL}]
    # line over a plane
    set y0 140.0
    holif::lay::rect metal1 0 $y0 $GW [expr {$y0 + $GH}]
    set xs [expr {($GW - $OL)/2}]; set yc [expr {$y0 + $GH/2}]
    holif::lay::rect metal2 $xs [expr {$yc - $OW/2}] [expr {$xs + $OL}] [expr {$yc + $OW/2}]
    pin o_a metal2 [expr {$xs + $OW/2}] $yc
    pin o_b metal2 [expr {$xs + $OL - $OW/2}] $yc
    pin o_g metal1 1.0 [expr {$y0 + 1.0}]
    # parallel pair
    set y0 200.0
    holif::lay::rect metal2 0 $y0 $PL [expr {$y0 + $PW}]
    set y1 [expr {$y0 + $PW + $PS}]
    holif::lay::rect metal2 0 $y1 $PL [expr {$y1 + $PW}]
    pin p_a metal2 [expr {$PW/2}] [expr {$y0 + $PW/2}]
    pin p_b metal2 [expr {$PL - $PW/2}] [expr {$y0 + $PW/2}]
    pin q_a metal2 [expr {$PW/2}] [expr {$y1 + $PW/2}]
    pin q_b metal2 [expr {$PL - $PW/2}] [expr {$y1 + $PW/2}]
}
