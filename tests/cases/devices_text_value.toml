# a threshold given as text
[typical]
access    = { vt0 = "0.43", gamma = 0.28, phi2 = 0.8, kp_sat = 186.43e-6 }
pull_down = { vt0 = 0.34911, kp_lin = 343.1e-6, kp_sat = 223.62e-6 }
pull_up   = { vt0 = 0.37079, kp_sat = 105.28e-6 }
