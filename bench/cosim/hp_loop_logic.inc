* ---------------------------------------------------------------------------
* hp_loop_logic.inc  co-simulated control logic with its bridges
* ---------------------------------------------------------------------------
* The deck defines vdd and the library path before including this file, as
*   .param hp_logic_lib="$ROOT/build/cosim/hp_loop_logic.so"

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
alogic_in  [tgo tpe5 tpe4 tpe3 tpe2 tpe1 tpe0 tpp5 tpp4 tpp3 tpp2 tpp1 tpp0 rt4 rt3 rt2 rt1 rt0 fp8 fp7
+           fp6 fp5 fp4 fp3 fp2 fp1 fp0 bp4 bp3 bp2 bp1 bp0 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2
+           cnt1 cnt0 pol early enable rst_n ckr]
+          [hpl_tgo hpl_tpe5 hpl_tpe4 hpl_tpe3 hpl_tpe2 hpl_tpe1 hpl_tpe0 hpl_tpp5 hpl_tpp4 hpl_tpp3
+           hpl_tpp2 hpl_tpp1 hpl_tpp0 hpl_rt4 hpl_rt3 hpl_rt2 hpl_rt1 hpl_rt0 hpl_fp8 hpl_fp7
+           hpl_fp6 hpl_fp5 hpl_fp4 hpl_fp3 hpl_fp2 hpl_fp1 hpl_fp0 hpl_bp4 hpl_bp3 hpl_bp2 hpl_bp1
+           hpl_bp0 hpl_cnt9 hpl_cnt8 hpl_cnt7 hpl_cnt6 hpl_cnt5 hpl_cnt4 hpl_cnt3 hpl_cnt2
+           hpl_cnt1 hpl_cnt0 hpl_pol hpl_early hpl_enable hpl_rst_n hpl_ckr]
+          hp_logic_adc

* ---------------------------------------------------------------------------
* Logic
* ---------------------------------------------------------------------------
* The first node of each list is the MSB: din[46] is tgo and din[0] is ckr,
* dout[106] is flb3 and dout[0] is bd0. fu and fub are the on and off sides
* of the DAC's unit switches, fl and flb those of its binary switches.
alogic     [hpl_tgo hpl_tpe5 hpl_tpe4 hpl_tpe3 hpl_tpe2 hpl_tpe1 hpl_tpe0 hpl_tpp5 hpl_tpp4 hpl_tpp3
+           hpl_tpp2 hpl_tpp1 hpl_tpp0 hpl_rt4 hpl_rt3 hpl_rt2 hpl_rt1 hpl_rt0 hpl_fp8 hpl_fp7
+           hpl_fp6 hpl_fp5 hpl_fp4 hpl_fp3 hpl_fp2 hpl_fp1 hpl_fp0 hpl_bp4 hpl_bp3 hpl_bp2 hpl_bp1
+           hpl_bp0 hpl_cnt9 hpl_cnt8 hpl_cnt7 hpl_cnt6 hpl_cnt5 hpl_cnt4 hpl_cnt3 hpl_cnt2
+           hpl_cnt1 hpl_cnt0 hpl_pol hpl_early hpl_enable hpl_rst_n hpl_ckr]
+          [hpl_flb3 hpl_flb2 hpl_flb1 hpl_flb0 hpl_fl3 hpl_fl2 hpl_fl1 hpl_fl0 hpl_fub30 hpl_fub29
+           hpl_fub28 hpl_fub27 hpl_fub26 hpl_fub25 hpl_fub24 hpl_fub23 hpl_fub22 hpl_fub21
+           hpl_fub20 hpl_fub19 hpl_fub18 hpl_fub17 hpl_fub16 hpl_fub15 hpl_fub14 hpl_fub13
+           hpl_fub12 hpl_fub11 hpl_fub10 hpl_fub9 hpl_fub8 hpl_fub7 hpl_fub6 hpl_fub5 hpl_fub4
+           hpl_fub3 hpl_fub2 hpl_fub1 hpl_fub0 hpl_fu30 hpl_fu29 hpl_fu28 hpl_fu27 hpl_fu26
+           hpl_fu25 hpl_fu24 hpl_fu23 hpl_fu22 hpl_fu21 hpl_fu20 hpl_fu19 hpl_fu18 hpl_fu17
+           hpl_fu16 hpl_fu15 hpl_fu14 hpl_fu13 hpl_fu12 hpl_fu11 hpl_fu10 hpl_fu9 hpl_fu8 hpl_fu7
+           hpl_fu6 hpl_fu5 hpl_fu4 hpl_fu3 hpl_fu2 hpl_fu1 hpl_fu0 hpl_tre5 hpl_tre4 hpl_tre3
+           hpl_tre2 hpl_tre1 hpl_tre0 hpl_trp5 hpl_trp4 hpl_trp3 hpl_trp2 hpl_trp1 hpl_trp0
+           hpl_cal hpl_tracking hpl_pol_q hpl_early_q hpl_locked hpl_start hpl_pd hpl_cnt_clr
+           hpl_cnt_en hpl_seg hpl_inj_en hpl_fine8 hpl_fine7 hpl_fine6 hpl_fine5 hpl_fine4
+           hpl_fine3 hpl_fine2 hpl_fine1 hpl_fine0 hpl_bd4 hpl_bd3 hpl_bd2 hpl_bd1 hpl_bd0]
+          hp_logic

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
* The DAC's switches (fu, fub, fl, flb) are bridged by the deck
* (hp::track::dac_bridges).
alogic_out [hpl_tre5 hpl_tre4 hpl_tre3 hpl_tre2 hpl_tre1 hpl_tre0 hpl_trp5 hpl_trp4 hpl_trp3
+           hpl_trp2 hpl_trp1 hpl_trp0 hpl_cal hpl_tracking hpl_pol_q hpl_early_q hpl_locked
+           hpl_start hpl_pd hpl_cnt_clr hpl_cnt_en hpl_seg hpl_inj_en hpl_fine8 hpl_fine7
+           hpl_fine6 hpl_fine5 hpl_fine4 hpl_fine3 hpl_fine2 hpl_fine1 hpl_fine0 hpl_bd4 hpl_bd3
+           hpl_bd2 hpl_bd1 hpl_bd0]
+          [tre5 tre4 tre3 tre2 tre1 tre0 trp5 trp4 trp3 trp2 trp1 trp0 cal tracking pol_q early_q
+           locked start pd cnt_clr cnt_en seg inj_en fine8 fine7 fine6 fine5 fine4 fine3 fine2
+           fine1 fine0 bd4 bd3 bd2 bd1 bd0]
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

* Drives a DAC switch node from the other side's output, for the deck's
* bridges (hp::track::dac_bridges).
.model hp_logic_dac_inv dac_bridge out_low = {vdd}
+                              out_high    = 0
+                              out_undef   = {vdd/2}
+                              input_load  = 1f
+                              t_rise      = 50p
+                              t_fall      = 50p
