# HOLIF layout library, sourced inside Magic (batch).
#
# One style for every cell, leaf or hierarchical: the parts sit in one row,
# each part offers "terminals" (a point where Metal3 may start), a straight
# Metal3 riser goes up from every terminal to a Metal2 track owned by its net,
# and every port gets a riser from its track to the top edge of the cell.
# A parent treats a child's port risers exactly like device terminals, so the
# same router works at every level and no two layers ever have to cross in
# the same plane. Area is cheap here (the budget is 1 mm2), so the row+channel
# style trades area for routing that is correct by construction.

namespace eval holif::lay {
    variable G 0.005        ;# manufacturing grid, um
    variable cells          ;# cellname -> dict {bbox {x1 y1 x2 y2} pins {name {x y} ...}}
    array set cells {}
    variable TRACK_PITCH 0.6
    # pitch next to a signal track or spine (its neighbours are vss shields):
    # the gap sets the signal's capacitance to ground, which loads the LO/RF
    variable SIG_PITCH 1.5
    variable TRACK_W 0.3
    variable RISER_W 0.2
    variable GAP 1.0        ;# space between part footprints (wells, rings)
    variable ROW_GAP 2.0    ;# space between a row's channel and the next row
    # rows are built far away, then moved into place once their height is known
    variable PARK 20000.0
    variable YOFF 0.0       ;# y of the row being built; rect adds it
    variable CUR ""         ;# cell being built
    # edgepins(cell): ports pinned at the top edge right above their own
    # first terminal instead of through a spine in the port column at the
    # right; by default every signal port whose terminals are all in the top
    # row. For the block's RF and LO inputs the track to a far spine was
    # wiring on the source side: 140-220 fF per pin, and unequal for LO1 I
    # and Q (3.6 deg of LO1 phase error after extraction; the layout before
    # commit 6081a8f read by an uncommitted probe, not repeatable); inside the cells
    # it ran every output past the rest of the cell.
    variable edgepins
    array set edgepins {}
    # pinat(cell): dict port -> instance whose terminal carries the edge pin
    variable pinat
    array set pinat {}
    # groups(cell): lists of instances drawn alike (I and Q paths)
    variable groups
    array set groups {}
}

proc holif::lay::g {v} {
    variable G
    return [format %.3f [expr {round($v / $G) * $G}]]
}

# Paint a rectangle given in um (any corner order).
proc holif::lay::rect {layer x1 y1 x2 y2} {
    variable YOFF
    set y1 [expr {$y1 + $YOFF}]; set y2 [expr {$y2 + $YOFF}]
    set xa [g [expr {min($x1,$x2)}]]; set xb [g [expr {max($x1,$x2)}]]
    set ya [g [expr {min($y1,$y2)}]]; set yb [g [expr {max($y1,$y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Square centred at (x, y), side s.
proc holif::lay::sq {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# via1 then via2 side by side: Magic keeps one contact type per plane in a
# cell, so a via1 and a via2 on the same spot would overwrite each other.
# Returns the point where the Metal3 riser starts.
proc holif::lay::m1_to_m3 {x y} {
    sq metal1 $x $y 0.3
    sq via1 $x $y 0.2
    rect metal2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.6}]
    sq via2 $x [expr {$y+0.4}] 0.2
    return [list $x [expr {$y+0.4}]]
}

# Parse a SPICE netlist into ::holif::lay::subckt(name) = {ports insts}
# insts: list of {name nodes model params(dict)}.
proc holif::lay::read_netlist {file} {
    variable subckt
    array unset subckt
    set fh [open $file]; set txt [read $fh]; close $fh
    # join continuation lines
    regsub -all {\n\+} $txt { } txt
    set cur ""
    foreach line [split $txt \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set line [string tolower $line]
        set tok [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $tok 0] {
            .subckt { set cur [lindex $tok 1]; set subckt($cur) [list [lrange $tok 2 end] {}] }
            .ends   { set cur "" }
            x* {
                if {$cur eq ""} continue
                set nodes {}; set params {}; set model ""
                foreach t [lrange $tok 1 end] {
                    if {[string first = $t] > 0} {
                        lassign [split $t =] k v
                        dict set params $k [spice_num $v]
                    } else { lappend nodes $t }
                }
                set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
                lassign $subckt($cur) p i
                lappend i [list [lindex $tok 0] $nodes $model $params]
                set subckt($cur) [list $p $i]
            }
        }
    }
}

# SPICE number to um-scaled float for geometry (w=4u -> 4, ng=2 -> 2).
proc holif::lay::spice_num {v} {
    if {[regexp {^([-+0-9.eE]+)u$} $v -> n]} { return [expr {double($n)}] }
    if {[regexp {^([-+0-9.eE]+)n$} $v -> n]} { return [expr {$n / 1000.0}] }
    if {[regexp {^([-+0-9.eE]+)$} $v -> n]} {
        # bare numbers: sizes in metres become um, counts stay
        if {$n < 1e-3 && $n > 0} { return [expr {$n * 1e6}] }
        return $n
    }
    return $v
}

# Place one generator device; returns part dict {x1 x2 top terms {{net x y}...}}
# placed so its footprint starts at x0 and its centre is at y = 0.
proc holif::lay::place_device {inst nodes model params x0} {
    variable GAP
    set nm [string range $inst 1 end]
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            set wt [dict get $params w]; set l [dict get $params l]
            set nf [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
            set wf [g [expr {$wt / $nf}]]
            box values 0 0 0 0
            # via coverage below 100 %: at l=0.5 the full-length source/drain
            # Metal2 stubs come 0.15 um from the gate bar (M2.b)
            magic::gencell sg13g2::$model $nm w $wf l $l nf $nf guard 1 conn_gates 1 viasrc 70 viadrn 70
            select cell $nm
            lassign [box values] bx1 by1 bx2 by2
            set hw [expr {($bx2-$bx1)/2.0}]; set hh [expr {($by2-$by1)/2.0}]
            set rx [expr {$hw - 0.46}]      ;# guard-ring centre line
            set p  [expr {$l + 0.38}]       ;# source/drain contact pitch
            if {abs($rx - ($nf/2.0*$p + 0.51)) > 0.003} {
                error "$inst: generator geometry changed (ring $rx, pitch $p)"
            }
            # footprint: well edge on the left, gate tap riser on the right
            set xg [expr {$rx + 0.6}]
            set left $hw; set right [expr {$xg + 0.25}]
            set cx [g [expr {$x0 + $left}]]
            move to [g [expr {$cx - $hw}]]um [g [expr {$::holif::lay::YOFF - $hh}]]um
            lassign $nodes d gn s b
            set terms {}
            set strap [expr {$nf >= 2 && $wf >= 1.5}]
            set dterm {}; set sterm {}
            for {set k 0} {$k <= $nf} {incr k} {
                set x [expr {$cx + ($k - $nf/2.0) * $p}]
                set isd [expr {$k % 2 == 0}]
                if {!$strap} {
                    # generator's full_metal stub already carries via1/metal2
                    sq via2 $x 0 0.2
                    lappend terms [list [expr {$isd ? $d : $s}] $x 0]
                    continue
                }
                # Fingers strapped on Metal4 inside the device, drains above
                # the centre line and sources below, and one Metal3 riser per
                # net: a riser per finger put neighbouring drain and source
                # risers side by side at the contact pitch all the way up to
                # the channel (15-30 fF drain-source coupling per switch
                # pair after extraction; the layout before commit 0624fcc
                # read by an uncommitted probe, not repeatable).  via2 and via3 sit apart on the
                # finger: Magic keeps one contact type per spot.
                set sg [expr {$isd ? 1.0 : -1.0}]
                set y2 [expr {$sg*0.3}]; set y3 [expr {$sg*0.75}]
                sq via2 $x $y2 0.2
                # 0.26 wide for Metal3 min area (M3.d), 0.05 endcaps (M3.c1)
                rect metal3 [expr {$x-0.13}] [expr {$y2-$sg*0.15}] [expr {$x+0.13}] [expr {$y3+$sg*0.15}]
                sq via3 $x $y3 0.2
                if {$isd} { lappend dterm $x } else { lappend sterm $x }
            }
            if {$strap} {
                foreach xs [list $dterm $sterm] sg {1.0 -1.0} net [list $d $s] {
                    set y3 [expr {$sg*0.75}]
                    # at least 0.6 long: one finger alone is below M4 min area
                    set xa [expr {min([lindex $xs 0]-0.15, [lindex $xs end]-0.3)}]
                    set xb [expr {max([lindex $xs end]+0.15, [lindex $xs 0]+0.3)}]
                    rect metal4 $xa [expr {$y3-0.15}] $xb [expr {$y3+0.15}]
                    # the riser leaves from the middle finger of the net
                    set xm [lindex $xs [expr {[llength $xs]/2}]]
                    lappend terms [list $net $xm [expr {$y3 - 0.25*$sg}]]
                }
            }
            # gate: extend the top gate bar (Metal2) past the ring
            set yg [expr {$wf/2.0 + 0.22}]
            set xe [expr {$cx + $nf/2.0*$p}]
            rect metal2 [expr {$xe - 0.1}] [expr {$yg-0.1}] [expr {$cx+$xg+0.15}] [expr {$yg+0.1}]
            sq metal2 [expr {$cx+$xg}] $yg 0.3
            # same strap on the bottom bar: alone it is below M2 min area at nf=1
            rect metal2 [expr {$xe - 0.1}] [expr {-$yg-0.1}] [expr {$cx+$xg+0.15}] [expr {-$yg+0.1}]
            sq via2 [expr {$cx+$xg}] $yg 0.2
            lappend terms [list $gn [expr {$cx+$xg}] $yg]
            # bulk: on the left side of the guard ring
            set t [m1_to_m3 [expr {$cx - $rx}] 0]
            lappend terms [list $b {*}$t]
            return [list x1 $x0 x2 [expr {$cx + $right}] top $hh bot [expr {-$hh}] terms $terms]
        }
        rppd {
            set w [dict get $params w]; set l [dict get $params l]
            box values 0 0 0 0
            magic::gencell sg13g2::rppd $nm w $w l $l guard 1
            select cell $nm
            # lie it down so both heads can rise straight up
            rotate 90
            lassign [box values] bx1 by1 bx2 by2
            set hw [expr {($bx2-$bx1)/2.0}]; set hh [expr {($by2-$by1)/2.0}]
            set cx [g [expr {$x0 + $hw}]]
            move to [g [expr {$cx - $hw}]]um [g [expr {$::holif::lay::YOFF - $hh}]]um
            set tc [expr {$l/2.0 + 0.24}]    ;# head contact centre
            set ry [expr {$hh - 0.46}]       ;# guard-ring centre line
            lassign $nodes a bnode sub
            set terms {}
            foreach sgn {-1 1} net [list $a $bnode] {
                set x [expr {$cx + $sgn*$tc}]
                # larger pads: the generator's Metal2 head is below M2 min
                # area and its Metal1 does not enclose the contact bar (CntB.h1)
                rect metal1 [expr {$x-0.27}] [expr {-$w/2.0+0.02}] [expr {$x+0.27}] [expr {$w/2.0-0.02}]
                rect metal2 [expr {$x-0.2}] [expr {-max(0.2,$w/2.0-0.07)}] [expr {$x+0.2}] [expr {max(0.2,$w/2.0-0.07)}]
                sq via2 $x 0 0.2
                lappend terms [list $net $x 0]
            }
            set t [m1_to_m3 $cx $ry]
            lappend terms [list $sub {*}$t]
            return [list x1 $x0 x2 [expr {$cx + $hw}] top $hh bot [expr {-$hh}] terms $terms]
        }
        cap_cmim {
            set w [dict get $params w]; set l [dict get $params l]
            box values 0 0 0 0
            magic::gencell sg13g2::cap_cmim $nm w $w l $l wmax 80 lmax 80
            select cell $nm
            lassign [box values] bx1 by1 bx2 by2
            set hw [expr {($bx2-$bx1)/2.0}]; set hh [expr {($by2-$by1)/2.0}]
            set cx [g [expr {$x0 + $hw}]]
            move to [g [expr {$cx - $hw}]]um [g [expr {$::holif::lay::YOFF - $hh}]]um
            lassign $nodes top bot
            set ly [expr {$l/2.0}]
            # bottom plate (Metal5): via4 in the plate margin, via3 above it
            # (Via4 must stay 0.81 um from the MIM: use a Metal5 tab)
            set xb [expr {$cx - $w/2.0 + 0.6}]
            set yv4 [expr {$hh + 0.5}]
            rect metal5 [expr {$xb-0.3}] [expr {$hh-0.3}] [expr {$xb+0.3}] [expr {$yv4+0.3}]
            sq via4 $xb $yv4 0.2
            rect metal4 [expr {$xb-0.15}] [expr {$yv4-0.15}] [expr {$xb+0.15}] [expr {$yv4+1.0}]
            sq via3 $xb [expr {$yv4+0.8}] 0.2
            set terms [list [list $bot $xb [expr {$yv4+0.8}]]]
            # top plate: Magic's MIM.e flags any TopMetal1 leaving the plate
            # (it does not see the strap as connected), so leave through
            # TopVia2/TopMetal2 from the plate's own TopMetal1, land on a
            # TopMetal1 island >= 0.6 um from the MIM and go down the stack.
            set xt [expr {$cx + $w/2.0 - 1.5}]
            # TopMetal1 space is 1.64 um: the island sits well clear of the plate
            set yi [expr {$hh + 2.6}]
            sq via6 $xt [expr {$ly - 1.5}] 2.0
            rect metal7 [expr {$xt-1.0}] [expr {$ly-2.5}] [expr {$xt+1.0}] [expr {$yi+2.3}]
            rect metal6 [expr {$xt-1.2}] [expr {$yi-1.4}] [expr {$xt+1.2}] [expr {$yi+2.4}]
            sq via6 $xt [expr {$yi + 1.2}] 2.0
            sq via5 $xt [expr {$yi - 0.5}] 0.62
            rect metal5 [expr {$xt-0.8}] [expr {$yi-1.7}] [expr {$xt+0.8}] [expr {$yi+0.1}]
            sq via4 $xt [expr {$yi - 1.2}] 0.2
            rect metal4 [expr {$xt-0.15}] [expr {$yi-1.45}] [expr {$xt+0.15}] [expr {$yi-0.05}]
            sq via3 $xt [expr {$yi - 0.3}] 0.2
            lappend terms [list $top $xt [expr {$yi-0.3}]]
            return [list x1 $x0 x2 [expr {$cx + $hw}] top [expr {$yi+2.5}] bot [expr {-$hh}] terms $terms]
        }
        default {
            # a child cell built earlier in this Magic run
            variable cells
            if {![info exists cells($model)]} { error "$inst: cell $model not built" }
            set info $cells($model)
            lassign [dict get $info bbox] cx1 cy1 cx2 cy2
            box values 0 0 0 0
            # getcell selects the new instance; name it after the netlist
            getcell $model
            identify $nm
            select cell $nm
            lassign [box values] bx1 by1 bx2 by2
            # child centred on the row like every device
            set hh [expr {($cy2-$cy1)/2.0}]
            move to [g $x0]um [g [expr {$::holif::lay::YOFF - $hh}]]um
            set ox [expr {$x0 - $cx1}]; set oy [expr {-$hh - $cy1}]
            set ports [lindex [set ::holif::lay::subckt($model)] 0]
            set terms {}
            foreach pn $ports net $nodes {
                lassign [dict get $info pins $pn] px py
                lappend terms [list $net [expr {$px+$ox}] [expr {$py+$oy}]]
            }
            return [list x1 $x0 x2 [expr {$x0 + $cx2 - $cx1}] top [expr {($cy2-$cy1)/2.0}] bot [expr {-$hh}] terms $terms]
        }
    }
}

# Supply nets need no shield between them; any other net is a signal.
proc holif::lay::quiet {n} {
    return [regexp {^(vdd|vss|gnd)$} $n]
}
# The net drawn between neighbouring signal tracks and spines: vss if the
# cell has it as a port, else vdd, else no shields.
proc holif::lay::shield_net {ports} {
    foreach n {vss gnd vdd} { if {$n in $ports} { return $n } }
    return {}
}

# Build cell $cell and, first, every subckt it instantiates that is not
# built yet, with the order()/rows() the block script set for each.
proc holif::lay::build {cell} {
    variable subckt; variable cells; variable order; variable rows
    lassign $subckt($cell) ports insts
    foreach i $insts {
        set m [lindex $i 2]
        if {[info exists subckt($m)] && ![info exists cells($m)]} { build $m }
    }
    set o {}; set r {}
    if {[info exists order($cell)]} { set o $order($cell) }
    if {[info exists rows($cell)]} { set r $rows($cell) }
    build_cell $cell $o $r
}

# Build cell $name from its subckt.
# order: optional list of instance names, left to right (matching pairs side
# by side). rows: optional list of such lists, bottom row first, to fold a
# long cell. Instances named nowhere join the last row in netlist order.
#
# Each row has its own Metal2 channel above it. Nets that reach more than one
# row, and every port, get a vertical Metal3 "spine" in a column right of all
# rows; the row tracks run right to the spines they need. Spines, tracks and
# risers never share a layer where they cross, so the routing stays correct
# by construction with any number of rows; one row is the old single-row cell.
# Signal tracks and spines are interleaved with vss shield tracks and spines
# (full width, tied together by via2 at every crossing) so that no two signal
# nets run side by side: this cut routing coupling from ~100 fF to < 5 fF
# (the C extractions before and after commit 05766ce, read by an uncommitted
# script, not repeatable; flow/README.md, "Shielding").
proc holif::lay::build_cell {name {order {}} {rows {}}} {
    variable subckt; variable cells; variable GAP; variable ROW_GAP; variable PARK
    variable TRACK_PITCH; variable TRACK_W; variable RISER_W; variable YOFF; variable CUR
    variable SIG_PITCH
    lassign $subckt($name) ports insts
    # children first, each in its own cell
    foreach i $insts {
        set model [lindex $i 2]
        if {[info exists subckt($model)] && ![info exists cells($model)]} {
            build_cell $model
        }
    }
    load $name -force
    set CUR $name
    box values 0 0 0 0
    if {$rows eq {}} { set rows [list $order] }
    set byname {}
    foreach i $insts { dict set byname [lindex $i 0] $i }
    # the netlist is still changing: unknown names are skipped and unlisted
    # instances keep their netlist order at the end of the last row
    set rowinsts {}
    foreach r $rows {
        set l {}
        foreach o $r {
            if {[dict exists $byname $o]} { lappend l [dict get $byname $o]; dict unset byname $o }
        }
        lappend rowinsts $l
    }
    lset rowinsts end [concat [lindex $rowinsts end] [dict values $byname]]
    set rowinsts [lsearch -all -inline -not -exact $rowinsts {}]
    # Which nets reach which rows is known from the netlist before placement,
    # so the channel router knows which nets run on to a spine at the right.
    set nrows0 {}
    foreach ri $rowinsts {
        set seen {}
        foreach i $ri { foreach n [lindex $i 1] { if {$n ni $seen} { lappend seen $n; dict incr nrows0 $n } } }
    }
    set lastnets [lsort -unique [concat {*}[lmap i [lindex $rowinsts end] {lindex $i 1}]]]
    variable edgepins; variable pinat; variable groups
    if {[info exists edgepins($name)]} {
        set edge $edgepins($name)
    } else {
        # default: every signal port whose terminals all sit in the top row
        set edge {}
        foreach p $ports {
            if {![quiet $p] && [dict exists $nrows0 $p] && [dict get $nrows0 $p] == 1 && $p in $lastnets} {
                lappend edge $p
            }
        }
    }
    foreach n $edge {
        if {$n ni $ports} { error "$name: edge pin $n is not a port" }
        if {![dict exists $nrows0 $n] || [dict get $nrows0 $n] > 1 || $n ni $lastnets} {
            error "$name: edge pin $n must be in the top row only"
        }
    }
    set spines [lmap p $ports {expr {$p in $edge ? [continue] : $p}}]
    dict for {n c} $nrows0 { if {$c > 1 && $n ni $spines} { lappend spines $n } }
    set ybot 0.0; set xmax 0.0
    set rowterms {}; set chan {}; set chanshield {}
    foreach ri $rowinsts {
        # build the row parked far above, measure it, then move it down
        set YOFF $PARK
        set x 0.0; set top 0.0; set bot 0.0; set terms {}
        foreach i $ri {
            lassign $i iname nodes model params
            set m 1
            if {[dict exists $params m]} { set m [expr {int([dict get $params m])}]; dict unset params m }
            if {$m > 1 && [info exists subckt($model)]} { error "$iname: m=$m on a subcircuit is not supported" }
            # m parallel devices, drawn side by side; both LVS tools merge them
            for {set k 1} {$k <= $m} {incr k} {
                set nm [expr {$m > 1 ? "${iname}_$k" : $iname}]
                set part [place_device $nm $nodes $model $params $x]
                set x [expr {[dict get $part x2] + $GAP}]
                set top [expr {max($top, [dict get $part top])}]
                set bot [expr {min($bot, [dict get $part bot])}]
                foreach tt [dict get $part terms] { lappend terms [list {*}[lrange $tt 0 2] $nm] }
            }
        }
        set YOFF 0.0
        set yc [g [expr {$ybot - $bot + 0.5}]]
        box values -2um [g [expr {$PARK + $bot - 2}]]um [g [expr {$x + 2}]]um [g [expr {$PARK + $top + 2}]]um
        # unexpanded, 'select area' takes the instances whole; expanded, it
        # takes their paint, and 'move' would copy that paint flat
        unexpand
        select area
        move s [g [expr {$PARK - $yc}]]um
        select clear
        set t2 {}
        foreach t $terms { lassign $t n tx ty ti; lappend t2 [list $n $tx [expr {$ty + $yc}] $ti] }
        lappend rowterms $t2
        set xmax [expr {max($xmax, $x)}]
        puts "HOLIF-ROW $name [llength $rowterms] width [format %.1f $x] height [format %.1f [expr {$top - $bot}]]"
        # this row's channel: its nets, ports first so pins sit low
        set nets {}
        foreach p $ports { foreach t $t2 { if {[lindex $t 0] eq $p && $p ni $nets} { lappend nets $p } } }
        foreach t $t2 { if {[lindex $t 0] ni $nets} { lappend nets [lindex $t 0] } }
        # supplies lowest (the shield net first), then every signal track
        # followed by a shield track, so no two signal tracks are neighbours
        set sh [shield_net $ports]
        set sup {}; set sig {}
        foreach n $nets { if {[quiet $n]} { lappend sup $n } else { lappend sig $n } }
        # Nets with many terminals (finger drains and sources) take the
        # lowest signal tracks: neighbouring finger risers of different nets
        # run side by side at the contact pitch up to the lower of their two
        # tracks, and that run set 30-45 fF drain-source coupling in the
        # mixer cells when the internal nets sat at the top of the channel
        # (the layout before commit 0624fcc, an uncommitted probe, not
        # repeatable).
        set cnt [dict create]
        foreach t $t2 { dict incr cnt [lindex $t 0] }
        # (lsort is a stable merge sort: equal counts keep netlist order)
        set sig [lsort -command [list apply {{cnt a b} {
            expr {[dict get $cnt $b] - [dict get $cnt $a]}}} $cnt] $sig]
        if {$sh ne {}} { set sup [linsert [lsearch -all -inline -not -exact $sup $sh] 0 $sh] }
        set yb [expr {$yc + $top + 1.5}]
        set yt {}; set shy {}; set y $yb
        foreach n $sup { dict set yt $n $y; set y [expr {$y + $TRACK_PITCH}] }
        if {$sup ne {}} { set y [expr {$y - $TRACK_PITCH + $SIG_PITCH}] }
        # Signal tracks are packed (left-edge): a net takes the lowest level
        # whose nets it does not overlap in x. Nets of the I and Q groups of
        # a row then share levels in the same order, so their risers have
        # the same length; with one level per net the Q group's nets sat
        # higher and carried 5-7 fF more (0.35 dB, 1.2 deg of IF1 I/Q
        # error after extraction; the layout before commit 6081a8f, an
        # uncommitted probe, not repeatable). Nets that go on to a spine reach the
        # right edge.
        # Matched groups (groups(cell)): a net that reaches into a group
        # reserves its level over the whole group, so each group of a set
        # sees the same occupied levels and its own nets land alike.
        set gext {}
        if {[info exists groups($name)]} {
            foreach grp $groups($name) {
                set gx [lmap t $t2 {expr {[regsub {_[0-9]+$} [lindex $t 3] {}] in $grp ? [lindex $t 1] : [continue]}}]
                if {$gx ne {}} { lappend gext [list $grp [tcl::mathfunc::min {*}$gx] [tcl::mathfunc::max {*}$gx]] }
            }
        }
        set levels {}
        set step [expr {$sh ne {} ? 2*$SIG_PITCH : $SIG_PITCH}]
        foreach n $sig {
            set nt [lsearch -all -inline -index 0 $t2 $n]
            set xs [lmap t $nt {lindex $t 1}]
            set xa [expr {[tcl::mathfunc::min {*}$xs] - 1.5}]
            set xb [expr {$n in $spines ? 1e9 : [tcl::mathfunc::max {*}$xs] + 1.5}]
            set ins [lsort -unique [lmap t $nt {regsub {_[0-9]+$} [lindex $t 3] {}}]]
            set touched [lmap g $gext {
                expr {[llength [lmap i $ins {expr {$i in [lindex $g 0] ? $i : [continue]}}]] ? $g : [continue]}}]
            # only a net shared by groups is widened; a group's own nets keep their span
            if {[llength $touched] > 1} {
                foreach g $touched {
                    set xa [expr {min($xa, [lindex $g 1] - 1.5)}]
                    set xb [expr {max($xb, [lindex $g 2] + 1.5)}]
                }
            }
            set k 0
            foreach lv $levels {
                set free 1
                foreach iv $lv { if {$xa < [lindex $iv 1] && [lindex $iv 0] < $xb} { set free 0; break } }
                if {$free} break
                incr k
            }
            if {$k == [llength $levels]} { lappend levels {} }
            lset levels $k [concat [lindex $levels $k] [list [list $xa $xb]]]
            dict set yt $n [expr {$y + $k*$step}]
        }
        # each signal level followed by a shield track
        if {$sh ne {}} {
            for {set k 0} {$k < [llength $levels]} {incr k} { lappend shy [expr {$y + $k*$step + $SIG_PITCH}] }
        }
        set y [expr {$y + [llength $levels]*$step}]
        lappend chan $yt
        lappend chanshield $shy
        set ybot [expr {$y + $ROW_GAP}]
    }
    set ytop [expr {$ybot - $ROW_GAP + 1.0}]
    # the spines decided before placement must be what the rows produced
    set nrows {}
    foreach yt $chan { foreach n [dict keys $yt] { dict incr nrows $n } }
    dict for {n c} $nrows {
        if {$c > 1 && $n ni $spines} { error "$name: net $n reaches $c rows but has no spine" }
    }
    # supply spines first, then each signal spine followed by a shield spine
    set sh [shield_net $ports]
    set sup {}; set sig {}
    foreach n $spines { if {[quiet $n]} { lappend sup $n } else { lappend sig $n } }
    set spx {}; set shx {}; set x [expr {$xmax + 0.2}]
    if {$sh ne {}} {
        # a shield spine left of the first signal spine too
        lappend shx $x; set x [expr {$x + $TRACK_PITCH}]
    }
    foreach n $sup { dict set spx $n $x; set x [expr {$x + $TRACK_PITCH}] }
    set x [expr {$x - $TRACK_PITCH + $SIG_PITCH}]
    set xlast $x
    foreach n $sig {
        dict set spx $n $x; set xlast $x; set x [expr {$x + $SIG_PITCH}]
        if {$sh ne {}} { lappend shx $x; set xlast $x; set x [expr {$x + $SIG_PITCH}] }
    }
    set xend [expr {$xlast + 0.15}]
    set h [expr {$RISER_W/2}]
    # shield tracks: the whole row plus the spine column, tied to every
    # shield spine (and to the shield net's own spine) by via2
    set shys {}
    foreach yt $chan shy $chanshield {
        if {$sh eq {}} { continue }
        set ys $shy
        if {[dict exists $yt $sh]} { lappend ys [dict get $yt $sh] }
        foreach y $ys {
            rect metal2 -0.6 [expr {$y - $TRACK_W/2}] $xend [expr {$y + $TRACK_W/2}]
            foreach sx $shx { sq via2 $sx $y 0.2 }
            lappend shys $y
        }
    }
    foreach terms $rowterms yt $chan {
        dict for {n y} $yt {
            if {$n eq $sh} { continue }
            set xs {}
            foreach t $terms { if {[lindex $t 0] eq $n} { lappend xs [lindex $t 1] } }
            if {[dict exists $spx $n]} { lappend xs [dict get $spx $n] }
            set xa [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, [tcl::mathfunc::max {*}$xs] - 0.6)}]
            set xb [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            rect metal2 $xa [expr {$y - $TRACK_W/2}] $xb [expr {$y + $TRACK_W/2}]
            # internal nets carry their netlist name (not a port), so the
            # extracted netlist names a node as the schematic does and a
            # post-layout probe finds it across layout changes
            if {$n ni $ports} {
                box values [g [expr {$xa+0.05}]]um [g [expr {$y-0.1}]]um [g [expr {$xa+0.25}]]um [g [expr {$y+0.1}]]um
                label $n FreeSans 0.1 0 0 0 c metal2
            }
        }
        foreach t $terms {
            lassign $t n tx ty ti
            set y [dict get $yt $n]
            rect metal3 [expr {$tx-$h}] [expr {$ty-0.15}] [expr {$tx+$h}] [expr {$y+0.15}]
            sq via2 $tx $y 0.2
        }
    }
    if {$shys ne {}} {
        foreach sx $shx {
            rect metal3 [expr {$sx-$h}] [expr {[tcl::mathfunc::min {*}$shys] - 0.15}] [expr {$sx+$h}] $ytop
        }
    }
    set pins {}
    foreach n $spines {
        set sx [dict get $spx $n]
        set ys {}
        foreach yt $chan { if {[dict exists $yt $n]} { lappend ys [dict get $yt $n] } }
        foreach y $ys { sq via2 $sx $y 0.2 }
        if {$n in $ports} {
            # an unconnected port still gets a pin stub at the top edge
            set ya [expr {$ys eq {} ? $ytop - 1.0 : [tcl::mathfunc::min {*}$ys] - 0.15}]
            rect metal3 [expr {$sx-$h}] $ya [expr {$sx+$h}] $ytop
            box values [g [expr {$sx-0.1}]]um [g [expr {$ytop-0.3}]]um [g [expr {$sx+0.1}]]um [g $ytop]um
            label $n FreeSans 0.2 0 0 0 c metal3
            port make
            dict set pins $n [list $sx $ytop]
        } else {
            rect metal3 [expr {$sx-$h}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$sx+$h}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
        }
    }
    # edge pins: the riser of one of the net's terminals goes on up to the
    # top. Of its terminals, the one farthest from the pins placed so far:
    # two pin risers side by side run the whole channel height together (the
    # LO1 polarity switch put 12 fF between ap and gp that way, and its
    # crossed path then lagged the straight one by 14 deg: the layout before
    # commit 6081a8f, an uncommitted probe, not repeatable).
    set placed {}
    foreach n $edge {
        set best {}; set bd -1
        set cand [lsearch -all -inline -index 0 [lindex $rowterms end] $n]
        if {[info exists pinat($name)] && [dict exists $pinat($name) $n]} {
            set cand [lsearch -all -inline -index 3 $cand [dict get $pinat($name) $n]]
        }
        foreach t $cand {
            set d 1e9
            foreach px $placed { set d [expr {min($d, abs([lindex $t 1] - $px))}] }
            if {$d > $bd} { set bd $d; set best $t }
        }
        if {$best eq {}} { error "$name: edge pin $n has no terminal" }
        lassign $best - tx ty
        lappend placed $tx
        set y [dict get [lindex $chan end] $n]
        rect metal3 [expr {$tx-$h}] [expr {$y-0.15}] [expr {$tx+$h}] $ytop
        box values [g [expr {$tx-0.1}]]um [g [expr {$ytop-0.3}]]um [g [expr {$tx+0.1}]]um [g $ytop]um
        label $n FreeSans 0.2 0 0 0 c metal3
        port make
        dict set pins $n [list $tx $ytop]
    }
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set cells($name) [dict create bbox [list $bx1 $by1 $bx2 $by2] pins $pins]
    return $name
}
