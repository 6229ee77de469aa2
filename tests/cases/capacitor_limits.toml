# Capacitor array parameters at and just past their limits
[cells.capacitor_w1p15_u2_r1]
primitive = "capacitor_array"
unit = 1.15
units = 2
rows = 1

[cells.capacitor_w1p13_u2_r1]
primitive = "capacitor_array"
unit = 1.13
units = 2
rows = 1

[cells.capacitor_w1p14_u2_r1]
primitive = "capacitor_array"
unit = 1.14
units = 2
rows = 1

[cells.capacitor_w5_u3_r1]
primitive = "capacitor_array"
unit = 5.0
units = 3
rows = 1

[cells.capacitor_w5_text]
primitive = "capacitor_array"
unit = "5u"
units = 2
rows = 1
