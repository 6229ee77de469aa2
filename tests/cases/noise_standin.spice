* Stand-in for the noise bench: a noiseless differential gain of 4 with a resistor's noise, poled at 200 MHz, at each output
.subckt miller_opamp INP INN OUTP OUTN VCC GND
E_signal_p SIGNAL_P GND INP INN 2
E_noise_p OUTP SIGNAL_P NOISE_P GND 1
Rnoise_p NOISE_P GND {noise_ohms}
Cnoise_p NOISE_P GND {noise_farads}

E_signal_n SIGNAL_N GND INN INP 2
E_noise_n OUTN SIGNAL_N NOISE_N GND 1
Rnoise_n NOISE_N GND {noise_ohms}
Cnoise_n NOISE_N GND {noise_farads}

Rsupply VCC GND 1k
.ends miller_opamp
