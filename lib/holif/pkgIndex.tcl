# One package per concern; `lappend auto_path <repo>/lib` then `package require holif::<name>`.
foreach {name file} {
    holif::tools     tools.tcl
    holif::spec      spec.tcl
    holif::cx        cx.tcl
    holif::irr       irr.tcl
    holif::corners   corners.tcl
    holif::bench     bench.tcl
    holif::runner    runner.tcl
    holif::measure   measure.tcl
    holif::datasheet datasheet.tcl
    holif::plot      plot.tcl
    holif::netlist   netlist.tcl
    holif::hand      hand.tcl
    holif::signoff   signoff.tcl
    holif::report    report.tcl
    holif::unmet     unmet.tcl
    holif::bias      bias.tcl
    holif::proof     proof.tcl
} {
    package ifneeded $name 0.1 [list source [file join $dir $file]]
}
