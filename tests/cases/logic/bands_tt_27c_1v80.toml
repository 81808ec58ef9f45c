# Written by python3 -m farq.bandtables from the vco bench run named below; do not edit.
[run]
bench = "vco"
corner = "tt_27c_1v80"
commit = "92de5ef9603a582e9542bc36bf55180ce3c54a1c"
command = "signoff sim signoff/farq.toml vco --corner tt_27c_1v80"
vdd_v = 1.8

[oscillator]
kvco_hz_per_v = 3.818000e+08
c_vtune_f = 5.869360e-13

[bands.0]
"0.5" = 3.604370e+09
"0.9" = 3.689150e+09
"1.3" = 3.808550e+09

[bands.1]
"0.5" = 3.664130e+09
"0.9" = 3.752150e+09
"1.3" = 3.876320e+09

[bands.2]
"0.5" = 3.730740e+09
"0.9" = 3.822000e+09
"1.3" = 3.951210e+09

[bands.3]
"0.5" = 3.796210e+09
"0.9" = 3.890240e+09
"1.3" = 4.023760e+09

[bands.4]
"0.5" = 3.871100e+09
"0.9" = 3.967530e+09
"1.3" = 4.105330e+09

[bands.5]
"0.5" = 3.942870e+09
"0.9" = 4.040890e+09
"1.3" = 4.182010e+09

[bands.6]
"0.5" = 4.022850e+09
"0.9" = 4.121990e+09
"1.3" = 4.267050e+09

[bands.7]
"0.5" = 4.101650e+09
"0.9" = 4.201710e+09
"1.3" = 4.351690e+09
