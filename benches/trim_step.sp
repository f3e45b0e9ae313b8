trim_step: ns_vref's trim step and span, with the bias block

* ns_vref and ns_bias alone; the other bias outputs into their consumers' diodes
xbias avdd 0 ib_buf ib_core ib_casc ib_vref ns_bias
xdcore ib_core ib_core avdd avdd sg13_hv_pmos w=4u l=2u
xdcasc ib_casc ib_casc avdd avdd sg13_hv_pmos w=4u l=2u
xdbuf ib_buf ib_buf avdd avdd sg13_hv_pmos w=4u l=2u
* vgr tied to vga, as in the top
xvref avdd 0 ib_vref t5 t4 t3 t2 t1 t0 vga vgb vgc vref vga ns_vref
vdd avdd 0 {vdd}
.param vdd=3.3 trim=32
vt5 t5 0 {vdd*floor(trim/32)}
vt4 t4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
.option sparse

.control
set num_threads=1
* trim codes 0 and 63: vgb - vga at each end, and the step between them
alterparam trim=0
reset
op
let lo = (v(vgb) - v(vga)) * 1000
let lo_mag = abs(lo)
echo "span_low_mv = $&lo_mag"
set lov = "$&lo"
alterparam trim=63
reset
op
let hi = (v(vgb) - v(vga)) * 1000
echo "span_high_mv = $&hi"
let step = (hi - ($lov)) / 63
echo "step_mv = $&step"
let vga_v = v(vga)
echo "vga_v = $&vga_v"
.endc
.end
