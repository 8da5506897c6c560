* ------------------------------------------------------------------------------
* header.spice    typical-corner parameters for the behavioural loop
* ------------------------------------------------------------------------------
.option method=trap
.temp 27
.param vdd=1.2
.param vcc=2.5
.param coil_q=11
