<!-- Sizing report stand-in for the budget cases without the section on the spread of cmc - vbn_ref -->
# fdota sizing

## Predictions

| Figure | tt | ss | ff |
|---|---|---|---|
| sigma of cmc - vbn_ref, mV | 0.70 | 0.90 | 0.60 |

## Noise at tt

| Device | W L m, um2 | flicker x W L, V^2 um^2/Hz | gamma | gm, uS |
|---|---|---|---|---|
| M1 (input pair) | 100.0 | 4.0000e-14 | 0.750 | 700 |
