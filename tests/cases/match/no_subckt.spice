* The capacitors are not inside a subcircuit.
C0 a vss 1f
C1 b vss 1f
