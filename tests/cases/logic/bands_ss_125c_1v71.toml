# Written by python3 -m farq.bandtables from the vco bench run named below; do not edit.
[run]
bench = "vco"
corner = "ss_125c_1v71"
commit = "92de5ef9603a582e9542bc36bf55180ce3c54a1c"
command = "signoff sim signoff/farq.toml vco --corner ss_125c_1v71"
vdd_v = 1.71

[oscillator]
kvco_hz_per_v = 3.586000e+08
c_vtune_f = 5.795230e-13

[bands.0]
"0.5" = 3.437310e+09
"0.9" = 3.549200e+09
"1.3" = 3.613570e+09

[bands.1]
"0.5" = 3.497780e+09
"0.9" = 3.613450e+09
"1.3" = 3.681640e+09

[bands.2]
"0.5" = 3.565980e+09
"0.9" = 3.685610e+09
"1.3" = 3.758090e+09

[bands.3]
"0.5" = 3.633010e+09
"0.9" = 3.755840e+09
"1.3" = 3.832460e+09

[bands.4]
"0.5" = 3.710780e+09
"0.9" = 3.836600e+09
"1.3" = 3.917840e+09

[bands.5]
"0.5" = 3.785010e+09
"0.9" = 3.912310e+09
"1.3" = 3.997830e+09

[bands.6]
"0.5" = 3.868480e+09
"0.9" = 3.996320e+09
"1.3" = 4.087290e+09

[bands.7]
"0.5" = 3.950140e+09
"0.9" = 4.077480e+09
"1.3" = 4.175510e+09
