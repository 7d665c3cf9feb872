# Ring, path and spread studies

Written by `aldrift verify --corner tt --jobs 6` from the fitted models of this build, the ring and spread studies in 38 s and the path in 2 s. The transistor-level runs use the kit subcircuits with a source of each device's shift on its gate.

## Ring frequency

The calculator's ring at each instance's mean shifts against the transistor-level ring, with the specification's limit of 10 % and our goal of 3 %.

| corner | stress time s | calculator MHz | ngspice MHz | error % | limit |
| --- | --- | --- | --- | --- | --- |
| fresh | 0 | 699.753 | 709.540 | -1.38 | pass |
| tt_aged_1y | 3.15576e+07 | 692.007 | 702.341 | -1.47 | pass |
| tt_aged_3y | 9.46728e+07 | 690.507 | 700.954 | -1.49 | pass |
| tt_aged_10y | 3.15576e+08 | 688.523 | 699.124 | -1.52 | pass |

From fresh to tt_aged_10y the calculator's frequency drifts by -1.605 % and ngspice's by -1.468 %.

Stage delays in ps, the calculator's at its settled slews and ngspice's averaged over the five measured cycles (rise and fall name the output edge):

| stage | cell | rise calculator | rise ngspice | fall calculator | fall ngspice | tt_aged_10y rise calculator | tt_aged_10y rise ngspice | tt_aged_10y fall calculator | tt_aged_10y fall ngspice |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| s0 | sg13g2_nand3_1 | 52.68 | 54.30 | 66.76 | 64.15 | 54.27 | 55.96 | 67.28 | 64.60 |
| s1 | sg13g2_a22oi_1 | 75.00 | 72.32 | 69.31 | 68.05 | 77.26 | 74.36 | 69.56 | 68.20 |
| s2 | sg13g2_nand3_1 | 46.45 | 45.16 | 69.21 | 69.67 | 47.59 | 46.24 | 69.80 | 70.11 |
| s3 | sg13g2_a22oi_1 | 75.37 | 73.01 | 67.21 | 65.99 | 77.66 | 75.10 | 67.41 | 66.14 |
| s4 | sg13g2_nand3_1 | 46.25 | 45.11 | 69.25 | 69.72 | 47.37 | 46.19 | 69.84 | 70.15 |
| s5 | sg13g2_a22oi_1 | 75.38 | 73.07 | 67.14 | 65.99 | 77.67 | 75.15 | 67.35 | 66.13 |
| s6 | sg13g2_nand3_1 | 46.24 | 45.11 | 69.25 | 69.72 | 47.36 | 46.19 | 69.84 | 70.15 |
| s7 | sg13g2_a22oi_1 | 75.38 | 73.11 | 67.14 | 65.99 | 77.67 | 75.20 | 67.35 | 66.13 |
| s8 | sg13g2_nand3_1 | 46.24 | 45.11 | 69.25 | 69.72 | 47.36 | 46.19 | 69.84 | 70.15 |
| s9 | sg13g2_a22oi_1 | 75.38 | 73.22 | 67.14 | 66.03 | 77.67 | 75.31 | 67.35 | 66.18 |
| s10 | sg13g2_nand3_1 | 52.27 | 51.99 | 80.74 | 82.85 | 53.50 | 53.20 | 81.38 | 83.32 |

Fresh net slews in ps, 20 to 80 %, on each stage's output net, the calculator's against ngspice's (not judged):

| net | rise calculator | rise ngspice | error % | fall calculator | fall ngspice | error % |
| --- | --- | --- | --- | --- | --- | --- |
| n0 | 36.36 | 39.96 | -9.01 | 54.04 | 55.75 | -3.08 |
| n1 | 44.36 | 48.73 | -8.97 | 50.36 | 53.44 | -5.76 |
| n2 | 32.14 | 33.01 | -2.61 | 54.95 | 59.10 | -7.02 |
| n3 | 44.46 | 48.94 | -9.16 | 49.83 | 53.00 | -5.99 |
| n4 | 32.02 | 32.97 | -2.90 | 54.97 | 59.13 | -7.04 |
| n5 | 44.46 | 48.94 | -9.14 | 49.81 | 53.00 | -6.01 |
| n6 | 32.02 | 32.97 | -2.90 | 54.97 | 59.14 | -7.05 |
| n7 | 44.46 | 48.93 | -9.13 | 49.81 | 53.00 | -6.01 |
| n8 | 32.02 | 32.97 | -2.90 | 54.97 | 59.14 | -7.05 |
| n9 | 44.46 | 48.50 | -8.32 | 49.81 | 52.30 | -4.75 |
| tap | 38.19 | 40.37 | -5.39 | 68.14 | 77.08 | -11.61 |

## Ring sigma

The Monte Carlo through the calculator against the transistor-level ring Monte Carlo of reports/ring_reference.csv (written by `make studies`), on the same chips fresh and at 3.15576e+08 s. 100 of 100 chips lie inside the fitted box at both times; outside: none. The relative sigma of the aged frequency is held to 10 % of ngspice's, and the sigma of each chip's drift to 30 %. The transistor-level means carry the 0.17 % bias of the Monte Carlo's step and are not judged.

| | fresh mean MHz | aged mean MHz | aged sigma MHz | aged sigma % of mean | chip drift mean % | chip drift sigma % |
| --- | --- | --- | --- | --- | --- | --- |
| calculator | 699.144 | 687.957 | 4.3085 | 0.6263 | -1.6002 | 0.0901 |
| ngspice | 707.788 | 697.469 | 4.1534 | 0.5955 | -1.4579 | 0.0837 |

Relative sigma ratio 1.052, pass. Drift sigma ratio 1.077, pass. The calculator's two Monte Carlos took 5.9 s in one process.

200 of 200 chip decks hash as in the reference. The chips 0, 10, 20, 30, 40, 50, 60, 70, 80, 90 were run again at both times (20 runs, 101 s of ngspice, 20 s on 6 sessions side by side). Their periods differ from the reference by at most 0.0000 ps (chip 70 at 0 s) against a limit of 0.01 ps, pass.

## Stage spread

Stage s4 (sg13g2_nand3_1:A->Y:B1C1) at 3.15576e+08 s, at its input slew and load in the ring at the mean shifts. 100 of 100 samples are held (outside the box: none). A sigma from 100 samples carries about 7 % sampling error of its own.

| edge | slew ps | load fF | sigma surrogate ps | sigma ngspice ps | limit ps | sigma linearised ps | bound ps | verdict |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cell_rise | 49.63 | 2.896 | 1.2770 | 1.3151 | 1.000 | 1.3176 | 0.3953 | pass |
| cell_fall | 45.23 | 2.975 | 1.7609 | 1.7558 | 1.000 | 1.7585 | 0.5275 | pass |

Per-device slopes from ngspice at plus and minus one sigma, ps/mV:

| device | sigma mV | cell_rise slope | cell_fall slope |
| --- | --- | --- | --- |
| XP0 | 13.916 | 0.09467 | 0.00505 |
| XP1 | 12.515 | -0.00032 | -0.00063 |
| XP2 | 11.357 | -0.00032 | -0.00063 |
| XN1 | 14.543 | 0.00043 | 0.02771 |
| XN2 | 15.760 | 0.00041 | 0.01883 |
| XN0 | 14.497 | 0.00094 | 0.11618 |

## Six-cell path

The chain u1 sg13g2_nand3_1 A, u2 sg13g2_a22oi_1 A1, u3 sg13g2_o21ai_1 A1, u4 sg13g2_xnor2_1 A, u5 sg13g2_mux2_1 A0, u6 sg13g2_buf_8 A drives 50 fF, its side inputs held by set_case_analysis. OpenSTA times it on the fresh Liberty with the SDF that the calculator writes at each stress time (report_checks from the input port to the output port). The transistor-level chain has its side inputs on the rails, each instance at its own mean shifts, and our driver waveform at the input (100 ps rise and 100 ps fall from 20 to 80 %), each edge from the DC operating point of its first level, at a maximum step of 2 ps. Delays are taken at 50 %. The limit is the specification's 10 % and our goal 3 %.

| corner | stress time s | path input | OpenSTA ps | ngspice ps | error % | goal | limit |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fresh | 0 | rise | 589.01 | 572.88 | +2.82 | met | pass |
| fresh | 0 | fall | 574.56 | 550.74 | +4.32 | missed | pass |
| tt_aged_1y | 3.15576e+07 | rise | 595.84 | 579.11 | +2.89 | met | pass |
| tt_aged_1y | 3.15576e+07 | fall | 582.62 | 558.10 | +4.39 | missed | pass |
| tt_aged_3y | 9.46728e+07 | rise | 597.17 | 580.33 | +2.90 | met | pass |
| tt_aged_3y | 9.46728e+07 | fall | 584.20 | 559.54 | +4.41 | missed | pass |
| tt_aged_10y | 3.15576e+08 | rise | 598.94 | 581.94 | +2.92 | met | pass |
| tt_aged_10y | 3.15576e+08 | fall | 586.29 | 561.45 | +4.43 | missed | pass |

The largest error is +4.43 % at tt_aged_10y with a fall input.

Stage errors in %, OpenSTA's stage delay (the SDF entry it took) against ngspice's, from the stage input's crossing to the stage output's:

| stage | cell | arc | fresh rise | fresh fall | tt_aged_1y rise | tt_aged_1y fall | tt_aged_3y rise | tt_aged_3y fall | tt_aged_10y rise | tt_aged_10y fall |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| u1 | sg13g2_nand3_1 | A->Y:B1C1 | +3.33 | +1.77 | +3.42 | +1.76 | +3.43 | +1.76 | +3.46 | +1.76 |
| u2 | sg13g2_a22oi_1 | A1->Y:A21B10B20 | +1.67 | +9.13 | +1.75 | +9.31 | +1.77 | +9.34 | +1.80 | +9.38 |
| u3 | sg13g2_o21ai_1 | A1->Y:A20B11 | +1.76 | +5.88 | +1.91 | +5.95 | +1.94 | +5.96 | +1.97 | +5.98 |
| u4 | sg13g2_xnor2_1 | A->Y:B1 | +1.93 | +1.66 | +1.97 | +1.77 | +1.98 | +1.79 | +1.99 | +1.82 |
| u5 | sg13g2_mux2_1 | A0->X:A11S0 | +5.51 | +7.84 | +5.54 | +7.90 | +5.54 | +7.91 | +5.55 | +7.93 |
| u6 | sg13g2_buf_8 | A->X:none | +1.29 | -0.48 | +1.37 | -0.44 | +1.39 | -0.43 | +1.41 | -0.42 |

Fresh stage delays and output slews in ps (rise and fall name the path input's edge; slews are 20 to 80 % and not judged):

| stage | input edge | OpenSTA delay | ngspice delay | error % | calculator slew | ngspice slew | slew error % |
| --- | --- | --- | --- | --- | --- | --- | --- |
| u1 | rise (rise to fall) | 88.61 | 85.76 | +3.33 | 65.40 | 67.85 | -3.61 |
| u2 | rise (fall to rise) | 83.01 | 81.64 | +1.67 | 49.78 | 53.89 | -7.62 |
| u3 | rise (rise to fall) | 84.20 | 82.74 | +1.76 | 57.60 | 57.06 | +0.95 |
| u4 | rise (fall to fall) | 101.31 | 99.40 | +1.93 | 34.20 | 32.69 | +4.62 |
| u5 | rise (fall to fall) | 141.36 | 133.97 | +5.51 | 48.19 | 44.14 | +9.17 |
| u6 | rise (fall to fall) | 90.52 | 89.37 | +1.29 | 30.92 | 31.44 | -1.64 |
| u1 | fall (fall to rise) | 61.90 | 60.82 | +1.77 | 43.70 | 43.07 | +1.47 |
| u2 | fall (rise to fall) | 75.83 | 69.49 | +9.13 | 54.86 | 55.80 | -1.69 |
| u3 | fall (fall to rise) | 122.15 | 115.36 | +5.88 | 98.29 | 99.20 | -0.91 |
| u4 | fall (rise to rise) | 113.87 | 112.01 | +1.66 | 29.56 | 29.34 | +0.77 |
| u5 | fall (rise to rise) | 112.48 | 104.30 | +7.84 | 53.64 | 50.34 | +6.56 |
| u6 | fall (rise to rise) | 88.33 | 88.75 | -0.48 | 34.61 | 35.29 | -1.94 |

The derate file at 3.15576e+08 s gives each instance a late and an early factor per output edge, the greatest and least aged over fresh delay of its enabled arcs that end in that edge, from the calculator's own timing at the instance's operating point. OpenSTA's -rise and -fall select the edge at the arc's input, so the factor of a rising output is written on the -fall line of an inverting arc.

| instance | enabled arcs | rising output late | early | line | falling output late | early | line |
| --- | --- | --- | --- | --- | --- | --- | --- |
| u1 | A->Y:B1C1 | 1.0326 | 1.0326 | -fall | 1.0034 | 1.0034 | -rise |
| u2 | A1->Y:A21B10B20 | 1.0301 | 1.0301 | -fall | 1.0031 | 1.0031 | -rise |
| u3 | A1->Y:A20B11 | 1.0313 | 1.0313 | -fall | 1.0063 | 1.0063 | -rise |
| u4 | A->Y:B1 | 1.0187 | 1.0187 | -rise | 1.0182 | 1.0182 | -fall |
| u5 | A0->X:A11S0 | 1.0179 | 1.0179 | -rise | 1.0212 | 1.0212 | -fall |
| u6 | A->X:none | 1.0171 | 1.0171 | -rise | 1.0194 | 1.0194 | -fall |

OpenSTA times the path on the fresh Liberty alone and with that file, without an SDF (a report figure, not judged):

| path input | Liberty alone ps | Liberty with derate ps | SDF fresh ps | SDF ps | ngspice fresh ps | ngspice ps |
| --- | --- | --- | --- | --- | --- | --- |
| rise | 626.10 | 636.85 | 589.01 | 598.94 | 572.88 | 581.94 |
| fall | 595.60 | 607.75 | 574.56 | 586.29 | 550.74 | 561.45 |

The fresh Liberty alone is not the fresh SDF (its tables hold the slowest side state), so drift is compared with drift. Each is the aged figure less its own fresh one: the derated path less the Liberty alone, the aged SDF less the fresh SDF, and ngspice aged less fresh.

| path input | derate drift ps | SDF drift ps | ngspice drift ps | derate drift % | SDF drift % | ngspice drift % |
| --- | --- | --- | --- | --- | --- | --- |
| rise | 10.75 | 9.93 | 9.06 | +1.72 | +1.69 | +1.58 |
| fall | 12.16 | 11.73 | 10.71 | +2.04 | +2.04 | +1.94 |

Every stage delay that OpenSTA reports is held to the calculator's own within 0.01 ps; 0 of 48 differ. The study took 2.5 s: 1.8 s for the calculator and its SDF, 0.6 s for OpenSTA and 0.1 s for the transistor-level runs (8.1 s of ngspice in 6 sessions side by side, read from the cache of an earlier run).

## Verdict

PASS
