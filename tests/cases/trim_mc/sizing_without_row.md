<!-- Sizing report stand-in without the prediction of sigma of cmc - vbn_ref, whose trim table has only the row of a near name -->
# fdota sizing

## Predictions

| Figure | tt | ss | ff |
|---|---|---|---|
| trim step, mV | 0.300 | 0.353 | 0.248 |
| input noise at 10 kHz, nV/rtHz | 22.6 | 26.7 | 18.3 |

## Trim over the row's 40 seeds

| Figure | tt | ss | ff |
|---|---|---|---|
| samples | 40 | 40 | 40 |
| sigma of cmc - vbn_ref predicted, mV | 1.26 | 1.30 | 1.26 |
| sigma of cmc - vbn_ref in the samples, mV | 1.37 | 1.40 | 1.37 |
