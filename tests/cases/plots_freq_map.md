# Frequency map

A small map for the plot readers, in the layout of `make freq_map`. The numbers are invented.

## tt

| band | code | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | 1.1 V | 1.2 V | 1.3 V | 1.4 V | 1.5 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 25 | 2.1000 | 2.1100 | 2.1200 | 2.1300 | 2.1380 | 2.1440 | 2.1480 | 2.1500 | 2.1510 | 2.1520 | 2.1530 | 2.1540 | 2.1550 |
| 1 | 24 | 2.1200 | 2.1300 | 2.1400 | 2.1500 | 2.1580 | 2.1640 | miss | 2.1700 | 2.1710 | 2.1720 | 2.1730 | 2.1740 | 2.1750 |

Swing 0.500 to 0.600 V differential peak.
Least overlap 30.0 MHz, band codes 0 to 1.

Misses:

- band 1 at 0.9 V: no oscillation (0.02 V)

Tuning gain of each 0.2 V step (MHz/V):

| band | 0.4 to 0.6 V | 0.6 to 0.8 V | 0.8 to 1.0 V | 1.0 to 1.2 V | 1.2 to 1.4 V | ratio |
|---|---|---|---|---|---|---|
| 0 | 100.0 | 70.0 | 30.0 | 10.0 | 10.0 | 10.00 |
| 1 | 100.0 | 70.0 | 30.0 | 10.0 | 10.0 | 10.00 |

Worst ratio 10.00 at band code 0, gains 10.0 to 100.0 MHz/V over all bands and steps.

Tuning gain at three points (MHz/V, centred difference over 0.1 V either side):

| band | 0.4 V | 0.9 V | 1.4 V |
|---|---|---|---|
| 0 | 100.0 | 30.0 | 10.0 |
| 1 | 100.0 | 30.0 | 10.0 |

## ss_cold

| band | code | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | 1.1 V | 1.2 V | 1.3 V | 1.4 V | 1.5 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 25 | 2.0000 | 2.0100 | 2.0200 | 2.0300 | 2.0380 | 2.0440 | 2.0480 | 2.0500 | 2.0510 | 2.0520 | 2.0530 | 2.0540 | 2.0550 |
| 1 | 24 | 2.0200 | 2.0300 | 2.0400 | 2.0500 | 2.0580 | 2.0640 | 2.0680 | 2.0700 | 2.0710 | 2.0720 | 2.0730 | 2.0740 | 2.0750 |

Swing 0.500 to 0.600 V differential peak.
Least overlap 30.0 MHz, band codes 0 to 1.

Tuning gain of each 0.2 V step (MHz/V):

| band | 0.4 to 0.6 V | 0.6 to 0.8 V | 0.8 to 1.0 V | 1.0 to 1.2 V | 1.2 to 1.4 V | ratio |
|---|---|---|---|---|---|---|
| 0 | 100.0 | 70.0 | 30.0 | 10.0 | 10.0 | 10.00 |
| 1 | 100.0 | 70.0 | 30.0 | 10.0 | 10.0 | 10.00 |

Worst ratio 10.00 at band code 0, gains 10.0 to 100.0 MHz/V over all bands and steps.

Tuning gain at three points (MHz/V, centred difference over 0.1 V either side):

| band | 0.4 V | 0.9 V | 1.4 V |
|---|---|---|---|
| 0 | 100.0 | 30.0 | 10.0 |
| 1 | 100.0 | 30.0 | 10.0 |

## ff_hot

| band | code | 0.3 V | 0.4 V | 0.5 V | 0.6 V | 0.7 V | 0.8 V | 0.9 V | 1.0 V | 1.1 V | 1.2 V | 1.3 V | 1.4 V | 1.5 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 25 | 2.2000 | 2.2100 | 2.2200 | 2.2300 | 2.2380 | 2.2440 | 2.2480 | 2.2500 | 2.2510 | 2.2520 | 2.2530 | 2.2540 | 2.2550 |
| 1 | 24 | 2.2200 | 2.2300 | 2.2400 | 2.2500 | 2.2580 | 2.2640 | 2.2680 | 2.2700 | 2.2710 | 2.2720 | 2.2730 | 2.2740 | 2.2750 |

Swing 0.500 to 0.600 V differential peak.
Least overlap 30.0 MHz, band codes 0 to 1.

Tuning gain of each 0.2 V step (MHz/V):

| band | 0.4 to 0.6 V | 0.6 to 0.8 V | 0.8 to 1.0 V | 1.0 to 1.2 V | 1.2 to 1.4 V | ratio |
|---|---|---|---|---|---|---|
| 0 | 100.0 | 70.0 | 30.0 | 10.0 | 10.0 | 10.00 |
| 1 | 100.0 | 70.0 | 30.0 | 10.0 | 10.0 | 10.00 |

Worst ratio 10.00 at band code 0, gains 10.0 to 100.0 MHz/V over all bands and steps.

Tuning gain at three points (MHz/V, centred difference over 0.1 V either side):

| band | 0.4 V | 0.9 V | 1.4 V |
|---|---|---|---|
| 0 | 100.0 | 30.0 | 10.0 |
| 1 | 100.0 | 30.0 | 10.0 |
