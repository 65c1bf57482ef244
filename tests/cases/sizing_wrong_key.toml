# A sizing table with chain_width in place of chain_width_um.
[scaler_unit]
device = "sg13_hv_pmos"
chains = 2
chain_width = 6.0
mirror_segments = 2
mirror_segment_length_um = 9.0
cascode_length_um = 1.0

[scalers]
ratios = [1, 2, 3, 4, 5]
num_units = [1, 2, 3, 4, 5]
den_units = [1, 1, 1, 1, 1]
vcp_below_vdd_v = 2.1
