# Written by python3 -m farq.bandtables from the vco bench run named below; do not edit.
[run]
bench = "vco"
corner = "ss_125c_1v71"
commit = "64968a303ad14f4794439a365c4019b8cb6f0ecb"
command = "signoff sim signoff/farq.toml vco --corner ss_125c_1v71"
vdd_v = 1.71

[oscillator]
kvco_hz_per_v = 3.259000e+08
c_vtune_f = 3.696470e-13

[bands.0]
"0.5" = 3.455010e+09
"0.9" = 3.574380e+09
"1.3" = 3.622760e+09

[bands.1]
"0.5" = 3.517050e+09
"0.9" = 3.640500e+09
"1.3" = 3.691140e+09

[bands.2]
"0.5" = 3.585590e+09
"0.9" = 3.713060e+09
"1.3" = 3.766180e+09

[bands.3]
"0.5" = 3.654340e+09
"0.9" = 3.785150e+09
"1.3" = 3.840710e+09

[bands.4]
"0.5" = 3.733770e+09
"0.9" = 3.867260e+09
"1.3" = 3.925650e+09

[bands.5]
"0.5" = 3.809670e+09
"0.9" = 3.944300e+09
"1.3" = 4.005800e+09

[bands.6]
"0.5" = 3.892870e+09
"0.9" = 4.027270e+09
"1.3" = 4.093670e+09

[bands.7]
"0.5" = 3.975720e+09
"0.9" = 4.109380e+09
"1.3" = 4.183150e+09
