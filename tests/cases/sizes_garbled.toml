# A sizing table cut short: deliberately not valid TOML.
[scaler_unit]
device = "sg13_hv_pmos
chains = 
