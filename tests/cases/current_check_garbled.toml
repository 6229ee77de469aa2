# The net's header on line 2 is never closed
[nets.OUTP
current_ma = 1.2
class_ma = 2.0
probe = ["Metal3", 5.0, 0.5]
