* Four couplings of signoff's extraction of cmfb_caps, rounded to 10 aF. c0_top/c3_top and c0_bot/c3_bot are pairs,
* so C(c0_bot, c3_top) 4.52 fF is compared with C(c3_bot, c0_top) 0.25 fF.
.subckt cmfb_caps c0_top c0_bot c3_top c3_bot
C0 c0_bot c0_top 3.20f
C1 c0_bot c3_top 4.52f
C2 c3_bot c3_top 3.09f
C3 c3_bot c0_top 0.25f
.ends cmfb_caps
