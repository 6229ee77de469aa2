# Resistor array parameters at and just past their limits
[cells.resistor_w0p5_l0p5]
primitive = "resistor_array"
segments = [2, 2]
w = 0.5
l = 0.5

[cells.resistor_odd_middle]
primitive = "resistor_array"
segments = [2, 2, 1]
w = 1.0
l = 2.0

[cells.resistor_one]
primitive = "resistor_array"
segments = [4]
w = 1.0
l = 2.0

[cells.resistor_w0p49]
primitive = "resistor_array"
segments = [2, 2]
w = 0.49
l = 2.0

[cells.resistor_l_text]
primitive = "resistor_array"
segments = [2, 2]
w = 1.0
l = "2u"
