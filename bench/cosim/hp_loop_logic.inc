* ---------------------------------------------------------------------------
* hp_loop_logic.inc  co-simulated tracking logic with its bridges
* ---------------------------------------------------------------------------
* The deck defines vdd and the library path before including this file, as
*   .param hp_logic_lib="$ROOT/build/cosim/hp_loop_logic.so"

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
alogic_in  [ckr rst_n enable early pol kt3 kt2 kt1 kt0
+           fp8 fp7 fp6 fp5 fp4 fp3 fp2 fp1 fp0]
+          [hpl_ckr hpl_rst_n hpl_enable hpl_early hpl_pol hpl_kt3 hpl_kt2 hpl_kt1 hpl_kt0
+           hpl_fp8 hpl_fp7 hpl_fp6 hpl_fp5 hpl_fp4 hpl_fp3 hpl_fp2 hpl_fp1 hpl_fp0]
+          hp_logic_adc

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
* The first node of each list is the MSB: din[17] is kt3, dout[14] is locked.
alogic     [hpl_kt3 hpl_kt2 hpl_kt1 hpl_kt0
+           hpl_fp8 hpl_fp7 hpl_fp6 hpl_fp5 hpl_fp4 hpl_fp3 hpl_fp2 hpl_fp1 hpl_fp0
+           hpl_pol hpl_early hpl_enable hpl_rst_n hpl_ckr]
+          [hpl_locked hpl_rail hpl_tracking hpl_inj_en hpl_pol_q hpl_early_q
+           hpl_fine8 hpl_fine7 hpl_fine6 hpl_fine5 hpl_fine4 hpl_fine3 hpl_fine2 hpl_fine1 hpl_fine0]
+          hp_logic

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
alogic_out [hpl_locked hpl_rail hpl_tracking hpl_inj_en hpl_pol_q hpl_early_q
+           hpl_fine8 hpl_fine7 hpl_fine6 hpl_fine5 hpl_fine4 hpl_fine3 hpl_fine2 hpl_fine1 hpl_fine0]
+          [locked rail tracking inj_en pol_q early_q
+           fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]
+          hp_logic_dac

* ---------------------------------------------------------------------------
* Models
* ---------------------------------------------------------------------------
* The d_cosim delay stands for clock to output of the synthesised flops.
.model hp_logic_adc adc_bridge in_low      = {vdd/2 - 0.05}
+                              in_high     = {vdd/2 + 0.05}
+                              rise_delay  = 10p
+                              fall_delay  = 10p
.model hp_logic     d_cosim    simulation  = {hp_logic_lib}
+                              delay       = 300p
.model hp_logic_dac dac_bridge out_low     = 0
+                              out_high    = {vdd}
+                              out_undef   = {vdd/2}
+                              input_load  = 1f
+                              t_rise      = 50p
+                              t_fall      = 50p
