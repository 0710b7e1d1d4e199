<!-- Sizing report stand-in with a letter O for a zero in the prediction at ss -->
# fdota sizing

## Predictions

| Figure | tt | ss | ff |
|---|---|---|---|
| trim step, mV | 0.300 | 0.353 | 0.248 |
| sigma of cmc - vbn_ref, mV | 1.26 | 1.3O | 1.26 |
| input noise at 10 kHz, nV/rtHz | 22.6 | 26.7 | 18.3 |
