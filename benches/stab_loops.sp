stab_loops: loop gains of ns_vref's loop and the four followers, whole sensor

.include open.inc
.include pins.inc
.include nodeset.inc
.param vdd=3.3 vrail=1.2 range=0
.param code=63 trim=32

* rail and tank 1, no load current
vrail rail_s 0 {vrail}
rrail rail_s vo 5m
l1 sw nl 2u
resr nl vo 0.1

xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense_open
vdd avdd 0 {vdd}
* only the probes
.save v(xdut.t_r) v(xdut.t_a) v(xdut.t_b) v(xdut.t_c) v(xdut.t_d) v(xdut.t_u)
.save v.xdut.vp_r#branch v.xdut.vp_a#branch v.xdut.vp_b#branch v.xdut.vp_c#branch v.xdut.vp_d#branch v.xdut.vp_u#branch
.save v.xdut.vs_r#branch v.xdut.vs_a#branch v.xdut.vs_b#branch v.xdut.vs_c#branch v.xdut.vs_d#branch v.xdut.vs_u#branch

* Tian's probe, as in the stab bench, at each loop of benches/open.inc in turn, the others
* closed: r is ns_vref's loop (vga to the replica's gate), a and b gm1's followers, c and d gm2's
* (gate line from its driver to its sink and copy), u the output buffer (its output pin to vsense).
* u opens the filter's loop as well, which is negligible at the buffer's crossover. Check of the
* method: u reads 74.66 deg at 15.3 MHz at code 13, tt (string C near the stab bench's 500k),
* against the stab bench's 74.42 deg at 15.7 MHz; 78.1 and 69.7 deg at ss_cold and ff_hot,
* code 0, against 78.2 and 69.3 (signoff sim, schematic).
.control
set num_threads=1
set loops = ( r a b c d u )
let n = 1
while n le 6
  set k = $loops[$&n]
  alter v.xdut.vp_$k acmag = 1
  ac dec 40 1 1e9
  * the return side sits 1 V (ac) under the probe's forward node t
  let tv = (1 - v(xdut.t_$k)) / v(xdut.t_$k)
  set voltage = $curplot
  alter v.xdut.vp_$k acmag = 0
  alter i.xdut.ip_$k acmag = 1
  ac dec 40 1 1e9
  let ti = i(v.xdut.vp_$k) / i(v.xdut.vs_$k)
  alter i.xdut.ip_$k acmag = 0
  let tv = {$voltage}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  * loop gain against frequency, for benches/loops_post.py
  set file = loop_{$k}.txt
  wrdata $file loop
  let n = n + 1
end
.endc
.end
