* model: filter noise at vtune with the pump open
** by hand: give each braced field a value as farq/model/blocks.py does, and include a
** corner's header.spice and its cells.spice below the title
iin 0 vctrl dc 0 ac 1
rleak vctrl 0 1e13 noisy=0
xlpf vctrl vtune 0 lpf
cvtune vtune 0 {c_vtune}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
noise v(vtune) iin {sweep}
setplot noise1
let s_filter = onoise_spectrum * onoise_spectrum
wrdata filter_noise.dat s_filter
echo noise_done = 1
.endc
