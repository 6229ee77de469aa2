* typical, without kit models
.option seed=1
.temp 27
.param vdd=2.5
