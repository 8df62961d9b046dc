* ---------------------------------------------------------------------------
* hp_loop_logic.inc  co-simulated control logic with its bridges
* ---------------------------------------------------------------------------
* The deck defines vdd and the library path before including this file, as
*   .param hp_logic_lib="$ROOT/build/cosim/hp_loop_logic.so"

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
alogic_in  [rt4 rt3 rt2 rt1 rt0 fp8 fp7 fp6 fp5 fp4 fp3 fp2 fp1 fp0 bp4 bp3 bp2 bp1 bp0 cnt9
+           cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 pol early enable rst_n ckr]
+          [hpl_rt4 hpl_rt3 hpl_rt2 hpl_rt1 hpl_rt0 hpl_fp8 hpl_fp7 hpl_fp6 hpl_fp5 hpl_fp4 hpl_fp3
+           hpl_fp2 hpl_fp1 hpl_fp0 hpl_bp4 hpl_bp3 hpl_bp2 hpl_bp1 hpl_bp0 hpl_cnt9
+           hpl_cnt8 hpl_cnt7 hpl_cnt6 hpl_cnt5 hpl_cnt4 hpl_cnt3 hpl_cnt2 hpl_cnt1
+           hpl_cnt0 hpl_pol hpl_early hpl_enable hpl_rst_n hpl_ckr]
+          hp_logic_adc

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
* The first node of each list is the MSB: din[33] is rt4 and din[0] is ckr,
* dout[23] is tracking and dout[0] is bd0.
alogic     [hpl_rt4 hpl_rt3 hpl_rt2 hpl_rt1 hpl_rt0 hpl_fp8 hpl_fp7 hpl_fp6 hpl_fp5 hpl_fp4 hpl_fp3
+           hpl_fp2 hpl_fp1 hpl_fp0 hpl_bp4 hpl_bp3 hpl_bp2 hpl_bp1 hpl_bp0 hpl_cnt9
+           hpl_cnt8 hpl_cnt7 hpl_cnt6 hpl_cnt5 hpl_cnt4 hpl_cnt3 hpl_cnt2 hpl_cnt1
+           hpl_cnt0 hpl_pol hpl_early hpl_enable hpl_rst_n hpl_ckr]
+          [hpl_tracking hpl_pol_q hpl_early_q hpl_locked hpl_start hpl_pd hpl_cnt_clr
+           hpl_cnt_en hpl_seg hpl_inj_en hpl_fine8 hpl_fine7 hpl_fine6 hpl_fine5 hpl_fine4
+           hpl_fine3 hpl_fine2 hpl_fine1 hpl_fine0 hpl_bd4 hpl_bd3 hpl_bd2 hpl_bd1 hpl_bd0]
+          hp_logic

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
alogic_out [hpl_tracking hpl_pol_q hpl_early_q hpl_locked hpl_start hpl_pd hpl_cnt_clr
+           hpl_cnt_en hpl_seg hpl_inj_en hpl_fine8 hpl_fine7 hpl_fine6 hpl_fine5 hpl_fine4
+           hpl_fine3 hpl_fine2 hpl_fine1 hpl_fine0 hpl_bd4 hpl_bd3 hpl_bd2 hpl_bd1 hpl_bd0]
+          [tracking pol_q early_q locked start pd cnt_clr cnt_en seg inj_en fine8 fine7
+           fine6 fine5 fine4 fine3 fine2 fine1 fine0 bd4 bd3 bd2 bd1 bd0]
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
