* HOLIF bench "bias": the block's DC operating point as the other benches
* bias it (supply, reference current into iref, band select), the LO and RF
* pins at 0 V (every one is AC-coupled inside).  Reads the supply current
* and the drain current of each bias branch the block's spec names; the
* sign-off checks them against their bands before any other bench runs.
* Block {{SUBCKT}}, corner {{CORNER}}, {{TITLE}}
{{LIBS}}
.include {{NETLIST}}
.temp {{TEMP}}

Vvdd vdd 0 {{VDD}}
{{IREF_SOURCE}}
Vs1 s1 0 {{VS1}}
Vs2 s2 0 {{VS2}}
Vrfp rfp 0 0
Vrfn rfn 0 0
{{LO_SOURCES}}

Xdut {{PINS}} {{SUBCKT}}

.control
set num_threads=1
op
let ivdd = -i(vvdd)
echo HOLIF ivdd $&ivdd
{{PROBES}}
echo HOLIF_DONE
.endc
.end
