* HOLIF Weaver-Hartley downconverter: current-mode cascade, explored in the
* fifth pass (2026-12-16) and NOT adopted; the signed-off netlist is
* ../../downconverter.spice.  Kept as the record of the experiment in
* DESIGN.md ("Fifth pass"), runnable with the same benches and layout flow.
* Figures in these comments come from design runs by uncommitted scripts
* (DESIGN.md, "Fifth pass"): they cannot be repeated as written.
* Idea: no IF1 voltage node.  Each first mixer is two identical halves
* (Gm pair + NMOS LO1 quad) whose IF1 currents go straight into the
* sources of a PMOS LO2 quad (mixer_if); a PMOS source per IF1 node
* supplies the stage-1 current plus the quad's own bias.  The quads'
* drains sum in current on the IF2 nodes (NMOS sinks, gate at the star of
* the load resistors).  Pins and the LO1 polarity switch are unchanged.

.subckt bias vdd vss iref vpb vpx vg1 vlo1 vlo2
XMNREF iref iref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMNP vpb iref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMPD vpb vpb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 m=1
XMNX vpx iref vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XRX vdd tx vss rppd w=1u l=5.54u
XMPX vpx vpx tx vdd sg13_lv_pmos w=8u l=0.5u ng=4 m=1
XMP1 vg1 vpb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 m=1
XMR1 vg1 vg1 sr1 vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XRR1 sr1 vss vss rppd w=1u l=1.90u
XMP3 vlo1 vpb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XMR3 vlo1 vlo1 sr3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRR3 sr3 vss vss rppd w=1u l=32.3u
XMN4 vlo2 iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XRR4 vdd r4 vss rppd w=1u l=13.7u
XMR4 r4 vlo2 vlo2 vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
.ends bias

* half a feeds the LO2-I quad, half b the LO2-Q quad
.subckt mixer_rf vss gp gn lop lon xap xan xbp xbn
XMGP ap gp sp vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMGN an gn sn vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XRSP sp vss vss rppd w=8u l=2.61u
XRSN sn vss vss rppd w=8u l=2.61u
XMS1 xap lop ap vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XMS2 xan lon ap vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XMS3 xan lop an vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XMS4 xap lon an vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XMGP2 bp gp sp2 vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMGN2 bn gn sn2 vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XRSP2 sp2 vss vss rppd w=8u l=2.61u
XRSN2 sn2 vss vss rppd w=8u l=2.61u
XMS5 xbp lop bp vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XMS6 xbn lon bp vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XMS7 xbn lop bn vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1
XMS8 xbp lon bn vss sg13_lv_nmos w=10u l=0.13u ng=5 m=1
.ends mixer_rf

.subckt mixer_if vdd vss vpx sp sn lop lon outp outn
XMBP sp vpx tp vdd sg13_lv_pmos w=96u l=0.5u ng=48 m=1
XMBN sn vpx tn vdd sg13_lv_pmos w=96u l=0.5u ng=48 m=1
XRBP vdd tp vss rppd w=12u l=5.54u
XRBN vdd tn vss rppd w=12u l=5.54u
XMS1 outp lop sp vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1
XMS2 outn lon sp vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1
XMS3 outn lop sn vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1
XMS4 outp lon sn vdd sg13_lv_pmos w=32u l=0.13u ng=16 m=1
.ends mixer_if

.subckt if2_load vss oip oin oqp oqn
XR1 oip cm vss rppd w=2u l=120u
XR2 oin cm vss rppd w=2u l=120u
XR3 oqp cm vss rppd w=2u l=120u
XR4 oqn cm vss rppd w=2u l=120u
XMN1 oip cm vss vss sg13_lv_nmos w=96u l=1u ng=48 m=1
XMN2 oin cm vss vss sg13_lv_nmos w=96u l=1u ng=48 m=1
XMN3 oqp cm vss vss sg13_lv_nmos w=96u l=1u ng=48 m=1
XMN4 oqn cm vss vss sg13_lv_nmos w=96u l=1u ng=48 m=1
.ends if2_load

.subckt downconverter vdd vss iref rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn s1 s2 ifip ifin ifqp ifqn
XBIAS vdd vss iref vpb vpx vg1 vlo1 vlo2 bias
XCRP rfp grfp vg1 vss rf_coupler
XCRN rfn grfn vg1 vss rf_coupler
XC1IP lo1ip a1ip vlo1 vss lo_coupler
XC1IN lo1in a1in vlo1 vss lo_coupler
XC1QP lo1qp a1qp vlo1 vss lo_coupler
XC1QN lo1qn a1qn vlo1 vss lo_coupler
XSWI vdd vss vdd a1ip a1in g1ip g1in lo1_polarity_switch
XSWQ vdd s2 s1 a1qp a1qn g1qp g1qn lo1_polarity_switch
* each first mixer has two identical halves: a feeds the LO2-I core, b the LO2-Q core
XM1I vss grfp grfn g1ip g1in xap xan xdp xdn mixer_rf
XM1Q vss grfp grfn g1qp g1qn xcp xcn xbp xbn mixer_rf
XC2IP lo2ip l2ip vlo2 vss lo_coupler
XC2IN lo2in l2in vlo2 vss lo_coupler
XC2QP lo2qp l2qp vlo2 vss lo_coupler
XC2QN lo2qn l2qn vlo2 vss lo_coupler
* double quadrature: I2 = I1*LO2I + Q1*LO2Q, Q2 = Q1*LO2I - I1*LO2Q
XM2A vdd vss vpx xap xan l2ip l2in oip oin mixer_if
XM2B vdd vss vpx xbp xbn l2qp l2qn oip oin mixer_if
XM2C vdd vss vpx xcp xcn l2ip l2in oqp oqn mixer_if
XM2D vdd vss vpx xdp xdn l2qp l2qn oqn oqp mixer_if
XLOAD vss oip oin oqp oqn if2_load
XPPF vss oip oqp oin oqn ifip ifqp ifin ifqn ppf
.ends downconverter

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

* LO1 pass switch: one PMOS. The LO1 common mode sits near 1.04 V (vlo1, a
* switch replica), where an NMOS with its gate at vdd has 0.16 V of Vgs and
* only adds junction capacitance; the transmission gate of the first design
* lost its NMOS half for nothing. On: gate at 0 V (Vsg ~1 V); off: gate at
* vdd (Vsg <= 0.13 V at the LO peak). 16u so that Ron (~150 ohm) against
* the mixer gate and its ~100 fF of wiring keeps the pole near 6 GHz.
* ---------------------------------------------------------------------------
.subckt lo_pass a b pg vdd
XMP a pg b vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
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

* polyphase: R 9e3 10e3 11e3 12e3, poles 14e6 21e6 31e6 46e6
.subckt ppf_section1 vss ip qp in qn oip oqp oin oqn
XR1 ip oip vss rppd w=2u l=69.34u
XR2 qp oqp vss rppd w=2u l=69.34u
XR3 in oin vss rppd w=2u l=69.34u
XR4 qn oqn vss rppd w=2u l=69.34u
XC1 qp oip cap_cmim w=28.97u l=28.97u m=1
XC2 in oqp cap_cmim w=28.97u l=28.97u m=1
XC3 qn oin cap_cmim w=28.97u l=28.97u m=1
XC4 ip oqn cap_cmim w=28.97u l=28.97u m=1
.ends ppf_section1

.subckt ppf_section2 vss ip qp in qn oip oqp oin oqn
XR1 ip oip vss rppd w=2u l=77.08u
XR2 qp oqp vss rppd w=2u l=77.08u
XR3 in oin vss rppd w=2u l=77.08u
XR4 qn oqn vss rppd w=2u l=77.08u
XC1 qp oip cap_cmim w=22.42u l=22.42u m=1
XC2 in oqp cap_cmim w=22.42u l=22.42u m=1
XC3 qn oin cap_cmim w=22.42u l=22.42u m=1
XC4 ip oqn cap_cmim w=22.42u l=22.42u m=1
.ends ppf_section2

.subckt ppf_section3 vss ip qp in qn oip oqp oin oqn
XR1 ip oip vss rppd w=2u l=84.81u
XR2 qp oqp vss rppd w=2u l=84.81u
XR3 in oin vss rppd w=2u l=84.81u
XR4 qn oqn vss rppd w=2u l=84.81u
XC1 qp oip cap_cmim w=17.59u l=17.59u m=1
XC2 in oqp cap_cmim w=17.59u l=17.59u m=1
XC3 qn oin cap_cmim w=17.59u l=17.59u m=1
XC4 ip oqn cap_cmim w=17.59u l=17.59u m=1
.ends ppf_section3

.subckt ppf_section4 vss ip qp in qn oip oqp oin oqn
XR1 ip oip vss rppd w=2u l=92.54u
XR2 qp oqp vss rppd w=2u l=92.54u
XR3 in oin vss rppd w=2u l=92.54u
XR4 qn oqn vss rppd w=2u l=92.54u
XC1 qp oip cap_cmim w=13.81u l=13.81u m=1
XC2 in oqp cap_cmim w=13.81u l=13.81u m=1
XC3 qn oin cap_cmim w=13.81u l=13.81u m=1
XC4 ip oqn cap_cmim w=13.81u l=13.81u m=1
.ends ppf_section4

.subckt ppf vss ip qp in qn oip oqp oin oqn
X1 vss ip qp in qn n1ip n1qp n1in n1qn ppf_section1
X2 vss n1ip n1qp n1in n1qn n2ip n2qp n2in n2qn ppf_section2
X3 vss n2ip n2qp n2in n2qn n3ip n3qp n3in n3qn ppf_section3
X4 vss n3ip n3qp n3in n3qn oip oqp oin oqn ppf_section4
.ends ppf


