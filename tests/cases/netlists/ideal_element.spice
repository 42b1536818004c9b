* A block that hides an ideal resistor: must be refused.
.subckt downconverter vdd vss iref rfp rfn lo1ip lo1in lo1qp lo1qn lo2ip lo2in lo2qp lo2qn s1 s2 ifip ifin ifqp ifqn
R1 rfp ifip 1k
.ends downconverter
