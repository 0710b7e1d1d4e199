* One pair with three neighbours. In fF:
*   large: wp 195 against wn 200, the largest difference but 1.25 times its 4 fF bound
*   near: wp 10 against wn 10.5, inside
*   small: wp 13 against wn 10, 3.00 times its 1 fF bound, the worst
* The totals, 218 against 220.5, agree within 2%.
.subckt worst_neighbour wp wn large near small
C0 wp large 195f
C1 wn large 200f
C2 wp near 10f
C3 wn near 10.5f
C4 wp small 13f
C5 wn small 10f
.ends worst_neighbour
