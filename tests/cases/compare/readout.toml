# Small sign-off configuration for the compare tests
include = "readout.limits.toml"

[[bench]]
name = "pair"
deck = "input_pair.sp"

[[spec]]
name = "pair_noise_stretch"
figure = "pair.vn_pair_nv"
max = 3.5
unit = "nV/rtHz"
stretch = true
