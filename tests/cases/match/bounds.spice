* Each net is named by its total in fF and has one capacitor to vss. Below 50 fF the 1 fF floor is the bound,
* and at 100 fF the bound is 2% of the larger total. The values are written in several SPICE forms.
.subckt bounds c10 c10_99 c11 c11_01 c98 c100 c101_9 c102_1 vss
C0 c10 vss 1e-14
C1 c10_99 vss 10.99f
C2 c11 vss 11fF
C3 c11_01 vss 0.01101p
C4 c98 vss 9.8e-14
C5 c100 vss 100f
C6 c101_9 vss 101.9F
C7 c102_1 vss 0.1021P
.ends bounds
