# A sizing table without the [hbt_loop] table.

[scaler_unit]
device = "sg13_hv_pmos"
chains = 2
chain_width_um = 6.0
mirror_segments = 2
mirror_segment_length_um = 9.0
cascode_length_um = 1.0

[scalers]
ratios = [1, 2, 3, 4, 5]
num_units = [1, 2, 3, 4, 5]
den_units = [1, 1, 1, 1, 1]
vcp_below_vdd_v = 2.1

[scaler_prediction]
gate_area_um2 = 216.0
sigma_target_pct = 0.11
design_margin_pct = 10.0
sigma_pct = 0.0979
pelgrom_sigma_pct = 0.087
gm_over_id_per_v = 2.625
vsg_5ua_v = 1.406
vsg_10ua_v = 1.725
slow_vsg_10ua_v = 1.801
slow_vcp_window_v = [2.1, 2.95]
slow_smallest_margin_v = 0.103

[reference]
branch_current_ua = 5.0
qa_instances = 4
qa_nx = 1
qb_instances = 14
qb_nx = 10
r1_width_um = 0.5
r1_leg_length_um = 19.83
r1_legs = 21
r2_width_um = 0.5
r2_leg_length_um = 17.51
r2_legs = 5
mirror_chains = 1
mirror_chain_width_um = 4.0
mirror_segments = 1
mirror_segment_length_um = 10.0
mirror_cascode_length_um = 1.0
mirror_vcp_below_vdd_v = 2.15
pair_instances = 8
pair_width_um = 10.0
pair_length_um = 1.0
load_instances = 1
load_width_um = 2.0
load_length_um = 10.0

[trim]
bits = 4
base_units = 60
unit_current_ua = 0.0741

[drivers]
dx_nmos_width_um = 20.0
dx_nmos_length_um = 0.5
dx_tail_current_ua = 20.0
dx_pmos_width_um = 50.0
dx_pmos_length_um = 0.5
dx_pmos_current_ua = 2.0
dy_nmos_width_um = 50.0
dy_nmos_length_um = 0.5
dy_nmos_current_ua = 5.0
dy_pmos_width_um = 50.0
dy_pmos_length_um = 0.5
dy_pmos_current_ua = 2.0
dw_nmos_width_um = 10.0
dw_nmos_length_um = 0.5
dw_tail_current_ua = 45.0
dw_pmos_width_um = 50.0
dw_pmos_length_um = 0.5
dw_pmos_current_ua = 2.0
collector_a_rule_pf = 14.2
collector_a_pf = 1.903
collector_y_pf = 1.2
collector_w_pf = 3.05
capacitor_a_pf = 1.7031
capacitor_y_pf = 1.0821
capacitor_w_pf = 2.9022

[output_mirror]
device = "sg13_hv_pmos"
chains = 8
chain_width_um = 6.0
mirror_segments = 1
mirror_segment_length_um = 5.0
cascode_length_um = 1.0
vcp_below_vdd_v = 1.5

[defuzz_prediction]
loop_gain_sigma_pct = 2.6389
c1_sigma_pct = 0.9966
gain_sigma_pct = 2.8489
c1_shift_slow_pct = -8.6233
c1_shift_fast_pct = 10.7506
trim_step_pct = 1.4815
trim_range_pct = 11.1111
worst_lag_ns = 2.6207
