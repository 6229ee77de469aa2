* A hand netlist in the form of Magic's extraction, with wiring capacitance on a split net C1P
.subckt wiring C1P C1N GND
X0 C1P__label1xt0 FBP GND GND npn13g2 nx=2
Rw0 C1P C1P__label1xt0 4.2
Cw0 C1P GND 2.5f
Cw1 C1P__label1xt0 GND 1.5f
Cw2 C1N C1P__label1xt0 0.25f
Cw3 C1P C1P__label1xt0 9f
Cw4 C1N GND 3f
Cw5 FBP C1P 1e-15
.ends wiring
