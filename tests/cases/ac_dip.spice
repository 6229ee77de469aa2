* Stand-in for the ac bench: ideal amplifier whose series trap dips below -3 dB near 0.8 GHz and recovers
.subckt miller_opamp INP INN OUTP OUTN VCC GND
E_p SOURCE_P GND INP INN 2
Rs_p SOURCE_P OUTP 10
Rtrap_p OUTP TRAP1_P 10
Ltrap_p TRAP1_P TRAP2_P 20n
Ctrap_p TRAP2_P GND 1.75p
Croll_p OUTP GND 3.8p

E_n SOURCE_N GND INN INP 2
Rs_n SOURCE_N OUTN 10
Rtrap_n OUTN TRAP1_N 10
Ltrap_n TRAP1_N TRAP2_N 20n
Ctrap_n TRAP2_N GND 1.75p
Croll_n OUTN GND 3.8p
.ends miller_opamp
