# Amplitude map, invented test case

Made-up numbers in the layout of the amplitude sweep's table, for the plot tests only.

## edge 0

| code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 6 | 0.30 | 0.25 | 0.35 |
| 8 | 0.40 | 0.35 | 0.45 |
| 10 | 0.50 | 0.45 | 0.55 |

## edge 1

| code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 6 | 0.32 | 0.27 | 0.37 |
| 8 | 0.42 | 0.37 | 0.47 |
| 10 | 0.52 | 0.47 | 0.57 |
