<!-- Sizing report stand-in that predicts at tt and ss only -->
# fdota sizing

## Predictions

| Figure | tt | ss |
|---|---|---|
| trim step, mV | 0.300 | 0.353 |
| sigma of cmc - vbn_ref, mV | 1.26 | 1.30 |
| input noise at 10 kHz, nV/rtHz | 22.6 | 26.7 |
