"""Parameter sets signed off in signoff/primitives.toml."""

CELLS = {
    "pair_nx1_u2": ("pair", {"nx": 1, "units": 2}),
    "pair_nx2_u4": ("pair", {"nx": 2, "units": 4}),
    "pair_nx8_u2": ("pair", {"nx": 8, "units": 2}),
    # The amplifier's output pair, at its 7.3 mA a side at fast_cold_high
    "pair_nx5_u2_i7p3": ("pair", {"nx": 5, "units": 2, "current_ma": 7.3}),
    "mirror_r1_w2_l0p5": ("mirror", {"ratio": 1, "fingers": 1, "w": 2.0, "l": 0.5, "dummies": 1}),
    "mirror_r2_w4_l1": ("mirror", {"ratio": 2, "fingers": 2, "w": 4.0, "l": 1.0, "dummies": 1}),
    # Characterised by the mirror bench at 0.5 mA in and 2 mA out
    "mirror_r4_w10_l0p5": ("mirror", {"ratio": 4, "fingers": 4, "w": 10.0, "l": 0.5, "dummies": 2,
                                      "current_ma": 2.0}),
    # The kit's minimum gate length (rule Gat.a1), where the gate contacts need their poly pads
    "mirror_r2_w2_l0p13": ("mirror", {"ratio": 2, "fingers": 2, "w": 2.0, "l": 0.13, "dummies": 1}),
    "resistor_s2_w0p5_l2": ("resistor_array", {"segments": [2, 2], "w": 0.5, "l": 2.0}),
    "resistor_s6_w4_l16": ("resistor_array", {"segments": [6, 6], "w": 4.0, "l": 16.0}),
    "resistor_r3_s2_w1_l4_parallel": ("resistor_array", {"segments": [2, 2, 2], "w": 1.0, "l": 4.0,
                                                         "joining": "parallel"}),
    "capacitor_w5_u2_r1": ("capacitor_array", {"unit": 5.0, "units": 2, "rows": 1}),
    "capacitor_w5_u4_r2": ("capacitor_array", {"unit": 5.0, "units": 4, "rows": 2}),
    "capacitor_w10_u8_r2": ("capacitor_array", {"unit": 10.0, "units": 8, "rows": 2}),
    # Each ring around the device it guards, whose bulk is the ring's net
    "ring_substrate_w2_l0p5": ("guard_ring", {"kind": "substrate", "width": 4.0, "height": 8.0,
                                              "w": 2.0, "l": 0.5}),
    "ring_substrate_w8_l0p13_f4_r1p2": ("guard_ring", {"kind": "substrate", "width": 6.0, "height": 10.0,
                                                       "ring_width": 1.2, "w": 8.0, "l": 0.13, "fingers": 4}),
    "ring_substrate_w20_l1_f2_r2": ("guard_ring", {"kind": "substrate", "width": 12.0, "height": 16.0,
                                                   "ring_width": 2.0, "w": 20.0, "l": 1.0, "fingers": 2}),
    "ring_nwell_w2_l0p5": ("guard_ring", {"kind": "nwell", "width": 5.0, "height": 8.0, "w": 2.0, "l": 0.5}),
    "ring_nwell_w6_l0p13_f3_r1p2": ("guard_ring", {"kind": "nwell", "width": 10.0, "height": 8.0,
                                                   "ring_width": 1.2, "w": 6.0, "l": 0.13, "fingers": 3}),
    "ring_nwell_w20_l1_f2_r2": ("guard_ring", {"kind": "nwell", "width": 8.0, "height": 20.0,
                                               "ring_width": 2.0, "w": 20.0, "l": 1.0, "fingers": 2}),
    "gm_nx2_u2": ("gm_stage", {"nx": 2, "units": 2, "degeneration": [2, 4.0, 0.8], "load": [2, 2.0, 2.0],
                               "tail_ratio": 4, "tail_w": 10.0, "tail_l": 0.5, "tail_fingers": 4,
                               "bias_ma": 0.5}),
}
