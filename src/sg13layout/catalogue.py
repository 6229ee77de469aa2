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
    # Group mirrors: the amplifier's bias groups, sized as opamp.sizing draws them
    # The gm3 tail at 15.2 mA, its largest current (fast process and 85 C) rounded up; 59 units of 5/0.5 um have
    # no centred order in two rows, so each unit is drawn as two one-finger devices
    "group_mirror_e3_r2_i15p2": ("group_mirror", {"kind": "nmos", "diodes": {"DIODE": 1}, "outputs": {"E3": 58},
                                                  "w": 5.0, "l": 0.5, "fingers": 2, "rows": 2, "split": True,
                                                  "current_ma": 15.2}),
    # The reference's PMOS mirror with the detector's two units; four single units centre only when split
    "group_mirror_pmos_reference": ("group_mirror", {"kind": "pmos", "diodes": {"PGATE": 1},
                                                     "outputs": {"STACK": 1, "GATE": 10, "DETECT_TAIL": 1,
                                                                 "THRESHOLD": 1},
                                                     "w": 10.0, "l": 1.0, "fingers": 2, "rows": 2,
                                                     "split": True}),
    # Both follower sinks, 1.2 mA each at fast_cold_high; the two tails' diode units form one group, mirrored
    # about the centre
    "group_mirror_b3": ("group_mirror", {"kind": "nmos", "diodes": {"DIODE": 2}, "outputs": {"B3P": 4, "B3N": 4},
                                         "w": 5.0, "l": 0.5, "fingers": 2, "current_ma": 2.4}),
    # npn13G2 ratio groups and single guarded npn13G2
    "ratio_nx1_u8": ("ratio_group", {"nx": 1, "units": 8}),
    "ratio_nx2_u4": ("ratio_group", {"nx": 2, "units": 4}),
    "ratio_nx10_u2": ("ratio_group", {"nx": 10, "units": 2}),
    # The reference's delta-VBE cell: the lower stack diode in the middle of the eight DELTAC units
    "ratio_nx1_u8_r3": ("ratio_group", {"nx": 1, "units": 8, "rows": 3}),
    # The reference's upper stack diode, its follower, the clamp diode and the two sense diodes
    "npn_nx1": ("guarded_npn", {"nx": 1}),
    "npn_nx5": ("guarded_npn", {"nx": 5}),
    "npn_nx10": ("guarded_npn", {"nx": 10}),
    # MOS differential pairs
    # The detector's comparator; one unit a side of two fingers centres only when split
    "mos_pair_pmos_w40_l0p5_f2": ("mos_pair", {"kind": "pmos", "w": 40.0, "l": 0.5, "fingers": 2, "units": 1,
                                               "split": True}),
    # The kit's minimum gate length (rule Gat.a1) at the pair's least finger width
    "mos_pair_nmos_w3p22_l0p13_f2_u2": ("mos_pair", {"kind": "nmos", "w": 3.22, "l": 0.13, "fingers": 2,
                                                     "units": 2}),
    "mos_pair_nmos_w10_l1_f2_u4_d2": ("mos_pair", {"kind": "nmos", "w": 10.0, "l": 1.0, "fingers": 2, "units": 4,
                                                   "dummies": 2}),
    # Three units a side centre only when split
    "mos_pair_pmos_w12_l0p5_f2_u3": ("mos_pair", {"kind": "pmos", "w": 12.0, "l": 0.5, "fingers": 2, "units": 3,
                                                  "split": True}),
    # Single guarded cap_cmim: the start-up's kick (5 um), hold and clamp (8 um) and release filter (14 um)
    "capacitor_single_w5": ("guarded_capacitor", {"unit": 5.0}),
    "capacitor_single_w8": ("guarded_capacitor", {"unit": 8.0}),
    "capacitor_single_w14": ("guarded_capacitor", {"unit": 14.0}),
}
