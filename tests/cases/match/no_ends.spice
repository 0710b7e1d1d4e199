* The subcircuit is not closed.
.subckt garbled a b vss
C0 a vss 1f
C1 b vss 1f
