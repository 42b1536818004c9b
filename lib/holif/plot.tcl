# Plots through gnuplot (installed by the project's setup): PNGs a
# designer would rather look at than read.
package provide holif::plot 0.1

namespace eval holif::plot {}

proc holif::plot::available {} { expr {[auto_execok gnuplot] ne ""} }

# series: list of {title {{x y} ...}}; writes a PNG.
proc holif::plot::xy {png title xlabel ylabel series {extra {}}} {
    if {![available]} { error "holif: gnuplot is not installed (run 'make deps')" }
    file mkdir [file dirname $png]
    set base [file rootname $png]
    set plots {}
    set k 0
    foreach s $series {
        lassign $s st pts
        incr k
        set dat $base.$k.dat
        set h [open $dat w]
        foreach p [lsort -real -index 0 $pts] { puts $h [join $p " "] }
        close $h
        lappend plots "'$dat' using 1:2 with linespoints lw 2 title '$st'"
    }
    set gp $base.gp
    set h [open $gp w]
    puts $h "set terminal pngcairo size 900,560 font ',11'"
    puts $h "set output '$png'"
    puts $h "set title '$title'"
    puts $h "set xlabel '$xlabel'"
    puts $h "set ylabel '$ylabel'"
    puts $h "set grid"
    puts $h "set key outside right"
    foreach e $extra { puts $h $e }
    puts $h "plot [join $plots {, }]"
    close $h
    exec gnuplot $gp
    foreach f [glob -nocomplain $base.*.dat] { file delete $f }
    file delete $gp
    return $png
}

# Histogram of values with a vertical limit line.
proc holif::plot::histogram {png title xlabel values limit {bin 1.0}} {
    if {![available]} { error "holif: gnuplot is not installed (run 'make deps')" }
    file mkdir [file dirname $png]
    set base [file rootname $png]
    set dat $base.hist.dat
    set h [open $dat w]; foreach v $values { puts $h $v }; close $h
    set gp $base.gp
    set h [open $gp w]
    puts $h "set terminal pngcairo size 900,500 font ',11'"
    puts $h "set output '$png'"
    puts $h "set title '$title'"
    puts $h "set xlabel '$xlabel'"
    puts $h "set ylabel 'samples'"
    puts $h "set grid"
    puts $h "bw = $bin"
    puts $h "bin(x) = bw*floor(x/bw) + bw/2.0"
    puts $h "set style fill solid 0.6"
    puts $h "set boxwidth bw*0.9"
    puts $h "set arrow from $limit, graph 0 to $limit, graph 1 nohead lw 3 lc rgb 'red'"
    puts $h "set label 'limit $limit dB' at $limit, graph 0.95 offset 1,0 tc rgb 'red'"
    puts $h "plot '$dat' using (bin(\$1)):(1.0) smooth frequency with boxes title 'worst IRR per sample'"
    close $h
    exec gnuplot $gp
    file delete $dat $gp
    return $png
}
