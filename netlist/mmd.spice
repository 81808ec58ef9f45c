* FARQ multi-modulus divider: three 2/3 cells, P = 8 + 4 p2 + 2 p1 + p0
* Each cell is sized from its own self-oscillation frequency at its own input (2, 1 and 0.5 GHz),
* with 2 Fosc about three times the input in the first two cells and more in the lightly loaded last
* one. Cells set closer to their input return the modulus too late: at 2 Fosc = 1.3 times the input,
* the first cell's modulus latch never fired and the chain stopped.
* units sets the tail and load units of a cell: the tail current halves from cell to cell while the
* load resistance doubles, so the swing stays and the RC product doubles. div23 carries units=1 as a
* .param default, which the instance value replaces, the same way the kit's resistor models take mult.
.subckt mmd cp cn p0 p1 p2 en ib1 ib2 ib3 mop mon vdd vss

* first cell, 2 GHz clock; its modulus output is the chain output
xcell1 cp cn mod2p mod2n p0 f1p f1n mop mon en ib1 vdd vss div23 units=4

* second cell, 1 GHz
xcell2 f1p f1n mod3p mod3n p1 f2p f2n mod2p mod2n en ib2 vdd vss div23 units=2

* last cell, 0.5 GHz; modulus input held active by the rails across its stacked pair
xcell3 f2p f2n vdd vss p2 f3p f3n mod3p mod3n en ib3 vdd vss div23 units=1

.ends
