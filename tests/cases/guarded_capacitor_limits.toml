# Single guarded cap_cmim sides at and just past their limits
[cells.capacitor_single_w1p15]
primitive = "guarded_capacitor"
unit = 1.15

[cells.capacitor_single_w1p14]
primitive = "guarded_capacitor"
unit = 1.14

[cells.capacitor_single_w1p135]
primitive = "guarded_capacitor"
unit = 1.135

[cells.capacitor_single_w75]
primitive = "guarded_capacitor"
unit = 75.0

[cells.capacitor_single_w75p01]
primitive = "guarded_capacitor"
unit = 75.01

[cells.capacitor_single_w5p005]
primitive = "guarded_capacitor"
unit = 5.005

[cells.capacitor_single_text]
primitive = "guarded_capacitor"
unit = "5u"

[cells.capacitor_single_units]
primitive = "guarded_capacitor"
unit = 5.0
units = 2
