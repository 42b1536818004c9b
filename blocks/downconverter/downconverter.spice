* HOLIF Weaver-Hartley dual-band downconverter (2.4/5.7 GHz), IHP SG13G2, 1.2 V
* Hand-written schematic netlist; kit device subcircuits only, literal sizes for LVS.
* Models are included by the bench (cornerMOSlv/cornerRES/cornerCAP); no sources here.
* Figures in these comments come from the design runs that blocks/downconverter/DESIGN.md
* records by date and commit; where a comment names no command or datasheet, they were
* read by uncommitted scripts and cannot be repeated.

* ---------------------------------------------------------------------------
* Bias generator. iref (100 uA from vdd) sets everything through mirrors so the
* block follows the reference; gate biases come from scaled replicas so the
* signal devices sit at a known current density over corners.
* ---------------------------------------------------------------------------
.subckt bias vdd vss iref vpb vpb2 vg1 vg2 vlo1 vlo2 vcg
* long L for mirror accuracy, not speed
XMNREF iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMNP vpb iref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMPD vpb vpb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 m=1
* low current density reference for the IF2 output sources: small Vdsat
* keeps them saturated under the IF2 swing
XMNP2 vpb2 iref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMPD2 vpb2 vpb2 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12 m=1
* 1/8 replica of the RF transconductor (2u finger, 8x degeneration: 560 ohm vs 70 ohm) at 150 uA
XMP1 vg1 vpb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6 m=1
XMR1 vg1 vg1 sr1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRR1 sr1 vss vss rppd w=1u l=1.90u
* 1/4 replica of the IF transconductor (4u vs 16u, 1 k vs 250 ohm) at 100 uA
XMP2 vg2 vpb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 m=1
XMR2 vg2 vg2 sr2 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XRR2 sr2 vss vss rppd w=1u l=3.60u
* LO common-mode levels: switch replica diode on a resistor, so the LO DC
* tracks the switch threshold. The resistors set how the headroom splits
* between transconductor and switches: with the first values (44u, 46u)
* the switches of both stages sat at 0.15-0.18 V of Vds and set the IM3
* (IIP3 -7.8 dBm typ, -9.6 fast); 15u and 22u move ~0.1-0.15 V to the
* switches (a two-tone sweep of the replica resistors by an uncommitted
* script, commit 305dd69, 2026-12-16: not repeatable).
* LO1 12u (was 15u): IIP3 -5.1 -> -4.9 dBm at typical for -0.3 dB of gain
* at slow (5.5 -> 5.2 dB, high band 45 MHz); both rows keep ~0.2 dB
* (uncommitted variant scripts, commit 08b90e3, 2026-12-16: not repeatable;
* 13u gave -5.0 dBm)
XMP3 vlo1 vpb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XMR3 vlo1 vlo1 sr3 vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XRR3 sr3 vss vss rppd w=1u l=12u
XMP4 vlo2 vpb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XMR4 vlo2 vlo2 sr4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRR4 sr4 vss vss rppd w=1u l=22u
* Gate of the IF2 common-gate devices (if2_load): a 1/4-size PMOS replica
* (8u against 32u, at 50 uA) hangs under 35u of rppd (~9 k) from vdd, so
* the folding nodes sit about 0.3 V below vdd at every corner and supply
* (0.22 V at ss/1.08 V) and the folding sources stay saturated.
XMNB vcg iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XRB vdd frep vss rppd w=1u l=35u
XMPR frep vcg vcg vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1
.ends bias

* AC coupling + bias feed for the RF inputs (2 pF: ~14 ohm at 5.7 GHz).
* The gate node carries two Gm gates and ~150 fF of wiring after layout;
* 1 pF lost 2.3 dB of RF there, 2 pF loses about half of that.
.subckt rf_coupler in out vb vss
XC1 in out cap_cmim w=25.8u l=25.8u m=2
XR1 out vb vss rppd w=1u l=19.07u
.ends rf_coupler

* AC coupling + bias feed for LO inputs (1 pF, 5 kohm): 1 pF against the
* ~100-150 fF that the switch, its wiring and the mixer gates put on the
* coupled node after layout (0.5 pF lost 2 dB of LO there)
.subckt lo_coupler in out vb vss
XC1 in out cap_cmim w=25.8u l=25.8u
XR1 out vb vss rppd w=1u l=19.07u
.ends lo_coupler

* AC coupling of IF1 (1.65 GHz) into the second stage (1 pF). The coupled
* node carries the Gm2 gates and ~70 fF of wiring after layout: 0.3 pF
* divided the IF1 signal by 0.77 there, 1 pF by 0.93, for ~10 fF more on
* the first-stage output.
.subckt if1_coupler in out vb vss
XC1 in out cap_cmim w=25.8u l=25.8u
XR1 out vb vss rppd w=1u l=38.4u
.ends if1_coupler

* ---------------------------------------------------------------------------
* First-stage Gilbert cell: pseudo-differential (no tail, saves headroom),
* degenerated for IIP3 (70 ohm rppd, 8u wide for matching). The PMOS bleeders take ~40 % of the transconductor DC
* so the 900 ohm load drops only ~0.5 V; the load is kept this small because
* the IF1 node pole must stay above ~3 GHz (larger R gave no more gain).
* ---------------------------------------------------------------------------
.subckt mixer_rf vdd vss vpb gp gn lop lon outp outn
XMGP xp gp sp vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMGN xn gn sn vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XRSP sp vss vss rppd w=8u l=1.90u
XRSN sn vss vss rppd w=8u l=1.90u
XMBP xp vpb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16 m=1
XMBN xn vpb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=16 m=1
XMS1 outp lop xp vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMS2 outn lon xp vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMS3 outn lop xn vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMS4 outp lon xn vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XRLP vdd outp vss rppd w=4u l=13.66u
XRLN vdd outn vss rppd w=4u l=13.66u
.ends mixer_rf

* ---------------------------------------------------------------------------
* Second-stage Gilbert core without load (loads are shared by two cores to sum
* currents in the double-quadrature combination). Gm 16u/0.13 (2x the first
* design's W at the same current: more gm, half the Vth-mismatch variance),
* 250 ohm rppd degeneration 4u wide (was 200: +0.7 dB IIP3 for -0.9 dB gain).
* ---------------------------------------------------------------------------
.subckt mixer_if vdd vss gp gn lop lon outp outn
XMGP xp gp sp vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMGN xn gn sn vss sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XRSP sp vss vss rppd w=4u l=3.60u
XRSN sn vss vss rppd w=4u l=3.60u
XMS1 outp lop xp vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMS2 outn lon xp vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMS3 outn lop xn vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMS4 outp lon xn vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
.ends mixer_if

* ---------------------------------------------------------------------------
* LO1 pass switch: one PMOS. The LO1 common mode sits near 1.04 V (vlo1, a
* switch replica), where an NMOS with its gate at vdd has 0.16 V of Vgs and
* only adds junction capacitance; the transmission gate of the first design
* lost its NMOS half for nothing. On: gate at 0 V (Vsg ~1 V); off: gate at
* vdd (Vsg <= 0.13 V at the LO peak). 8u: each path has two of them in
* parallel (two switch cells per LO1 phase pair, below), 16u in all, so that
* Ron (~150 ohm) against the mixer gate and its ~100 fF of wiring keeps the
* pole near 6 GHz.
* ---------------------------------------------------------------------------
.subckt lo_pass a b pg vdd
XMP a pg b vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
.ends lo_pass

* LO1 polarity switch, one half per LO1 phase pair, each placed beside its
* own first mixer so that I and Q see identical cells and wiring.  A pass
* switch is on with its gate low: sa low passes a p/n straight, sx low
* crosses them.  Q half: (S1,S2)=(H,L) straight -> 2.4 GHz band, (L,H)
* crossed -> 5.7 GHz band.  I half: sa tied low, sx tied high (always
* straight), so I and Q see equal delay and loading.
.subckt lo1_polarity_switch vdd sa sx ap an gp gn
XT1 ap gp sa vdd lo_pass
XT2 an gn sa vdd lo_pass
XT3 an gp sx vdd lo_pass
XT4 ap gn sx vdd lo_pass
.ends lo1_polarity_switch

* The same cell again under its own name, so that the layout can pin it
* differently (layout/build.tcl, pinat).  Each LO1 phase pair drives one
* lo1_polarity_switch and one lo1_polarity_switch_b in parallel.  After
* extraction the crossed path of a single cell lagged or led the straight
* one by about 1 deg depending on which pass device carried each edge pin
* (1.1-1.3 deg of LO1 I/Q error in the high band, IRR1 33.9 dB at slow);
* with one cell of each pinning in parallel the errors cancel to 0.1-0.3 deg
* and IRR1 after extraction reads 39-46 dB (DESIGN.md, "Post-layout IRR1 of the fourth pass";
* IRR1 from the datasheets of commits c0b30b0 and eee7900, the phases from an
* uncommitted probe).
.subckt lo1_polarity_switch_b vdd sa sx ap an gp gn
XT1 ap gp sa vdd lo_pass
XT2 an gn sa vdd lo_pass
XT3 an gp sx vdd lo_pass
XT4 ap gn sx vdd lo_pass
.ends lo1_polarity_switch_b

* ---------------------------------------------------------------------------
* Polyphase sections. Phase order ip, qp, in, qn (Q lags I for the wanted
* sequence): each output takes R from its own phase and C from the next one.
* Impedance rises along the chain to limit loading loss.
* ---------------------------------------------------------------------------
.subckt ppf_section1 vss ip qp in qn oip oqp oin oqn
XR1 ip oip vss rppd w=2u l=34.54u
XR2 qp oqp vss rppd w=2u l=34.54u
XR3 in oin vss rppd w=2u l=34.54u
XR4 qn oqn vss rppd w=2u l=34.54u
XC1 qp oip cap_cmim w=28.95u l=28.95u m=2
XC2 in oqp cap_cmim w=28.95u l=28.95u m=2
XC3 qn oin cap_cmim w=28.95u l=28.95u m=2
XC4 ip oqn cap_cmim w=28.95u l=28.95u m=2
.ends ppf_section1

.subckt ppf_section2 vss ip qp in qn oip oqp oin oqn
XR1 ip oip vss rppd w=2u l=40.34u
XR2 qp oqp vss rppd w=2u l=40.34u
XR3 in oin vss rppd w=2u l=40.34u
XR4 qn oqn vss rppd w=2u l=40.34u
XC1 qp oip cap_cmim w=21.87u l=21.87u m=2
XC2 in oqp cap_cmim w=21.87u l=21.87u m=2
XC3 qn oin cap_cmim w=21.87u l=21.87u m=2
XC4 ip oqn cap_cmim w=21.87u l=21.87u m=2
.ends ppf_section2

.subckt ppf_section3 vss ip qp in qn oip oqp oin oqn
XR1 ip oip vss rppd w=2u l=46.14u
XR2 qp oqp vss rppd w=2u l=46.14u
XR3 in oin vss rppd w=2u l=46.14u
XR4 qn oqn vss rppd w=2u l=46.14u
XC1 qp oip cap_cmim w=23.83u l=23.83u
XC2 in oqp cap_cmim w=23.83u l=23.83u
XC3 qn oin cap_cmim w=23.83u l=23.83u
XC4 ip oqn cap_cmim w=23.83u l=23.83u
.ends ppf_section3

.subckt ppf_section4 vss ip qp in qn oip oqp oin oqn
XR1 ip oip vss rppd w=2u l=51.94u
XR2 qp oqp vss rppd w=2u l=51.94u
XR3 in oin vss rppd w=2u l=51.94u
XR4 qn oqn vss rppd w=2u l=51.94u
XC1 qp oip cap_cmim w=18.43u l=18.43u
XC2 in oqp cap_cmim w=18.43u l=18.43u
XC3 qn oin cap_cmim w=18.43u l=18.43u
XC4 ip oqn cap_cmim w=18.43u l=18.43u
.ends ppf_section4

* four sections, poles ~14, 21, 31, 46 MHz (`tclsh bin/holif hand`); R 4.5k -> 6.75k.  Caps above 30 um
* (sections 1, 2) are two parallel instances (m=2) so layout can draw them.
.subckt ppf vss ip qp in qn oip oqp oin oqn
X1 vss ip qp in qn n1ip n1qp n1in n1qn ppf_section1
X2 vss n1ip n1qp n1in n1qn n2ip n2qp n2in n2qn ppf_section2
X3 vss n2ip n2qp n2in n2qn n3ip n3qp n3in n3qn ppf_section3
X4 vss n3ip n3qp n3in n3qn oip oqp oin oqn ppf_section4
.ends ppf

* IF2 output stage, shared by two mixer_if cores per node (fourth pass).
* The cores' switch drains (f*) no longer see the IF2 swing: each is a
* folding node, held by a PMOS source (vpb2, low density) and a PMOS
* common-gate device (vcg) that passes the IF2 current on to the output
* node (o*).  In the third pass the switches sat on the IF2 node itself
* with 0.15-0.18 V of Vds, and their IM3 set IIP3 (-5.3 dBm at fs, -5.7 at
* -40 C: `tclsh bin/holif signoff --form short --corners sf,fs,typ_hot,typ_cold
* --layout no` on the netlist of commit 08b90e3, recorded in commit d7c1ab0,
* 2026-12-16); here they keep ~0.35 V and swing only the common gate's 1/gm.
* Output node: rppd to a star node (cm) that is the four phases' average,
* and an NMOS sink whose gate is that star.  No DC flows in the resistors,
* so their value sets the differential load alone (7.8 k), and the output
* common mode is the sink's Vgs at the common-gate current (0.48-0.59 V
* over corners) rather than a difference of two mirrored currents.
* 0.5 pF (cmim) on each folding node takes the LO2-rate switching current
* away from the common gate (fold IM3 -45 against -43 dBc, probe at fast).
.subckt if2_load vdd vss vpb vcg fip fin fqp fqn oip oin oqp oqn
XR1 oip cm vss rppd w=2u l=60u
XR2 oin cm vss rppd w=2u l=60u
XR3 oqp cm vss rppd w=2u l=60u
XR4 oqn cm vss rppd w=2u l=60u
XMB1 fip vpb vdd vdd sg13_lv_pmos w=260u l=0.5u ng=130 m=1
XMB2 fin vpb vdd vdd sg13_lv_pmos w=260u l=0.5u ng=130 m=1
XMB3 fqp vpb vdd vdd sg13_lv_pmos w=260u l=0.5u ng=130 m=1
XMB4 fqn vpb vdd vdd sg13_lv_pmos w=260u l=0.5u ng=130 m=1
XMC1 oip vcg fip vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1
XMC2 oin vcg fin vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1
XMC3 oqp vcg fqp vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1
XMC4 oqn vcg fqn vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1
XMN1 oip cm vss vss sg13_lv_nmos w=32u l=1u ng=16 m=1
XMN2 oin cm vss vss sg13_lv_nmos w=32u l=1u ng=16 m=1
XMN3 oqp cm vss vss sg13_lv_nmos w=32u l=1u ng=16 m=1
XMN4 oqn cm vss vss sg13_lv_nmos w=32u l=1u ng=16 m=1
XCF1 fip vss cap_cmim w=18u l=18u
XCF2 fin vss cap_cmim w=18u l=18u
XCF3 fqp vss cap_cmim w=18u l=18u
XCF4 fqn vss cap_cmim w=18u l=18u
.ends if2_load

* ---------------------------------------------------------------------------
.subckt downconverter vdd vss iref rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn s1 s2 ifip ifin ifqp ifqn
XBIAS vdd vss iref vpb vpb2 vg1 vg2 vlo1 vlo2 vcg bias
* RF input, shared by the I and Q first mixers
XCRP rfp grfp vg1 vss rf_coupler
XCRN rfn grfn vg1 vss rf_coupler
* LO1 -> polarity switch -> first mixers
XC1IP lo1ip a1ip vlo1 vss lo_coupler
XC1IN lo1in a1in vlo1 vss lo_coupler
XC1QP lo1qp a1qp vlo1 vss lo_coupler
XC1QN lo1qn a1qn vlo1 vss lo_coupler
XSWI vdd vss vdd a1ip a1in g1ip g1in lo1_polarity_switch
XSWIB vdd vss vdd a1ip a1in g1ip g1in lo1_polarity_switch_b
XSWQ vdd s2 s1 a1qp a1qn g1qp g1qn lo1_polarity_switch
XSWQB vdd s2 s1 a1qp a1qn g1qp g1qn lo1_polarity_switch_b
XM1I vdd vss vpb grfp grfn g1ip g1in i1p i1n mixer_rf
XM1Q vdd vss vpb grfp grfn g1qp g1qn q1p q1n mixer_rf
* IF1 into the second stage
XCII i1p gi1p vg2 vss if1_coupler
XCIN i1n gi1n vg2 vss if1_coupler
XCQP q1p gq1p vg2 vss if1_coupler
XCQN q1n gq1n vg2 vss if1_coupler
XC2IP lo2ip l2ip vlo2 vss lo_coupler
XC2IN lo2in l2in vlo2 vss lo_coupler
XC2QP lo2qp l2qp vlo2 vss lo_coupler
XC2QN lo2qn l2qn vlo2 vss lo_coupler
* double quadrature: I2 = I1*LO2I + Q1*LO2Q, Q2 = Q1*LO2I - I1*LO2Q
XM2A vdd vss gi1p gi1n l2ip l2in fip fin mixer_if
XM2B vdd vss gq1p gq1n l2qp l2qn fip fin mixer_if
XM2C vdd vss gq1p gq1n l2ip l2in fqp fqn mixer_if
XM2D vdd vss gi1p gi1n l2qp l2qn fqn fqp mixer_if
XLOAD vdd vss vpb2 vcg fip fin fqp fqn oip oin oqp oqn if2_load
XPPF vss oip oqp oin oqn ifip ifqp ifin ifqn ppf
.ends downconverter
