# Ring and spread studies

Written by `aldrift verify --corner tt --jobs 2` from the fitted models of this build, in 463 s. The transistor-level runs use the kit subcircuits with a source of each device's shift on its gate.

## Ring frequency

The calculator's ring at each instance's mean shifts against the transistor-level ring, with the specification's limit of 10 % and our goal of 3 %.

| corner | stress time s | calculator MHz | ngspice MHz | error % | limit |
| --- | --- | --- | --- | --- | --- |
| fresh | 0 | 766.635 | 709.540 | +8.05 | pass |
| tt_aged_1y | 3.15576e+07 | 759.213 | 702.341 | +8.10 | pass |
| tt_aged_3y | 9.46728e+07 | 757.780 | 700.954 | +8.11 | pass |
| tt_aged_10y | 3.15576e+08 | 755.888 | 699.124 | +8.12 | pass |

From fresh to tt_aged_10y the calculator's frequency drifts by -1.402 % and ngspice's by -1.468 %.

Stage delays in ps, the calculator's at its settled slews and ngspice's averaged over the five measured cycles (rise and fall name the output edge):

| stage | cell | rise calculator | rise ngspice | fall calculator | fall ngspice | tt_aged_10y rise calculator | tt_aged_10y rise ngspice | tt_aged_10y fall calculator | tt_aged_10y fall ngspice |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| s0 | sg13g2_nand3_1 | 49.24 | 54.30 | 59.90 | 64.15 | 50.43 | 55.96 | 60.30 | 64.60 |
| s1 | sg13g2_a22oi_1 | 69.88 | 72.32 | 61.66 | 68.05 | 71.80 | 74.36 | 61.73 | 68.20 |
| s2 | sg13g2_nand3_1 | 42.82 | 45.16 | 62.66 | 69.67 | 43.62 | 46.24 | 63.23 | 70.11 |
| s3 | sg13g2_a22oi_1 | 69.81 | 73.01 | 60.26 | 65.99 | 71.73 | 75.10 | 60.34 | 66.14 |
| s4 | sg13g2_nand3_1 | 42.82 | 45.11 | 62.66 | 69.72 | 43.62 | 46.19 | 63.23 | 70.15 |
| s5 | sg13g2_a22oi_1 | 69.81 | 73.07 | 60.26 | 65.99 | 71.73 | 75.15 | 60.34 | 66.13 |
| s6 | sg13g2_nand3_1 | 42.82 | 45.11 | 62.66 | 69.72 | 43.62 | 46.19 | 63.23 | 70.15 |
| s7 | sg13g2_a22oi_1 | 69.81 | 73.11 | 60.26 | 65.99 | 71.73 | 75.20 | 60.34 | 66.13 |
| s8 | sg13g2_nand3_1 | 42.82 | 45.11 | 62.66 | 69.72 | 43.62 | 46.19 | 63.23 | 70.15 |
| s9 | sg13g2_a22oi_1 | 69.81 | 73.22 | 60.26 | 66.03 | 71.73 | 75.31 | 60.34 | 66.18 |
| s10 | sg13g2_nand3_1 | 47.93 | 51.99 | 73.59 | 82.85 | 48.84 | 53.20 | 74.19 | 83.32 |

## Ring sigma

The Monte Carlo through the calculator and through the transistor-level ring, on the same chips fresh and at 3.15576e+08 s. 100 of 100 chips lie inside the fitted box at both times; outside: none. The relative sigma of the aged frequency is held to 10 % of ngspice's, and the sigma of each chip's drift to 30 %. The transistor-level means carry the 0.17 % bias of the Monte Carlo's step and are not judged.

| | fresh mean MHz | aged mean MHz | aged sigma MHz | aged sigma % of mean | chip drift mean % | chip drift sigma % |
| --- | --- | --- | --- | --- | --- | --- |
| calculator | 766.047 | 755.330 | 4.4423 | 0.5881 | -1.3991 | 0.0775 |
| ngspice | 707.788 | 697.469 | 4.1534 | 0.5955 | -1.4579 | 0.0837 |

Relative sigma ratio 0.988, pass. Drift sigma ratio 0.926, pass. The calculator's two Monte Carlos took 5.4 s in one process. The transistor-level ones took 793 s of ngspice, 402 s on 2 sessions side by side, 146 times the calculator's time.

## Stage spread

Stage s4 (sg13g2_nand3_1:A->Y:B1C1) at 3.15576e+08 s, at its input slew and load in the ring at the mean shifts. 100 of 100 samples are held (outside the box: none). A sigma from 100 samples carries about 7 % sampling error of its own.

| edge | slew ps | load fF | sigma surrogate ps | sigma ngspice ps | limit ps | sigma linearised ps | bound ps | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 47.99 | 2.895 | 0.9597 | 0.9651 | 1.000 | 0.9663 | 0.2899 | pass |
| cell_fall | 42.82 | 2.974 | 1.5131 | 1.4828 | 1.000 | 1.4848 | 0.4454 | pass |

Per-device slopes from ngspice at plus and minus one sigma, ps/mV:

| device | sigma mV | cell_rise slope | cell_fall slope |
| --- | --- | --- | --- |
| XP0 | 13.916 | 0.06943 | 0.00458 |
| XP1 | 12.515 | -0.00026 | -0.00060 |
| XP2 | 11.357 | -0.00026 | -0.00059 |
| XN1 | 14.543 | 0.00034 | 0.03052 |
| XN2 | 15.760 | 0.00033 | 0.01928 |
| XN0 | 14.497 | 0.00071 | 0.09536 |

## Verdict

PASS
