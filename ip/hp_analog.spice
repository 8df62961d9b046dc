* ---------------------------------------------------------------------------
* hp_analog.spice  analog top of the clock multiplier
* ---------------------------------------------------------------------------

.subckt hp_analog VDD VSS REF PD START INJ_EN SEG
+ BAND0 BAND1 BAND2 BAND3 BAND4
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15
+ TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30
+ F0 F1 F2 F3 FB0 FB1 FB2 FB3
+ CAL TRIME0 TRIME1 TRIME2 TRIME3 TRIME4 TRIME5 TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMP4 TRIMP5
+ CNT_EN CNT_CLR CKR EARLY POL
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9

Xclock  VDD VSS REF PD START INJ_EN SEG BAND0 BAND1 BAND2 BAND3 BAND4
+       T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+       T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30
+       TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15
+       TB16 TB17 TB18 TB19 TB20 TB21 TB22 TB23 TB24 TB25 TB26 TB27 TB28 TB29 TB30
+       F0 F1 F2 F3 FB0 FB1 FB2 FB3
+       CAL TRIME0 TRIME1 TRIME2 TRIME3 TRIME4 TRIME5 TRIMP0 TRIMP1 TRIMP2 TRIMP3 TRIMP4 TRIMP5
+       CKR EARLY POL PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 cntclk hp_clockgen

* While CNT_CLR is high the counter's stages hold still and only its front end runs.
Xcount  VDD VSS cntclk CNT_EN CNT_CLR CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9 hp_counter

.ends hp_analog
