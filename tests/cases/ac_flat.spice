* Stand-in for the ac bench: ideal amplifier with no roll-off, so the gain never falls 3 dB in the sweep
.subckt miller_opamp INP INN OUTP OUTN VCC GND
E_p SOURCE_P GND INP INN 2
Rs_p SOURCE_P OUTP 10
E_n SOURCE_N GND INN INP 2
Rs_n SOURCE_N OUTN 10
.ends miller_opamp
