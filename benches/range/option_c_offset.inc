option_c offset body: divider at zero input current, code 63 (R1 873 kOhm)
* Loaded by option_c.sp after it copies a corner file to corner.inc in the run folder.
* No input current: the in pin carries only the core's output capacitance. The bias current
* is option_c_vq/R1, made across an rhigh copy of R1 so that it follows the corner as the core's
* replica does, and delivered through 10 GOhm.

.include corner.inc
.include option_c_divider.inc
.option gear reltol=1e-4

vdd avdd 0 {vdd}
vrng rng 0 {vdd}
vout out 0 0.9
vfb fb 0 0.9

* core output capacitance at the divider input
cin in 0 0.3p

* bias: option_c_vq/R1, R1 = 873 kOhm of rhigh at tt
vrep rep 0 1
vrm rep rr 0
xr1 rr 0 0 rhigh w=1u l=590.4u
fib 0 ib vrm {option_c_vq}
.csparam option_c_vq={option_c_vq}
rib ib avdd 10g

xdut avdd 0 in out fb ib rng option_c_divider
.end
