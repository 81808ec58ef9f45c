# Loop parameters of the logic bench's plant at ss_125c_1v71, typed in from the runs below.

[source]
filter = "the first loop's schematic filter (R1 4.46 kohm, C1 37 pF, C2 0.5 pF, R3 595 ohm, C3 0.48 pF), nominal values, not moved with the corner's resistors and capacitors"
pump = "Icp 233 uA at ss_125c_1v71, pump bench of the first loop's clean-clone CI run"
oscillator = "kvco_hz_per_v and c_vtune_f from [oscillator] in bands_ss_125c_1v71.toml, the vco bench run named there"
delay = "half a reference period for the PFD's sampling"

[params]
icp_a = 0.000233
r1_ohm = 4460.0
c1_f = 37e-12
c2_f = 0.5e-12
r3_ohm = 595.0
c3_f = 0.48e-12
n = 16
f_ref_hz = 250e6
delay_s = 2e-9
vdd_v = 1.71
vtune_lock_v = 0.855
