*=============================================================================
* rr_model.spice   Verilog-A model of the macro with its logic in Icarus
*=============================================================================
* Needs build/model/rr_model.osdi loaded before parsing (pre_osdi) and the
* parameters of model/params written by the extraction. $ROOT is the project.

.subckt rr_model_top inp inn vst gnd vout en pg rdy

*--- analog blocks -------------------------------------------------------------
nmodel inp inn vst gnd vout en run mon act pg por_n ens clk ok pgr  rr_analog

.model rr_analog rr_model
+ ron_p={ron_p} ron_n={ron_n} vg_ref={vg_ref} vos_on={vos_on} vos_off={vos_off}
+ td_on={td_on} td_off={td_off} vt_d={vt_d} k_d={k_d}
+ iq_act={iq_act} iq_pd={iq_pd} ron_lsw={ron_lsw} t_ok={t_ok}
+ pg_rise={pg_rise} pg_fall={pg_fall} por_rise={por_rise} por_fall={por_fall}
+ en_rise={en_rise} en_fall={en_fall} ipu={ipu}
+ v_ref={v_ref} v_low={v_low} ron_p_low={ron_p_low} vos_on_low={vos_on_low} vos_off_low={vos_off_low}

*--- logic -------------------------------------------------------------------------
* The model's logic outputs swing 0 to 1 V; the logic drives 0 or 1.8 V.
* One threshold for both levels: a band between them reads as X, and Icarus
* counts 0 to X and X to 1 as two rising edges.
aread  [por_n ens clk ok pgr]  [d_por d_ens d_clk d_ok d_pgr]  logic_in
actrl  [d_por d_ens d_clk d_ok d_pgr]  [d_run d_mon d_act d_pg d_rdy]  rr_ctrl_icarus
adrive [d_run d_mon d_act d_pg d_rdy]  [run mon act pg rdy]  logic_out

.model logic_in  adc_bridge in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n
.model rr_ctrl_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/model/rr_ctrl_cosim.vvp"]

.ends rr_model_top
