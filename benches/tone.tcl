# Parameters of the "tone" bench and their defaults.
# tones: list of {freq_Hz voc_peak_V phase_deg}; meas: DFT bins (Hz).
# band low|high sets (s1,s2) = (H,L)|(L,H); seed > 0 with mismatch 1 draws
# the kit's mismatch sections reproducibly.  wave 1 writes the I/Q output
# waveforms of the run (before the low-pass) to wave.txt beside the deck.  loN_amp_db scales
# both I and Q of one LO (drive sensitivity); the spec's conditions
# (alo, iref, cload, ...) override these defaults.
# detrend: 0 reads each bin with the plain rectangular DFT; d >= 1 fits the
# measured bins jointly with Legendre polynomials of order 0..d over the
# window (holif::bench::dft_lines), so a slowly decaying start-up offset
# does not leak into the bins.  Every bin carrying a tone must be in meas.
# Order 4: a 90 ns decay over the 200 ns window leaks about -20 dB into the
# lowest bins with the plain DFT, -60 dB at order 3, -82 dB at order 4
# (a synthetic step; test bench-14 in tests/bench.test repeats the plain DFT
# and the kit's order; the order-3 figure is from an uncommitted run, not
# repeatable).
# tramp_lo: raised-cosine start of the LOs (0: they start at full swing).
# solver: sparse (ngspice's default) or klu.
# lpf: passes of a moving average over one period of the LOs' common
# frequency before the fit (0: none); lpf_len: points per such period,
# which sets the linearised step when tstep is auto (50: 24.7 ps, so the
# 5.7 GHz tones at the pins are read well below the grid's Nyquist rate).
alo 0.4
rlo 50
flo1 4.05e9
flo2 1.62e9
lo1_eps 0
lo1_ph 0
lo2_eps 0
lo2_ph 0
lo1_amp_db 0
lo2_amp_db 0
band low
tones {}
meas {}
rsrc 100
cload 0.5e-12
iref 100e-6
tsettle 160e-9
twin 200e-9
tstep auto
lpf 2
lpf_len 50
tmax 10e-12
reltol 3e-4
mismatch 0
seed 0
title {}
src_noise 0
noise_nt 10e-12
wave 0
detrend 4
tramp 100e-9
tramp_lo 20e-9
solver sparse
