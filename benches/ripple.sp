ripple: the sensor on a switching power stage, 20 cycles from steady state

.include ../ip/nanosense.spice
.include pins.inc
.include nodeset.inc
.param vdd=3.3 pvin=1.8 vrail=1.2 tank=1
* tanks 1 and 2 are the specification's; 3 to 6 fill each range for make ripple-codes:
* 3 = 4 uH and 4 = 8 uH at 100 mOhm (40 and 80 us, range 0), 5 = 2 uH and 6 = 4 uH at 25 mOhm
* (80 and 160 us, range 1)
.param range={(tank == 2 || tank >= 5) ? 1 : 0} trim=32 code=13
.param resr={range == 1 ? 0.025 : 0.1}
.param lval={(tank == 1 || tank == 5) ? 2e-6 : ((tank == 3 || tank == 6) ? 4e-6 : 8e-6)}
.param period=1u dead=5n edge=2n iload=1
* a fixed code for make stress; -1 searches the tank's code
.param codefix=-1
* duty for 1.2 V at 1 A over the switches' and the winding's drops, at tt
.param duty={(vrail + iload*(resr + 0.005 + 0.1)) / (pvin - 0.075)}
* start at the end of a high-side phase, where i_L is at its peak
.param dil={vrail*(1-duty)*period/lval}
.param istart={iload + dil/2}
.csparam target={lval/resr}
* more iterations a time point: the power stage's edges stall the default of 10
.option itl4=50
.csparam i0={istart}
.csparam duty0={duty}
.csparam codeset={codefix}
.csparam deadtime={dead}

* rail with its regulator's output impedance
vrail rail_s 0 {vrail}
rrail rail_s vo 5m

* tank: copper winding, ESR +3900 ppm/C, L +500 ppm/C
l1 sw nl {lval} tc1=5e-4
resr nl vo {resr} tc1=3.9e-3

* power stage of kit MOS, body diodes included
* W sets about 50 mOhm on each side at 1.8 V of gate drive. Fewer, wider fingers than a
* real layout: with a thousand fingers ngspice stops with 'timestep too small' at the edges.
vpvin pvin_s 0 {pvin}
rpvin pvin_s pvin 2m
cpvin pvin 0 100n
xhigh sw gh pvin pvin sg13_hv_pmos w=80000u l=0.45u ng=200
xlow sw gl 0 0 sg13_hv_nmos w=30000u l=0.45u ng=100
* gate drives: the high side is off from each period's start, the low side is on from
* 5 ns later until 5 ns before the high side turns on; the run starts in a dead time
vgh gh_s 0 pulse({pvin} 0 {(1-duty)*period} {edge} {edge} {duty*period-2*edge} {period})
vgl gl_s 0 pulse(0 {pvin} {dead} {edge} {edge} {(1-duty)*period-2*dead-2*edge} {period})
rgh gh_s gh 0.5
rgl gl_s gl 0.5
* holds i_L at its starting value in the operating point, then lets go in 3 ns, inside the
* first dead time (a 1 ns release stalls the slow corner); its DC value is the same, so that the
* deck's own op (which reads vc for the switching run's start) carries the current too;
* its AC part drives the tank for the code search
istart 0 sw dc {istart} ac 1 pwl(0 {istart} 3n 0)

xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense
vdd avdd 0 {vdd}
.save v(vsense) v(vsref) v(sw) v(vo) v(nl) l1#branch v(xdut.vc) v(xdut.iout)
* string A near sw: its head's first piece, the taps of group 0 and the selector's well
.save v(xdut.xcore.xa) v(xdut.xcore.xstr_a.h0) v(xdut.wl)
.save v(xdut.xcore.xstr_a.t0) v(xdut.xcore.xstr_a.t1) v(xdut.xcore.xstr_a.t2) v(xdut.xcore.xstr_a.t3)
.save v(xdut.xcore.xstr_a.t4) v(xdut.xcore.xstr_a.t5) v(xdut.xcore.xstr_a.t6) v(xdut.xcore.xstr_a.t7)

* starting state of range 1's divider
* In range 1 the divider's 8 pF at iout integrate the core's current, four times vc's, so in
* steady state iout swings about 20 times vsense's ripple around vc and sits at the top of that
* swing at the end of a high-side phase; an operating point puts it at vc. The switching run
* starts from vc and iout set to that state (both at vc in range 0, where iout is vc).
.param vcstart=0.9 ioutstart=0.9
.csparam ioutshift={range * 0.5 * (4 * 41.6 / 8.4 - 1) * 4 * resr * dil}
.ic v(xdut.vc)={vcstart} v(xdut.iout)={ioutstart}

.control
set num_threads=1
let startcurrent = i0
let duty_run = duty0
let shift = ioutshift
let tau_target = target
let vzero = 0
* vectors made before the first analysis live in the const plot and outlast each reset
let code_next = 0
let tau_next = 0
let code = 0
let tau_last = 0
let bit = 32
let trial = 0
let kline = 0

* L/R of the tank at this corner's temperature, from its own -45 degree point
alterparam istart = 0
reset
ac dec 40 50 200k
let htank = v(nl, vo) / v(sw, vo)
let phase_tank = 180 / pi * cph(htank)
meas ac ftank when phase_tank=-45
let tau_target = 1 / (2 * pi * ftank)
let tank_us = 1e6 * tau_target
echo "tank_tau_us = $&tank_us"

* code nearest that L/R: successive approximation on tau from AC at zero current, unless fixed
if codeset >= 0
  let code = codeset
  let bit = 0
end
while bit >= 1
  let trial = code + bit
  alterparam code = $&trial
  reset
  ac dec 40 50 200k
  let h = (v(vsense) - v(vsref)) / v(sw, vo)
  let phase = 180 / pi * cph(h)
  meas ac f45 when phase=-45
  let tau = 1 / (2 * pi * f45)
  if tau <= tau_target
    let code = trial
    let tau_last = tau
  end
  let bit = bit / 2
end
* the next code may lie nearer
if code < 63 & codeset < 0
  let code_next = code + 1
  alterparam code = $&code_next
  reset
  ac dec 40 50 200k
  let h = (v(vsense) - v(vsref)) / v(sw, vo)
  let phase = 180 / pi * cph(h)
  meas ac f45 when phase=-45
  let tau_next = 1 / (2 * pi * f45)
  if abs(tau_next - tau_target) < abs(tau_last - tau_target)
    let code = code_next
  end
end
echo "code_found = $&code"
alterparam code = $&code

* the tank's own steady state at this corner: the duty above is worked out from typical drops, and
* at another corner the mean of v_L over a cycle is not zero, so i_L drifts with L/R_total (about
* 100 us at tank 2, by hand) and, through the code's tau error, tilts the sensor's cycle-mean.
* One period from the starting state gives that mean exactly, as L*(i_L(T) - i_L(0))/T; the duty
* moves by it over the sw swing of that period, and the run then starts periodic.
alterparam istart = $&startcurrent
reset
op
let vcop = v(xdut.vc)
let ioutop = vcop + shift
alterparam vcstart = $&vcop
alterparam ioutstart = $&ioutop
reset
tran 5n 1u 0 20n
let vl = v(sw) - v(nl)
meas tran vlmean avg vl from=0 to=1u
let t_high = (1 - duty_run / 2) * 1u
let t_low = (1 - duty_run) / 2 * 1u
meas tran vswhigh find v(sw) at=$&t_high
meas tran vswlow find v(sw) at=$&t_low
let duty_run = duty_run - vlmean / (vswhigh - vswlow)
echo "duty_set = $&duty_run"
alterparam duty = $&duty_run

* zero-current reference of the same sample and code, at that duty
alterparam istart = 0
reset
op
let vzero = v(vsense)
echo "zero_vsense = $&vzero"

* 20 cycles from the operating point at the starting current
alterparam istart = $&startcurrent
reset
op
let vcop = v(xdut.vc)
let ioutop = vcop + shift
alterparam vcstart = $&vcop
alterparam ioutstart = $&ioutop
* string A's head piece against the string's whole drop, with no junction on: the line that
* benches/selector.sp draws, here at the operating point (sw above the rail)
let kline = (v(sw) - v(xdut.xcore.xstr_a.h0)) / (v(sw) - v(xdut.xcore.xa))
reset
tran 5n 20u 0 20n
wrdata ripple_wave.txt v(vsense) v(nl) v(vo)
let vesr = v(nl) - v(vo)
meas tran vs1 avg v(vsense) from=10u to=15u
meas tran vs2 avg v(vsense) from=15u to=20u
meas tran vr1 avg vesr from=10u to=15u
meas tran vr2 avg vesr from=15u to=20u
meas tran vspp pp v(vsense) from=19u to=20u
meas tran vrpp pp vesr from=19u to=20u
meas tran ilmean avg i(l1) from=15u to=20u

* error against K*R_ESR*i_L, corrected by its residual slope
let err1 = vs1 - vzero - 4 * vr1
let err2 = vs2 - vzero - 4 * vr2
let slope = (err2 - err1) / 5u
let settle = 100 * tau_target * slope / (4 * vr2)
let gain = 4 + (err2 + tau_target * slope) / vr2
let ratio = vspp / (4 * vrpp)
let ripple_err = 100 * abs(ratio - 1)
echo "settle_pct = $&settle"
echo "il_mean = $&ilmean"
* what is left of the tank's own drift: the change of its mean current between the two windows
let drift = 100 * (vr2 - vr1) / vr2
echo "tank_drift_pct = $&drift"
echo "err_pct = $&ripple_err"
echo "ratio = $&ratio"
* R3: the most negative tap of string A, the most that the well stands above a tap (a forward
* junction), and the head's mean departure from its line over the last cycle at the input; the
* string's charge returns each cycle, so what is left flows out of the string, and it is scaled to
* the two dead times of the cycle, where sw goes past the rails
let taps = vecmin(v(xdut.xcore.xstr_a.t0))
let fwd = vecmax(v(xdut.wl) - v(xdut.xcore.xstr_a.t0))
foreach k 1 2 3 4 5 6 7
  let taps = min(taps, vecmin(v(xdut.xcore.xstr_a.t$k)))
  let fwd = max(fwd, vecmax(v(xdut.wl) - v(xdut.xcore.xstr_a.t$k)))
end
let headdrop = v(sw) - v(xdut.xcore.xstr_a.h0)
let stringdrop = v(sw) - v(xdut.xcore.xa)
meas tran headmean avg headdrop from=19u to=20u
meas tran stringmean avg stringdrop from=19u to=20u
let dev_mv = 1000 * (headmean / kline - stringmean)
let dead_mv = abs(dev_mv) * 1u / (2 * deadtime)
echo "tap_min_v = $&taps"
echo "junction_fwd_v = $&fwd"
echo "string_dev_mv = $&dev_mv"
echo "dead_leak_mv = $&dead_mv"
if abs(settle) <= 2
  echo "gain = $&gain"
else
  echo "ripple: the cycle-mean still moves by $&settle % of K*R*I, so no gain is printed"
end
.endc
.end
