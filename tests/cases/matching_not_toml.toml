# A matching table whose section header never closes: not TOML.
[mos.sg13_hv_pmos]
threshold_v_um = 0.0045
beta_um = 0.004
width_um = 0.003
length_um = 0.003

[[mos.sg13_hv_pmos.runs]]
width_um = 3.0
length_um = 3.0
pairs = 100
seed = 1
gm_over_id_low = 14.74
gm_over_id_high = 3.088
threshold_sigma_v = 0.0015
beta_sigma = 0.00194

[mos.sg13_hv_nmos]
threshold_v_um = 0.007
beta_um = 0.005
width_um = 0.003
length_um = 0.003

[[mos.sg13_hv_nmos.runs]]
width_um = 3.0
length_um = 3.0
pairs = 100
seed = 2
gm_over_id_low = 14.6
gm_over_id_high = 3.003
threshold_sigma_v = 0.00233
beta_sigma = 0.00222

[hbt
device = "npn13G2"
instance_sigma = 0.1
nx_exponent = 0.0
nx_exponent_error = 0.013
instances_exponent = 0.5
instances_exponent_error = 0.01

[[hbt.runs]]
nx = 1
instances = 1
samples = 100
seed = 3
sigma = 0.1

[resistor]
device = "rppd"
sheet_um = 0.015
width_um15 = 0.01
length_um15 = 0.01

[[resistor.runs]]
width_um = 1.0
length_um = 1.0
pairs = 100
seed = 4
body_share = 0.786
sigma = 0.0162
