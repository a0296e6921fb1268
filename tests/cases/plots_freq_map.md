# Frequency map

A small map for the plot readers, in the layout of `make freq_map`. The numbers are invented.

## tt

| band | code | 0.3 V | 0.9 V | 1.5 V |
|---|---|---|---|---|
| 0 | 25 | 2.1000 | 2.1500 | 2.1600 |
| 1 | 24 | 2.1200 | miss | 2.1800 |

## ss_cold

| band | code | 0.3 V | 0.9 V | 1.5 V |
|---|---|---|---|---|
| 0 | 25 | 2.0000 | 2.0400 | 2.0500 |
| 1 | 24 | 2.0200 | 2.0600 | 2.0700 |

## ff_hot

| band | code | 0.3 V | 0.9 V | 1.5 V |
|---|---|---|---|---|
| 0 | 25 | 2.2000 | 2.2600 | 2.2700 |
| 1 | 24 | 2.2200 | 2.2800 | 2.2900 |
