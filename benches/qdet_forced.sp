* the detector with its averaging nodes forced, and the search for its comparator's flip point
** not a deck: each section below stands in a comparator deck of the qdet or quad bench in
** place of the field that names it, alone on its line, and takes that deck's fields
** {detector}: static clocks and selection, a strobe, and the averaging nodes held by vforcep and vforceq
{instance} ck0 ck90 ck180 ck270 sel0 sel1 sel2 chop clk en ib det vdd vss {subcircuit}
vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
iib vdd ib 1u
vck0 ck0 0 0
vck90 ck90 0 0
vck180 ck180 0 {vdd}
vck270 ck270 0 {vdd}
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 {vdd}
vchop chop 0 0
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 7.9n 16n)
vforcep forcep 0 {skew_common}
vforceq forceq 0 {skew_common}
rforcep forcep {instance}.avgp 10
rforceq forceq {instance}.avgq 10
** {search}: the flip point by bisection, at the skew common mode (vdd/4) and then the duty one (vdd/2)
let low = -{range}
let high = {range}
let step = 0
while step < {halvings}
let middle = (low + high) / 2
let forcep = {skew_common} + middle / 2
let forceq = {skew_common} - middle / 2
alter vforcep dc = $&forcep
alter vforceq dc = $&forceq
tran 50p 9.5n
meas tran decision find v(det) at=9.4n
if decision > {threshold}
let high = middle
else
let low = middle
end
let step = step + 1
end
let flip = (low + high) / 2
echo flip_skew = $&flip
let low = -{range}
let high = {range}
let step = 0
while step < {halvings}
let middle = (low + high) / 2
let forcep = {duty_common} + middle / 2
let forceq = {duty_common} - middle / 2
alter vforcep dc = $&forcep
alter vforceq dc = $&forceq
tran 50p 9.5n
meas tran decision find v(det) at=9.4n
if decision > {threshold}
let high = middle
else
let low = middle
end
let step = step + 1
end
let flip = (low + high) / 2
echo flip_duty = $&flip
