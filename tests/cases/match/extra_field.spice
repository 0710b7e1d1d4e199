* C1 carries a multiplier after its value.
.subckt garbled a b vss
C0 a vss 1f
C1 b vss 1f m=2
.ends garbled
