* Stand-in for the loop bench as a schematic: both feedback resistors in one rppd array
.subckt loop_feedback_array A1 A2 B1 B2 GND
XR1 GND GND GND rppd w=2u l=3.6u b=0
XR2 A1 A_1 GND rppd w=2u l=3.6u b=0
XR3 B_1 B1 GND rppd w=2u l=3.6u b=0
XR4 B_1 B2 GND rppd w=2u l=3.6u b=0
XR5 A2 A_1 GND rppd w=2u l=3.6u b=0
XR6 GND GND GND rppd w=2u l=3.6u b=0
.ends loop_feedback_array

.subckt loop_gain_stage INP INN OUTP OUTN VCC GND
XQ1 OUTP INP TAIL GND npn13G2 Nx=2 le=0.9u we=0.07u
XQ2 OUTN INN TAIL GND npn13G2 Nx=2 le=0.9u we=0.07u
XRP VCC OUTP GND rppd w=2u l=2u b=0
XRN VCC OUTN GND rppd w=2u l=2u b=0
XM1 TAIL BIAS GND GND sg13_lv_nmos w=10u l=0.5u ng=4
XRB VCC BIAS GND rppd w=1u l=20u b=0
XMB BIAS BIAS GND GND sg13_lv_nmos w=10u l=0.5u ng=4
.ends loop_gain_stage

.subckt miller_opamp INP INN OUTP OUTN VCC GND
XRIN INP FBP INN FBN GND loop_feedback_array
XRF COLP FBP COLN FBN GND loop_feedback_array
XG1 FBP FBN C1P C1N VCC GND loop_gain_stage
XG2 C1N C1P C2P C2N VCC GND loop_gain_stage
XG3 C2P C2N COLN COLP VCC GND loop_gain_stage
XRPADP COLP OUTP GND rppd w=20u l=1u b=0
XRPADN COLN OUTN GND rppd w=20u l=1u b=0
.ends miller_opamp
