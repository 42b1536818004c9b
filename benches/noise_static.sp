* HOLIF bench "noise_static": device noise of the block with the LOs frozen.
* Method: the LO pins are held at the DC levels of one instant of the LO
* cycle (phase {{LO_PHASE}} deg), so the switching quads sit in one state,
* and .noise gives the output noise density at IF2 from the block's own
* devices (the source and load resistors of the bench are noiseless here).
* Limits: frozen switches carry no switching-transition noise, and the RF
* transconductors' noise is taken at IF2 rather than folded from the RF
* band; the transient bench adds the source's folded noise.
* Block {{SUBCKT}}, corner {{CORNER}}, {{TITLE}}
{{LIBS}}
.include {{NETLIST}}
.temp {{TEMP}}

Vvdd vdd 0 {{VDD}}
Iiref vdd iref {{IREF}}
Vs1 s1 0 {{VS1}}
Vs2 s2 0 {{VS2}}
Vrf rf_s 0 dc 0 ac 1
Rsrcp rf_s rfp {{RHALF}} noisy=0
Rsrcn 0 rfn {{RHALF}} noisy=0
{{LO_SOURCES}}

Xdut {{PINS}} {{SUBCKT}}

Cifip ifip 0 {{CLOAD}}
Cifin ifin 0 {{CLOAD}}
Cifqp ifqp 0 {{CLOAD}}
Cifqn ifqn 0 {{CLOAD}}

.control
set num_threads=1
noise v(ifip,ifin) Vrf lin {{NF_POINTS}} {{F_LO}} {{F_HI}}
setplot noise1
let s2 = onoise_spectrum*onoise_spectrum
let sdev = mean(s2)
echo HOLIF sdev_v2hz $&sdev
echo HOLIF_DONE
.endc
.end
