* Two tails as Magic writes them: fingers apart, drain and source in either order, nets split as NET__*
.subckt miller_opamp INP INN OUTP OUTN VCC GND
X0 GND GATE E1 GND sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X1 GATE__1 GATE GND GND sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.5u pre_layout=0
X2 GND GATE GATE__2 GND sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3 E2 GATE__2 GND GND sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.5u pre_layout=0
X4 GATE GATE GND GND sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.5u pre_layout=0
X5 GND GATE__1 GATE GND sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X6 GND GND GND GND sg13_lv_nmos ad=0.85p pd=5.68u as=0 ps=0 w=2.5u l=0.5u pre_layout=0
R0 GATE GATE__1 1.5
R1 GATE GATE__2 2.5
.ends miller_opamp
