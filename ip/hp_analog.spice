* ---------------------------------------------------------------------------
* hp_analog.spice  analog top of the clock multiplier
* ---------------------------------------------------------------------------

.subckt hp_analog VDD VSS REF PD START INJ_EN SEG
+ BAND0 BAND1 BAND2 BAND3 BAND4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8
+ CNT_EN CNT_CLR CKR EARLY POL
+ PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7
+ CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9

Xclock  VDD VSS REF PD START INJ_EN SEG BAND0 BAND1 BAND2 BAND3 BAND4
+       FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 CKR EARLY POL
+       PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 cntclk hp_clockgen

* While CNT_CLR is high the counter's stages hold still and only its front end runs.
Xcount  VDD VSS cntclk CNT_EN CNT_CLR CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9 hp_counter

.ends hp_analog
