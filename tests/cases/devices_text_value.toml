# a threshold given as text
[typical]
nmos = { vt0 = "0.43", gamma = 0.28, phi2 = 0.8, kp_sat = 186.43e-6, kp_lin = 228.07e-6 }
pmos = { vt0 = 0.38111, kp_sat = 106.73e-6 }
