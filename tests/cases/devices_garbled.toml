# deliberately not TOML: an unclosed table header
[typical
nmos = { vt0 = 0.43 }
