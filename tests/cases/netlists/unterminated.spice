* A block whose .subckt never ends: malformed.
.subckt downconverter vdd vss iref rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn s1 s2 ifip ifin ifqp ifqn
XR1 rfp ifip vss rppd w=1u l=10u
