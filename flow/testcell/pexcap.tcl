# Capacitance bench structures for flow/testcell/pex_check.tcl, drawn in the
# top cell only (no devices) so every extracted C comes from these shapes:
#   plate:  one Metal2 plate PW x PH um over bare substrate, far from all else
#   la, lb: two parallel Metal2 lines LL x LW um, LS um apart (edge to edge)
# Sizes come from ::PEXCAP (set by pex_check.tcl) so the hand formula and the
# drawing share one source.
load pexcap -force
box values 0 0 0 0
dict with ::PEXCAP {
    holif::lay::rect metal2 0 0 $PW $PH
    set y0 [expr {$PH + 40.0}]
    holif::lay::rect metal2 0 $y0 $LL [expr {$y0 + $LW}]
    holif::lay::rect metal2 0 [expr {$y0 + $LW + $LS}] $LL [expr {$y0 + 2*$LW + $LS}]
    foreach {n x y} [list plate [expr {$PW/2}] [expr {$PH/2}] \
                          la [expr {$LL/2}] [expr {$y0 + $LW/2}] \
                          lb [expr {$LL/2}] [expr {$y0 + 1.5*$LW + $LS}]] {
        box values [holif::lay::g [expr {$x-0.1}]]um [holif::lay::g [expr {$y-0.1}]]um \
            [holif::lay::g [expr {$x+0.1}]]um [holif::lay::g [expr {$y+0.1}]]um
        label $n FreeSans 0.2 0 0 0 c metal2
        port make
    }
}
