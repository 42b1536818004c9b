* HOLIF bench "tone": RF tones in, complex IF2 out.
* Measures conversion gain from the pins (the RF voltage at rfp-rfn is read
* at every tone), IRR (wanted and image tones in runs of their own), I/Q
* balance, two-tone intermodulation and the supply current.  The block is driven only through its pins; every ideal
* source and the output load live here, outside the block.
* Sampling is coherent: every tone and bin is a multiple of 1/window, the
* transient settles for {{TSETTLE}} s before a {{TWIN}} s window, and the
* window is linearised to a {{TSTEP}} s grid (a whole fraction of the LOs'
* common period, so the low-pass below nulls every LO harmonic).  Each bin is read by a
* rectangular DFT, or (detrend > 0) by a least-squares fit of every measured
* bin plus a low-order polynomial: the start-up offset step that decays
* through the polyphase's slow mode is a bench artefact (on silicon the LO
* runs continuously) and must not read as image.
* Block {{SUBCKT}}, corner {{CORNER}}, {{TITLE}}
{{LIBS}}
.include {{NETLIST}}
.temp {{TEMP}}
* reltol 3e-4 (was 1e-4): half the run time; against 1e-4 the gains moved
* by <= 0.015 dB (an uncommitted script of 2026-12-16, not repeatable here);
* 1e-3 read the same as 3e-4.
.options {{SOLVER}} method=gear maxord=2 reltol={{RELTOL}} abstol=1e-13 vntol=1e-7

Vvdd vdd 0 {{VDD}}
Iiref vdd iref {{IREF}}
Vs1 s1 0 {{VS1}}
Vs2 s2 0 {{VS2}}

* RF: {{RSRC}} ohm differential source (half on each side); the tones
* rise under a raised-cosine onset so the polyphase's slow mode stays quiet
{{RF_SOURCES}}

* LO1 and LO2: quadrature sources through {{RLO}} ohm, errors on Q
{{LO_SOURCES}}

Xdut {{PINS}} {{SUBCKT}}

* Stated output load
Cifip ifip 0 {{CLOAD}}
Cifin ifin 0 {{CLOAD}}
Cifqp ifqp 0 {{CLOAD}}
Cifqn ifqn 0 {{CLOAD}}

.control
set num_threads=1
{{SEED}}
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) vvdd#branch
* Bound by count: every point is kept from t = 0 so 'stop after' counts
* every accepted time point; a run past it is a failed run.
stop after {{MAXPTS}}
tran {{TSTEP}} {{TSTOP}} 0 {{TMAX}}
linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) vvdd#branch
let vi = v(ifip) - v(ifin)
let vq = v(ifqp) - v(ifqn)
let vrf = v(rfp) - v(rfn)
if length(vi) <> {{NLIN}}
  echo HOLIF_ERROR linearised length differs from {{NLIN}}
  quit
end
* the window: points {{K0}} to {{KLAST}} ({{TSETTLE}} s on)
let idd = -mean(i(vvdd)[{{K0}},{{KLAST}}])
echo HOLIF idd $&idd
* differential RF voltage at the block's pins at each tone
{{PIN}}
* the output waveforms (wave 1), before the low-pass
{{WAVE}}
* low-pass the IF outputs before the fit (LO-rate content)
{{LPF}}
{{DFT}}
echo HOLIF_DONE
.endc
.end
