# A sizing table whose string and array never close: not TOML.
[scaler_unit]
device = "sg13_hv_pmos
chains = [2,
