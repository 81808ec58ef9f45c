* quad bench, comparator {tag}
** by hand: put the sections of benches/qdet_forced.sp in place of {detector} and {search},
** give each braced field a value as farq/benches/quad.py does, and include a corner's
** header.spice and its cells.spice below the title
** The detector must stay the first instance, as in the path deck, so that it takes the same
** mismatch draws.
{detector}
.control
set num_threads=1
{search}
** the decision at both chop states, far from the flip point
alter vchop dc = 0.000
alter vforcep dc = {above}
alter vforceq dc = {below}
tran 50p 9.5n
meas tran decision find v(det) at=9.4n
echo sense_chop0_high = $&decision
alter vchop dc = 0.000
alter vforcep dc = {below}
alter vforceq dc = {above}
tran 50p 9.5n
meas tran decision find v(det) at=9.4n
echo sense_chop0_low = $&decision
alter vchop dc = {supply}
alter vforcep dc = {above}
alter vforceq dc = {below}
tran 50p 9.5n
meas tran decision find v(det) at=9.4n
echo sense_chop1_high = $&decision
.endc
