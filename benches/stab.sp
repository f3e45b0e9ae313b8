stab: loop gain of the unity-gain output buffer

* bias and buffer as in the top
xbias avdd 0 ib_buf ib_core ib_casc ib_vref ns_bias
xbuf avdd 0 inp inn out ib_buf ns_buf
vdd avdd 0 {vdd}
.param vdd=3.3
* KLU's gmin stepping stops at ss_cold and 3.0 V once the buffer has a multiplier of its own;
* SPARSE solves it
.option sparse

* the other bias outputs into their consumers' diodes
xdcore ib_core ib_core avdd avdd sg13_hv_pmos w=4u l=2u
xdcasc ib_casc ib_casc avdd avdd sg13_hv_pmos w=4u l=2u
xdvref ib_vref ib_vref avdd avdd sg13_hv_pmos w=4u l=2u

* input: the filter node at the zero-current level
vin inp 0 0.9

* output load: the pin's 2 pF and string C at the 20 us code (500k to X_C)
cload out 0 2p
xstring out xc 0 rhigh w=0.5u l=154.3u
vxc xc 0 0.9

* Tian probe in the feedback wire out -> inn
vprobe x out dc 0 ac 1
vsense x inn dc 0
iprobe 0 x dc 0 ac 0

.control
set num_threads=1
ac dec 40 1 1e9
let tv = -v(out) / v(x)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 1 1e9
let ti = i(vprobe) / i(vsense)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let mag = vdb(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf when mag=0
meas ac phase_ugf find phase when mag=0
let pm = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
