## Noise at tt

By hand at 27 C, 4kT = 1.65761e-20 J. Per side, with (gm/gm1)^2 of 1, 0.32653 and 0.08163:
flicker 4e-16 + 2e-16 x 0.32653 + 5e-16 x 0.08163 = 5.0612e-16 V^2/Hz,
thermal 1.7760e-17 + 4.1440e-17 x 0.32653 + 6.6304e-17 x 0.08163 = 3.6704e-17 V^2/Hz,
so twice their sum gives 31.82 nV/rtHz of flicker, 8.57 of thermal noise and 32.95 together.

| Device | W L m, um2 | flicker x W L, V^2 um^2/Hz | gamma | gm, uS |
|---|---|---|---|---|
| M1 (input pair) | 100.0 | 4.0000e-14 | 0.750 | 700 |
| M4 (folding source) | 200.0 | 4.0000e-14 | 1.000 | 400 |
| M10 (CMFB sink) | 100.0 | 5.0000e-14 | 0.800 | 200 |
