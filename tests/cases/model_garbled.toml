# A parameter file whose second line is not TOML
ndiv = 32
coarse 71
