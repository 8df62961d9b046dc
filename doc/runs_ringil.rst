=======================
holdphase ringil record
=======================

Run: ``tclsh bench/ringil.tcl --seeds 1-20 --nominal 1 --jobs 5 --dir D`` on a clean clone of fe3f204
(``make cosim extract`` first), tt, 800 MHz, extracted drawn core with each device's fingers joined,
kit mismatch on at seeds 1 to 20 and off for the nominal part. Each sample is calibrated, searched,
captured and tracked as datasheet section 11 describes, and runs its own null. The table below is
the bench's own table.txt, copied as printed. "ring ps" and "lane ps" are the worst spacing error of
the sample at the differential crossings and at the lane-load inputs, "spe ps" is against the
sample's own null, "spe0 ps" through the nominal beta, "spe1 ps" the window before the last. A
sample that did not meet the settled rule within 96 tracked periods failed and keeps its row with
the figures of its last windows. The samples shared the machine with two CI runs for part of the
time, so their CPU times are high by up to a quarter.

::

    sample   band FINE offset %  ring ps  lane ps  spe1 ps   spe ps  spe0 ps EARLY1  EARLY  beta null ps tracked   CPU s
    nominal     2  355   +0.010    -1.62    +1.20   -23.99   -19.89   -18.66   1.00   0.75 0.692   234.6      56  1452.8
    1           2  315   -0.071    +2.60    -5.07   -53.81   -53.90   -46.38   1.00   1.00 0.655   237.4      96  2261.0  failed: ringil: sample 1 is not settled: early_unbalanced
    2           2  329   -0.041    +3.00    +7.20    -9.41    -5.24    -5.15   1.00   0.75 0.644   236.6      56  1522.3
    3           1  164   +0.009    -2.71    +8.08   -11.60   -11.64    -6.99   1.00   1.00 0.702   243.1      96  1885.8  failed: ringil: sample 3 is not settled: early_unbalanced
    4           2  329   -0.006    +2.58    -6.43   -17.63   -13.35   -13.23   1.00   0.75 0.679   233.0      56  1514.6
    5           2  304   -0.013    +7.84    +7.99   -33.64   -33.72   -28.38   1.00   1.00 0.657   234.0      96  2609.2  failed: ringil: sample 5 is not settled: early_unbalanced
    6           1  198   +0.020    +4.69    +7.48   -21.20   -20.30   -16.94   0.62   0.62 0.698   241.5      80  2084.7
    7           2  355   +0.030    +6.33    -9.39    +5.48    +3.67    +5.73   0.38   0.75 0.676   233.2      32  1353.1
    8           1  232   +0.053    -1.91    -6.46   -23.33   -23.34   -21.58   1.00   1.00 0.674   238.7      96  2367.5  failed: ringil: sample 8 is not settled: early_unbalanced
    9           1  258   -0.029    +3.83    -9.37   -48.44   -48.40   -44.92   1.00   1.00 0.688   248.8      96  2645.7  failed: ringil: sample 9 is not settled: early_unbalanced
    10          2  359   -0.031    -6.09    +4.36    -5.19    -1.86    -1.93   1.00   0.62 0.714   241.4      64  1987.2
    11          2  345   +0.031    -5.16    -8.07    -8.14   -10.46    -8.87   0.00   0.25 0.738   238.1      40  1640.0
    12          1  166   -0.018    +4.03    -4.26    -3.83    -5.19    -6.54   0.31   0.44 0.781   242.6      40  1577.4
    13          1  228   +0.075    +5.49    -8.45   -16.20   -12.78   -11.75   1.00   0.69 0.749   249.7      48  1728.5
    14          1  196   -0.012    -4.92    +5.78   -17.85   -14.66   -13.99   0.75   0.69 0.731   243.0      80  2462.9
    15          2  318   +0.045    -5.02    +5.33   -17.85   -19.04   -27.82   0.50   0.50 0.682   241.6      48  1952.7
    16          2  305   -0.015    +6.31    +8.77   -20.80   -14.70   -13.41   1.00   0.62 0.708   238.3      96  2583.5  failed: ringil: sample 16 is not settled: unsettled
    17          1  166   +0.007    -5.87    -6.93   -30.89   -30.56   -28.68   1.00   1.00 0.708   236.6      96  2436.3  failed: ringil: sample 17 is not settled: early_unbalanced
    18          1  175   +0.027    +3.01    -9.69    -4.03    -0.48    -1.12   1.00   0.75 0.717   234.3      64  1953.7
    19          2  205   -0.033    -1.83    -4.27   -48.47   -48.52   -42.23   1.00   1.00 0.644   241.1      96  2303.9  failed: ringil: sample 19 is not settled: early_unbalanced
    20          2  318   +0.010    +6.71    +9.93    -7.47    -8.60   -19.53   0.50   0.50 0.700   234.3      48  1481.0
    mean        -    -   +0.002    +1.15    -0.67        -   -18.65   -17.69      -      - 0.697       -       -  2017.5
    sigma       -    -   +0.036    +4.79    +7.55        -   +16.54   +14.79      -      - 0.036       -       -   421.8
    worst       -    -   +0.075    +7.84    +9.93        -   -53.90   -46.38      -      - 0.781       -       -  2645.7

Reading of the table:

- Spacing: every sample, the failed ones included, lies within 9.93 ps at the lane-load inputs
  (seed 20, settled) and within 7.84 ps at the crossings, against the 12 ps of the spacing row. The
  nominal part is within 1.62 ps at the crossings and 1.20 ps at the lanes.
- Settling: 8 of the 20 seeds (1, 3, 5, 8, 9, 16, 17, 19) and none of the nominal part failed the
  settled rule. Seven of them read EARLY high in every period of both last windows
  (early_unbalanced), with spe -11.6 to -53.9 ps against their own null: tracking was still slewing
  FINE down at the slow gear after 96 periods. Seed 16 read EARLY high in 0.62 of the last window and
  its two windows differed by more than 5 ps.
- spe of the 12 settled seeds: -20.30 to +3.67 ps, within the 40 ps of spe_mismatch; the nominal part
  -19.89 ps after 56 tracked periods. With the failed seeds the worst is -53.90 ps.
- beta of the samples' own nulls: 0.644 to 0.781 (mean 0.697, sigma 0.036).
- Every sample found its band itself: band 2 or band 1, FINE 164 to 359.
- CPU time: 1353 to 2646 s a sample (mean 2018 s), against the 150 s a sample that CI could hold.

The spacing of every sample is plotted below (``tclsh bench/plots.tcl ringil D PNG TITLE``).

.. image:: plots/ringil_spacing.png
