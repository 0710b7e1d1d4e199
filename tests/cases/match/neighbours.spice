* Four pairs whose totals agree, each with two neighbours that take up the difference. In fF:
*   a: out ap 5 against an 3.99, tail ap 3 against an 4.01, each 1.01 apart, just past the 1 fF floor
*   b: out bp 5 against bn 4.01, tail bp 3 against bn 3.99, each 0.99 apart, just inside the floor
*   c: out cp 102.1 against cn 100, vss cp 100 against cn 102.1, each 2.1 apart, just past 2% (2.042)
*   d: out dp 101.9 against dn 100, vss dp 100 against dn 101.9, each 1.9 apart, just inside 2% (2.038)
.subckt neighbours ap an bp bn cp cn dp dn out tail vss
C0 ap out 5f
C1 an out 3.99f
C2 ap tail 3f
C3 an tail 4.01f
C4 bp out 5f
C5 bn out 4.01f
C6 bp tail 3f
C7 bn tail 3.99f
C8 cp out 102.1f
C9 cn out 100f
C10 cp vss 100f
C11 cn vss 102.1f
C12 dp out 101.9f
C13 dn out 100f
C14 dp vss 100f
C15 dn vss 101.9f
.ends neighbours
