# Small limits file for the compare tests
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "pair_gm"
figure = "pair.gm_p_ms"
min = 5.0
unit = "mS"

[[spec]]
name = "pair_gain"
figure = "pair.gain_db"
min = 20.0
unit = "dB"

[[spec]]
name = "pair_noise"
figure = "pair.vn_pair_nv"
max = 3.9
unit = "nV/rtHz"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 22.5
max = 25.5
unit = "dB"

[[spec]]
name = "gain_match"
unit = "dB"
stretch = true
