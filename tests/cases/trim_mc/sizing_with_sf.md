<!-- Sizing report stand-in that predicts at sf too, so that unknown_corner.csv gets as far as the limits -->
# fdota sizing

## Predictions

| Figure | tt | ss | ff | sf |
|---|---|---|---|---|
| trim step, mV | 0.300 | 0.353 | 0.248 | 0.301 |
| sigma of cmc - vbn_ref, mV | 1.26 | 1.30 | 1.26 | 1.28 |
| input noise at 10 kHz, nV/rtHz | 22.6 | 26.7 | 18.3 | 22.9 |
