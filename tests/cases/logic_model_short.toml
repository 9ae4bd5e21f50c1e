[typ]
fref_ps = 8000.0
l_coil_h = 1.0e-9
