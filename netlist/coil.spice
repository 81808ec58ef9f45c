* FARQ tank coil: 2 nH differential, Q = 10 at 4 GHz, centre tap
* The kit has no inductor model, so the coil is a pi model of ideal L, R and C. This is the
* only place in the design where ideal elements stand for a part.
.subckt coil p n ct vss

* windings
lp p p_series 1n
rp p_series ct 2.0
ln n n_series 1n
rn n_series ct 2.0

* oxide and substrate at each end
* the substrate branches take Q from 12.6 to 10 at 4 GHz, so the windings carry 4 ohm in all
cox_p p p_substrate 60f
rsub_p p_substrate vss 400
cox_n n n_substrate 60f
rsub_n n_substrate vss 400
.ends
