<!-- Sizing report stand-in for the budget cases: three instances and their root sum of squares -->
# fdota sizing

## Predictions

| Figure | tt | ss | ff |
|---|---|---|---|
| sigma of cmc - vbn_ref, mV | 0.70 | 0.90 | 0.60 |

## Spread of cmc - vbn_ref

Each instance's share of sigma(cmc - vbn_ref) at each corner's operating point.

| Instance | Role | tt | ss | ff |
|---|---|---|---|---|
| XMR4 | replica M4 | 0.600 | 0.800 | 0.400 |
| XM3 | tail | 0.300 | 0.400 | 0.400 |
| XM10 | CMFB sink | 0.200 | 0.100 | 0.200 |
| root sum of squares, mV | | 0.700 | 0.900 | 0.600 |

## Noise at tt

| Device | W L m, um2 | flicker x W L, V^2 um^2/Hz | gamma | gm, uS |
|---|---|---|---|---|
| M1 (input pair) | 100.0 | 4.0000e-14 | 0.750 | 700 |
