* The value of C1 is missing.
.subckt garbled a b vss
C0 a vss 1f
C1 b vss
.ends garbled
