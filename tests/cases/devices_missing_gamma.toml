# nmos of the typical corner lacks its body factor
[typical]
nmos = { vt0 = 0.43112, phi2 = 0.8, kp_sat = 186.43e-6, kp_lin = 228.07e-6 }
pmos = { vt0 = 0.38111, kp_sat = 106.73e-6 }
