* The two nets of the pair couple only to each other.
.subckt alone inp inn
C0 inp inn 2f
.ends alone
