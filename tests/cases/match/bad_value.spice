* C1 has a value with an unknown suffix.
.subckt garbled a b vss
C0 a vss 1f
C1 b vss 1.2x
.ends garbled
