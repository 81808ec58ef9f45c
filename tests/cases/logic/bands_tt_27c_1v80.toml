# Written by python3 -m farq.bandtables from the vco bench run named below; do not edit.
[run]
bench = "vco"
corner = "tt_27c_1v80"
commit = "64968a303ad14f4794439a365c4019b8cb6f0ecb"
command = "signoff sim signoff/farq.toml vco --corner tt_27c_1v80"
vdd_v = 1.8

[oscillator]
kvco_hz_per_v = 3.921000e+08
c_vtune_f = 5.326560e-13

[bands.0]
"0.5" = 3.618030e+09
"0.9" = 3.722860e+09
"1.3" = 3.826570e+09

[bands.1]
"0.5" = 3.678600e+09
"0.9" = 3.787310e+09
"1.3" = 3.895130e+09

[bands.2]
"0.5" = 3.744920e+09
"0.9" = 3.857360e+09
"1.3" = 3.969250e+09

[bands.3]
"0.5" = 3.811240e+09
"0.9" = 3.926840e+09
"1.3" = 4.042400e+09

[bands.4]
"0.5" = 3.886940e+09
"0.9" = 4.005040e+09
"1.3" = 4.124160e+09

[bands.5]
"0.5" = 3.959490e+09
"0.9" = 4.079150e+09
"1.3" = 4.201800e+09

[bands.6]
"0.5" = 4.038750e+09
"0.9" = 4.159190e+09
"1.3" = 4.286630e+09

[bands.7]
"0.5" = 4.118150e+09
"0.9" = 4.239380e+09
"1.3" = 4.373910e+09
