# Written by python3 -m farq.bandtables from the vco bench run named below; do not edit.
[run]
bench = "vco"
corner = "ff_m40c_1v89"
commit = "64968a303ad14f4794439a365c4019b8cb6f0ecb"
command = "signoff sim signoff/farq.toml vco --corner ff_m40c_1v89"
vdd_v = 1.89

[oscillator]
kvco_hz_per_v = 3.673000e+08
c_vtune_f = 5.841410e-13

[bands.0]
"0.5" = 3.810570e+09
"0.9" = 3.882160e+09
"1.3" = 4.022820e+09

[bands.1]
"0.5" = 3.870290e+09
"0.9" = 3.944460e+09
"1.3" = 4.089330e+09

[bands.2]
"0.5" = 3.935050e+09
"0.9" = 4.011640e+09
"1.3" = 4.160430e+09

[bands.3]
"0.5" = 3.999780e+09
"0.9" = 4.078180e+09
"1.3" = 4.230780e+09

[bands.4]
"0.5" = 4.072710e+09
"0.9" = 4.152530e+09
"1.3" = 4.308050e+09

[bands.5]
"0.5" = 4.142910e+09
"0.9" = 4.223520e+09
"1.3" = 4.382170e+09

[bands.6]
"0.5" = 4.219020e+09
"0.9" = 4.300090e+09
"1.3" = 4.462080e+09

[bands.7]
"0.5" = 4.295450e+09
"0.9" = 4.376570e+09
"1.3" = 4.543760e+09
