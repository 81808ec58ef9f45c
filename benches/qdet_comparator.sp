* qdet bench, comparator flip of {subcircuit}
** by hand: put the sections of benches/qdet_forced.sp in place of {detector} and {search},
** give each braced field a value as farq/benches/qdet.py does ({copy} is empty for the
** detector itself), and include a corner's header.spice and its cells.spice below the title
** The flip search keeps the default solver, because KLU moved its flip point at the duty
** common mode by 7 mV.
{copy}
{detector}
.control
set num_threads=1
{search}
.endc
