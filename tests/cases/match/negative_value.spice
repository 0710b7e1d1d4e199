* C1 has a negative value.
.subckt garbled a b vss
C0 a vss 1f
C1 b vss -1.2f
.ends garbled
