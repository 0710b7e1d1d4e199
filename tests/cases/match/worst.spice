* Four pairs, each net with one capacitor to vss. In fF:
*   a: an 12 - ap 10 = 2, 2.00 times its 1 fF bound
*   b: bp 13 - bn 10 = 3, 3.00 times its 1 fF bound, the worst
*   c: cn 10.5 - cp 10 = 0.5, inside
*   d: dp 200 - dn 195 = 5, the largest difference but 1.25 times its 4 fF bound
.subckt worst ap an bp bn cp cn dp dn vss
C0 ap vss 10f
C1 an vss 12f
C2 bp vss 13f
C3 bn vss 10f
C4 cp vss 10f
C5 cn vss 10.5f
C6 dp vss 200f
C7 dn vss 195f
.ends worst
