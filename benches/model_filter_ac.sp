* model: loop filter transimpedance into the vtune load
** by hand: give each braced field a value as farq/model/blocks.py does, and include a
** corner's header.spice and its cells.spice below the title
iin 0 vctrl dc 0 ac 1
* a 10 Tohm leak gives vctrl a DC path and moves nothing above 1 Hz
rleak vctrl 0 1e13
xlpf vctrl vtune 0 lpf
* the oscillator's vtune capacitance, measured at this corner
cvtune vtune 0 {c_vtune}
.control
set num_threads=1
ac {sweep}
let fr = real(frequency)
let zr = real(v(vtune))
let zi = imag(v(vtune))
let yr = real(v(vctrl))
let yi = imag(v(vctrl))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata filter_ac.dat zr zi yr yi fr
let points = length(fr)
echo points = $&points
.endc
