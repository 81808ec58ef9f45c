# Written by python3 -m farq.bandtables from the vco bench run named below; do not edit.
[run]
bench = "vco"
corner = "ff_m40c_1v89"
commit = "92de5ef9603a582e9542bc36bf55180ce3c54a1c"
command = "signoff sim signoff/farq.toml vco --corner ff_m40c_1v89"
vdd_v = 1.89

[oscillator]
kvco_hz_per_v = 3.335000e+08
c_vtune_f = 6.556580e-13

[bands.0]
"0.5" = 3.798260e+09
"0.9" = 3.852000e+09
"1.3" = 3.996930e+09

[bands.1]
"0.5" = 3.857480e+09
"0.9" = 3.913280e+09
"1.3" = 4.062690e+09

[bands.2]
"0.5" = 3.922750e+09
"0.9" = 3.980510e+09
"1.3" = 4.134530e+09

[bands.3]
"0.5" = 3.987010e+09
"0.9" = 4.046400e+09
"1.3" = 4.204260e+09

[bands.4]
"0.5" = 4.059470e+09
"0.9" = 4.120210e+09
"1.3" = 4.281660e+09

[bands.5]
"0.5" = 4.129260e+09
"0.9" = 4.190920e+09
"1.3" = 4.354990e+09

[bands.6]
"0.5" = 4.206280e+09
"0.9" = 4.268580e+09
"1.3" = 4.435330e+09

[bands.7]
"0.5" = 4.282470e+09
"0.9" = 4.345330e+09
"1.3" = 4.515130e+09
