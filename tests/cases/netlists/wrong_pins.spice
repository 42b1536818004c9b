* A block whose ports differ from its specification.
.subckt downconverter vdd vss rfp rfn ifip ifin
XR1 rfp ifip vss rppd w=1u l=10u
.ends downconverter
