# Antenna cases

draw.py draws one sg13_hv_nmos gate (W = 1.0 µm, L = 0.45 µm, so 0.45 µm² of gate) from Activ, GatPoly, Cont, Metal1 and ThickGateOx. The gate is contacted on field poly to a Metal1 strap 0.5 µm wide that reaches no diffusion, so the gate net has no protection diode and Ant.b (cumulative metal over gate area at most 200) applies. tests/antenna.rs draws both cases with `klayout -zz -r tests/cases/antenna/draw.py -rd out=DIR` and runs checks/antenna.py on them.

| Case | Strap | Metal1 over gate area | Verdict |
|---|---|---|---|
| long_strap | 300 µm, 150 µm² | 333 | fails Ant.b_Metal1 and, as the ratio is cumulative, Ant.b_Metal2 to Ant.b_TopMetal2 |
| short_strap | 4 µm, 2 µm² | 4.4 | passes |
| past_limit | 184 µm, 92 µm² | 204.4 | fails Ant.b_Metal1 |
| inside_limit | 176 µm, 88 µm² | 195.6 | passes |

The deck reports the long strap's ratio as 333.33 on the gate polygon (-0.225, -0.5; 0.225, 0.5).
