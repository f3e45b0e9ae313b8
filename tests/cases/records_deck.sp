* run at VDD
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp TEMP
.param vdd=VDD
.param vdd=3.3
.param vdd=VDD
