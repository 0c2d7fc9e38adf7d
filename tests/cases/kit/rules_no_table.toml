[unit_source]
nmos_w = 0.30
