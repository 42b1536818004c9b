# Shared set-up of the report scripts: the repository's root, the kit on
# auto_path, and `require NAME ...` for its packages (holif::NAME).
# A report script starts:
#   set here [file dirname [file normalize [info script]]]
#   source [file join [file dirname $here] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
proc require {args} { foreach p $args { package require holif::$p } }
