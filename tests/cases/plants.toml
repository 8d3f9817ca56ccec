# f_o at codes 0, 32 and 63 and the square wave's vsq_hi - vsq_lo are the trim bench's fo_code0_mhz,
# fo_code32_mhz, fo_code63_mhz and vsq_step_mv at each corner, from the fresh-clone CI run (schematic
# tuning path with extracted integrators). f_o is log-linear between those codes. The differential
# square wave swings between plus and minus vsq_mv, so its step at an edge is twice that.

q = 3.0
gain = 1.0

[[plant]]
name = "tt"
fo_mhz = [0.296, 0.961, 1.577]
vsq_mv = 139

[[plant]]
name = "slow_cold"
fo_mhz = [0.217, 0.758, 1.331]
vsq_mv = 102

[[plant]]
name = "fast_hot"
fo_mhz = [0.394, 1.220, 1.857]
vsq_mv = 182

# comparator offset

[[plant]]
name = "tt_offset_high"
fo_mhz = [0.296, 0.961, 1.577]
vsq_mv = 139
offset_mv = 5

[[plant]]
name = "tt_offset_low"
fo_mhz = [0.296, 0.961, 1.577]
vsq_mv = 139
offset_mv = -5

# step 2 at code 48 sits inside the dead zone here, so its sum is zero and the bit is cleared
[[plant]]
name = "slow_cold_offset_high"
fo_mhz = [0.217, 0.758, 1.331]
vsq_mv = 102
offset_mv = 5

# vote signs: flat f_o far from the lock point, below the 2.03 MHz where the third harmonic turns the votes

[[plant]]
name = "far_above"
fo_mhz = [1.6, 1.6, 1.6]
vsq_mv = 139
expect = 0

[[plant]]
name = "far_below"
fo_mhz = [0.6, 0.6, 0.6]
vsq_mv = 139
expect = 63
