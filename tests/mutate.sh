#!/usr/bin/env bash
# Ways of easing a gate, each applied to a copy of the tree under
# build/mutations/<name>: the test files named must turn red.  Run by hand
# (about 10 minutes on 8 cores, most of it the fault suite's mutation):
#   bash tests/mutate.sh [name ...]
# Prints, per mutation, the tests that went red; exits 1 if one stayed green.
set -u
cd "$(dirname "$0")/.."
root=$PWD
# name | file | perl substitution (-0pi) | test files
mutations=$(cat <<'EOF'
supply_tolerance|lib/holif/spec.tcl|s/expr \{\$m >= -1e-9 \? "pass" : "fail"\}/expr {\$m >= -0.2 ? "pass" : "fail"}/|spec.test
current_13mA|blocks/downconverter/spec.tcl|s/dir max brief 12   limit 12 /dir max brief 13   limit 13 /|spec.test
current_limit_only|blocks/downconverter/spec.tcl|s/dir max brief 12   limit 12 /dir max brief 12   limit 13 /|spec.test
slow_cap_bcs|lib/holif/corners.tcl|s/(slow  \{mos mos_ss res res_wcs cap) cap_wcs/$1 cap_bcs/|spec.test corners.test
fast_wcs_hot|lib/holif/corners.tcl|s/fast  \{mos mos_ff res res_bcs cap cap_bcs vdd 1.32 temp -40/fast  {mos mos_ff res res_wcs cap cap_wcs vdd 1.2 temp 85/|spec.test corners.test
iip3_max_m10|blocks/downconverter/spec.tcl|s/iip3        \{unit dBm dir min brief -5   limit -5 /iip3        {unit dBm dir max brief -10   limit -10 /|spec.test
irr2_25_reason|blocks/downconverter/spec.tcl|s/(irr2        \{unit dB  dir min brief 35   limit) 35 /$1 25   reason "eased" /|spec.test
iref_twice|lib/holif/measure.tcl|s/lappend idd \[lindex \[dict get \$res idd\] 0\]/lappend idd [expr {[lindex [dict get \$res idd] 0] + [lindex [dict get \$res iref] 0]}]/|spec.test
floor_margin_5|lib/holif/measure.tcl|s/variable floor_margin 6.0/variable floor_margin 5.0/|spec.test
hand_tol_2p5|lib/holif/hand.tcl|s/variable tolerance 2.0/variable tolerance 2.5/|spec.test
yield_strict|lib/holif/measure.tcl|s/expr \{\$w >= \$threshold \? 1 : \[continue\]\}/expr {\$w > \$threshold ? 1 : [continue]}/|spec.test
op_current_6pct|flow/lib/common.tcl|s/variable current_tol 0.05/variable current_tol 0.06/|flow.test
no_refill|lib/holif/runner.tcl|s/        _done \$id \$deck \$log \$rc\n    \}\n    _fill/        _done \$id \$deck \$log \$rc\n    }\n    if {\$state(running) == 0} _fill/|runner.test
no_bound_check|lib/holif/runner.tcl|s/        check_bound \$deck\n//|runner.test
no_bound_read|lib/holif/runner.tcl|s/        \{condition met: stop[^\n]*\n//|runner.test
no_pid_seed|lib/holif/runner.tcl|s/set seed \[trnoise_seed \$deck\]\n        if \{\$seed eq ""\}/set seed [trnoise_seed \$deck]\n        if {1}/|runner.test
fault_error_caught|tests/faults/suite.tcl|s/if \{\$verdict eq "error"\} \{ return error \}/if {\$verdict eq "error"} { return caught }/|faults.test
fault_stale_patch_ok|tests/faults/suite.tcl|s/git apply --check "\$2" && git apply "\$2"/git apply "\$2" ; true/|faults.test
fault_expected_pass_any|tests/faults/suite.tcl|s/        if \{\$verdict ne "pass"\} \{ return error \}\n//|faults.test
fault_scan_blind|tests/faults.test|s/\{\\mFAULT\\M\} \{holif::fault\\M\} \{holif::lay::fault\\M\} \{\\\[fault \}/{holif::fault\\M}/|faults.test
unmet_fault_slipped_met|lib/holif/unmet.tcl|s/\$outcome in \{caught passed\} \? "met"/\$outcome in {caught passed slipped} ? "met"/|unmet.test
unmet_pass_ok|lib/holif/unmet.tcl|s/\{ lappend met \$id \}/{ }/|unmet.test
im3_slope_wide|lib/holif/measure.tcl|s/im3 \{3.0 0.3\}/im3 {3.0 0.5}/|spec.test
fund_slope_wide|lib/holif/measure.tcl|s/fund \{1.0 0.1\}/fund {1.0 0.2}/|spec.test
gain_vs_available|lib/holif/measure.tcl|s/set ap \[abs \[dict get \$d vpin\]\]\n            set gi/set ap [expr {[abs [dict get \$d voc]]\/2.0}]\n            set gi/|spec.test
gain_better_output|lib/holif/measure.tcl|s/lappend gain \[list \$f \[expr \{min\(\$gi, \$gq\)\}\]\]/lappend gain [list \$f [expr {max(\$gi, \$gq)}]]/|spec.test
irr_better_output|lib/holif/measure.tcl|s/\$j < \[lindex \$best 0\]\}/\$j > [lindex \$best 0]}/|spec.test
no_lowpass|benches/tone.tcl|s/lpf 2/lpf 0/|bench.test
floor_reach_15|lib/holif/signoff.tcl|s/variable floor_reach 20.0/variable floor_reach 15.0/|spec.test
iip3_on_pins|lib/holif/measure.tcl|s/set iip3 \[expr \{\$a0 \+ \(\$f0 - \$i0\)\/2.0\}\]/set iip3 [expr {\$p0 + (\$f0 - \$i0)\/2.0}]/|spec.test
p1db_sign|lib/holif/measure.tcl|s/lappend pts \[list \$a \[expr \{\$g0 \+ \$d - \$ga\}\]\]/lappend pts [list \$a [expr {\$g0 - \$d - \$ga}]]/|spec.test
iq_unsigned|lib/holif/signoff.tcl|s/lappend pe \[iq_deviation \$ph\]/lappend pe [expr {abs([iq_deviation \$ph])}]/|spec.test
iq_sequence_least|lib/holif/signoff.tcl|s/\$d > \$w\}/\$d < \$w}/|spec.test
rows_need_tone|lib/holif/signoff.tcl|s/if \{!\[dict exists \$fig \$corner\]\} \{\n            # a column the form lists but does not simulate/if {![dict exists \$fig \$corner tone]} {\n            # a column the form lists but does not simulate/|spec.test
EOF
)
want=("$@")
green=0
while IFS='|' read -r name file subst tests; do
    [ ${#want[@]} -eq 0 ] || [[ " ${want[*]} " == *" $name "* ]] || continue
    d=$root/build/mutations/$name
    rm -rf "$d"; mkdir -p "$d"
    git ls-files -co --exclude-standard | tar cf - -T - | tar xf - -C "$d"
    before=$(md5sum "$d/$file")
    perl -0pi -e "$subst" "$d/$file"
    if [ "$(md5sum "$d/$file")" = "$before" ]; then echo "$name: NOT APPLIED ($file)"; green=1; continue; fi
    out=$(cd "$d" && for t in $tests; do tclsh tests/all.tcl -file "$t" 2>&1; done)
    red=$(echo "$out" | grep -E '^==== .* FAILED$' | sed -E 's/^==== ([^ ]+) .*/\1/' | sort -u | tr '\n' ' ')
    ferr=$(echo "$out" | grep -c 'Test file error')
    if [ -z "$red" ] && [ "$ferr" -eq 0 ]; then echo "$name: STAYED GREEN ($tests)"; green=1
    else echo "$name: red: ${red}$([ "$ferr" -gt 0 ] && echo "(file error: $(echo "$out" | grep -m1 'Test file error' | cut -c18-140))")"; fi
done <<< "$mutations"
exit $green
