* option (a): the sink's own delay at the critical case's bias (ss_cold, range 1, code 39)
*
* M2 as specified (60u/16u, ng=6) and a device of the same area, shorter (240u/4u, ng=24), each
* over four rhigh units of R1(39)/9 in series, drain at 0.9 V, gate set for the 1.29 uA that M2
* carries at sw = 1.2 V in option_a.sp. AC from gate to drain current: the phase at 1 MHz,
* read as a delay, is what the follower's loop and the copy M3 add at each edge.
* Rerun: python3 benches/range/option_a_run.py sink (in build/option_a/sink/, seconds)

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.temp -40
.option gear reltol=1e-4
.param lunit={(74e3*exp(39*ln(1.04))/9-35)/307.7*1e-6}

vda da 0 0.9
vga ga 0 dc 1.09 ac 1
xma da ga sa 0 sg13_hv_nmos w=60u l=16u ng=6
xra1 sa sa2 0 rhigh w=4.5u l={lunit}
xra2 sa2 sa3 0 rhigh w=4.5u l={lunit}
xra3 sa3 sa4 0 rhigh w=4.5u l={lunit}
xra4 sa4 0 0 rhigh w=4.5u l={lunit}

vdb db 0 0.9
vgb gb 0 dc 1.0 ac 1
xmb db gb sb 0 sg13_hv_nmos w=240u l=4u ng=24
xrb1 sb sb2 0 rhigh w=4.5u l={lunit}
xrb2 sb2 sb3 0 rhigh w=4.5u l={lunit}
xrb3 sb3 sb4 0 rhigh w=4.5u l={lunit}
xrb4 sb4 0 0 rhigh w=4.5u l={lunit}

.control
set num_threads=1
dc vga 0.9 1.4 2m
meas dc vga_set when i(vda)=-1.29u
dc vgb 0.8 1.4 2m
meas dc vgb_set when i(vdb)=-1.29u
alter vga dc = vga_set
alter vgb dc = vgb_set
op
let ia = -i(vda)
let ib = -i(vdb)
print ia ib
ac dec 20 10k 100meg
let ya = -i(vda)
let yb = -i(vdb)
let pa = 180/pi*cph(ya)
let pb = 180/pi*cph(yb)
let ma = mag(ya)
let mb = mag(yb)
meas ac gm_60x16_s find ma at=10k
meas ac gm_240x4_s find mb at=10k
meas ac ph1m_60x16_deg find pa at=1meg
meas ac ph1m_240x4_deg find pb at=1meg
let delay_60x16_ns = -ph1m_60x16_deg/360/1meg*1e9
let delay_240x4_ns = -ph1m_240x4_deg/360/1meg*1e9
print delay_60x16_ns delay_240x4_ns
.endc
.end
