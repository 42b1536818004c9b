#!/usr/bin/env bash
# Ways of easing a gate, each applied to a copy of the tree under
# build/mutations/<name>: the test files named must turn red.  Run by hand
# (about 10 minutes on 8 cores, most of it the fault suite's mutation):
#   bash tests/mutate.sh [name ...]
# Prints, per mutation, the tests that went red; exits 1 if one stayed green.
set -u
cd "$(dirname "$0")/.."
root=$PWD
# The lists: tests/cases/mutations/*.txt, one mutation per line:
# name | file | perl substitution (-0pi) | test files
mutations=$(cat tests/cases/mutations/*.txt | grep -v -e '^#' -e '^$')
[ -n "$mutations" ] || { echo "no mutation lists in tests/cases/mutations/"; exit 1; }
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
