* ------------------------------------------------------------------------------
* vitreg_core_model.spice           regulator core as its Verilog-A model
* ------------------------------------------------------------------------------

* The parameters are .param names m_* from model_params.spice, written by
* model/model_params.py for the corner, together with dvth_pair and dvth_m1.
* The deck loads build/model/vitreg.osdi.

.model vitreg_behaviour vitreg_model
+ tnom         = {m_tnom}
+ vgs1         = {m_vgs1}
+ vgs1_t1      = {m_vgs1_t1}
+ vgs1_t2      = {m_vgs1_t2}
+ vgs1_dvth    = {m_vgs1_dvth}
+ vpair        = {m_vpair}
+ vpair_t1     = {m_vpair_t1}
+ vpair_t2     = {m_vpair_t2}
+ vpair_dvth   = {m_vpair_dvth}
+ vpair_slope  = {m_vpair_slope}
+ trim_gain    = {m_trim_gain}
+ trim_fixed   = {m_trim_fixed}
+ trim_half    = {m_trim_half}
+ ref_g_vin    = {m_ref_g_vin}
+ ref_c_vin    = {m_ref_c_vin}
+ ref_tau      = {m_ref_tau}
+ ref_white    = {m_ref_white}
+ ref_flicker  = {m_ref_flicker}
+ filter_white = {m_filter_white}
+ filter_flicker = {m_filter_flicker}
+ amp_white    = {m_amp_white}
+ amp_flicker  = {m_amp_flicker}
+ r_filter     = {m_r_filter}
+ c_filter     = {m_c_filter}
+ g_bypass     = {m_g_bypass}
+ c_inp_vin    = {m_c_inp_vin}
+ c_inp_inp    = {m_c_inp_inp}
+ c_inp_inn    = {m_c_inp_inn}
+ c_inp_gate   = {m_c_inp_gate}
+ vin_op       = {m_vin_op}
+ i_tail       = {m_i_tail}
+ gm_tail      = {m_gm_tail}
+ ntail_g_vin  = {m_ntail_g_vin}
+ ntail_c_vin  = {m_ntail_c_vin}
+ ntail_tau    = {m_ntail_tau}
+ tail_tau     = {m_tail_tau}
+ k_sense      = {m_k_sense}
+ sense_tau    = {m_sense_tau}
+ i_pass_op    = {m_i_pass_op}
+ i_inp        = {m_i_inp}
+ i_inn        = {m_i_inn}
+ i_int        = {m_i_int}
+ s_inp        = {m_s_inp}
+ s_inn        = {m_s_inn}
+ s_int        = {m_s_int}
+ lambda_inp   = {m_lambda_inp}
+ lambda_inn   = {m_lambda_inn}
+ lambda_int   = {m_lambda_int}
+ v_inp        = {m_v_inp}
+ v_inn        = {m_v_inn}
+ v_int        = {m_v_int}
+ k_mirror     = {m_k_mirror}
+ vth_mirror   = {m_vth_mirror}
+ ratio_out    = {m_ratio_out}
+ c_mirror_vin = {m_c_mirror_vin}
+ c_mirror_gnd = {m_c_mirror_gnd}
+ k_diode      = {m_k_diode}
+ vth_diode    = {m_vth_diode}
+ v_mirror     = {m_v_mirror}
+ v_gate       = {m_v_gate}
+ g_mirror_vin = {m_g_mirror_vin}
+ g_gate_vin   = {m_g_gate_vin}
+ g_gate_gnd   = {m_g_gate_gnd}
+ c_amp_vin    = {m_c_amp_vin}
+ c_amp_gnd    = {m_c_amp_gnd}
+ gm_integ     = {m_gm_integ}
+ i_integ      = {m_i_integ}
+ g_integ_out  = {m_g_integ_out}
+ c_integ_vin  = {m_c_integ_vin}
+ g_integ_vin  = {m_g_integ_vin}
+ c_integ_gnd  = {m_c_integ_gnd}
+ fast_gain    = {m_fast_gain}
+ k_pass       = {m_k_pass}
+ vth_pass     = {m_vth_pass}
+ lambda_pass  = {m_lambda_pass}
+ vsd_pass     = {m_vsd_pass}
+ r_bleed      = {m_r_bleed}
+ i_search     = {m_i_search}
+ i_last       = {m_i_last}
+ c_vin_vin    = {m_c_vin_vin}
+ c_vin_gate   = {m_c_vin_gate}
+ c_vin_vout   = {m_c_vin_vout}
+ c_gate_vin   = {m_c_gate_vin}
+ c_gate_gate  = {m_c_gate_gate}
+ c_gate_vout  = {m_c_gate_vout}
+ c_vout_vin   = {m_c_vout_vin}
+ c_vout_gate  = {m_c_vout_gate}
+ c_vout_vout  = {m_c_vout_vout}

* ------------------------------------------------------------------------------
* core at the simulation temperature
* ------------------------------------------------------------------------------

.subckt vitreg_core vin gnd vbg vout fb trim5 trim4 trim3 trim2 trim1 trim0
+ cal cmpen done cmp

btemp tdie gnd v=temper
ncore vin gnd vbg vout fb trim5 trim4 trim3 trim2 trim1 trim0 cal cmpen done cmp
+ tdie vitreg_behaviour dvth_pair={dvth_pair} dvth_m1={dvth_m1}

.ends vitreg_core

* ------------------------------------------------------------------------------
* core with the die temperature as a port
* ------------------------------------------------------------------------------

* tdie is the die temperature in degrees C as a voltage, and the offsets are
* the instance's own.
.subckt vitreg_core_thermal vin gnd vbg vout fb trim5 trim4 trim3 trim2 trim1
+ trim0 cal cmpen done cmp tdie pair_offset=0 m1_offset=0

ncore vin gnd vbg vout fb trim5 trim4 trim3 trim2 trim1 trim0 cal cmpen done cmp
+ tdie vitreg_behaviour dvth_pair={pair_offset} dvth_m1={m1_offset}

.ends vitreg_core_thermal
