* option (a) critical case: follower A at tank 2's code in range 1, ss_cold
*
* Range option (a) makes range 1 of every current a quarter, every degeneration resistor four
* times larger and string A four times longer, by reconnecting four equal parts: range 0 two
* series pairs in parallel, range 1 the four in series. This deck holds follower A
* (benches/range/follower.inc) with its sink M2 and copy M3, each over four rhigh degeneration
* units of R1(8j+7)/9 (j = code[5:3]), and string A of four tapped sub-strings of R1(code) in the
* first cut's geometry (benches/range/option_a_string.inc). The range switches themselves are
* not drawn: each range's connection is fixed by .if.
* Test sources, outside the circuit under test: sw from a pwl source through 2 Ohm; I_B through a
* degenerated PMOS mirror from an ideal sink; the driver's bias; vg through 10k; the copy's
* cascode gate through 10k; the cascode drain held at 0.9 V by a source that measures the copy.
* A second string A from the same sw into a 0.9 V source gives the string's own response.
*
* The control block picks the code whose string is nearest the tank's R1_eff at this corner,
* sets I_B = 2.25 V/R1_eff and vg for x at 0.9 V, measures the loop gain at the gate line by
* Middlebrook's double injection (sw held at 1.8 V and at 0 V), then runs one transient: sw
* high until 1 us, one falling edge (settling, 3 us to the end of the step), then six switching
* periods (ripple over the last). Figures are printed as name = value.
* Rerun: python3 benches/range/option_a_run.py t2_ss_cold (in build/option_a/t2_ss_cold/), or by
* hand with this file, follower.inc, option_a_string.inc and the kit's .spiceinit in one folder:
* PDK=ihp-sg13g2 ngspice -b option_a.sp  (5 to 10 minutes on one thread)

* case begin (benches/range/option_a_run.py writes its cases by swapping this block)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.temp -40
.param vdd=3.0 tank=2 code=39
.param cbyp=0 hfirst=0 m2w=60u m2l=16u m2ng=6 ibd=0
* case end

.option gear reltol=1e-4
.include follower.inc
.include option_a_string.inc

* tank 1: 20 us, range 0; tank 2: 320 us, range 1
.param taut={tank == 2 ? 320u : 20u} rng={tank == 2 ? 1 : 0}
* R1_eff at the target: tau = C*R2 = 40 pF * 4 * R1_eff
.param rtarget={taut/(4*40p)}
.param tap={code-8*floor(code/8)} grp={floor(code/8)}
* degeneration unit R1(8j+7)/9 at tt, rhigh w=4.5u (307.7 Ohm/um + 35 Ohm, scripts/gen_strings.py)
.param runit={74e3*exp((8*grp+7)*ln(1.04))/9}
.param lunit={(runit-35)/307.7*1e-6}
* string configuration: 0 range 0, 1 range 0 heads first, 2 range 1, 3 range 1 heads first
.param sconf={2*rng + hfirst}

* parameter carriers, read by the control block
vp_rt prt 0 {rtarget}
rp_rt prt 0 1meg
vp_code pcode 0 {code}
rp_code pcode 0 1meg

* string A: four sub-strings. hfirst = 1 draws the same resistors with every head moved to sw's
* end of its path (a variant, not the first cut's order).
.subckt option_a_stringa sw x wl avdd sconf=0 tap=0 grp=0
.if (sconf == 0)
xs1 sw n1 0 wl avdd wl option_a_sub tap={tap} grp={grp}
xs2 n1 x 0 wl avdd wl option_a_sub tap={tap} grp={grp}
xs3 sw n3 0 wl avdd wl option_a_sub tap={tap} grp={grp}
xs4 n3 x 0 wl avdd wl option_a_sub tap={tap} grp={grp}
.elseif (sconf == 1)
xh1 sw m1 0 option_a_head
xh2 m1 m2 0 option_a_head
xt1 m2 n1 0 wl avdd wl option_a_tail tap={tap} grp={grp}
xt2 n1 x 0 wl avdd wl option_a_tail tap={tap} grp={grp}
xh3 sw m3 0 option_a_head
xh4 m3 m4 0 option_a_head
xt3 m4 n3 0 wl avdd wl option_a_tail tap={tap} grp={grp}
xt4 n3 x 0 wl avdd wl option_a_tail tap={tap} grp={grp}
.elseif (sconf == 2)
xs1 sw n1 0 wl avdd wl option_a_sub tap={tap} grp={grp}
xs2 n1 n2 0 wl avdd wl option_a_sub tap={tap} grp={grp}
xs3 n2 n3 0 wl avdd wl option_a_sub tap={tap} grp={grp}
xs4 n3 x 0 wl avdd wl option_a_sub tap={tap} grp={grp}
.else
xh1 sw m1 0 option_a_head
xh2 m1 m2 0 option_a_head
xh3 m2 m3 0 option_a_head
xh4 m3 m4 0 option_a_head
xt1 m4 n1 0 wl avdd wl option_a_tail tap={tap} grp={grp}
xt2 n1 n2 0 wl avdd wl option_a_tail tap={tap} grp={grp}
xt3 n2 n3 0 wl avdd wl option_a_tail tap={tap} grp={grp}
xt4 n3 x 0 wl avdd wl option_a_tail tap={tap} grp={grp}
.endif
.ends option_a_stringa

* supply and range pin
vavdd avdd 0 {vdd}
vr0 r0 0 {rng == 1 ? 0 : vdd}

* switch node through 2 Ohm: high until 1 us, one falling edge with its dead-time dip, low until
* 4 us, then 1 MHz at duty 2/3 (each dead time: 2 ns to -0.8 V, 5 ns there, 2 ns on), repeated
vswsrc sws 0 dc 1.2 pwl(0 1.8 1000n 1.8 1002n -0.8 1007n -0.8 1009n 0 4000n 0
+ 4100n 0 4102n -0.8 4107n -0.8 4109n 1.8 4776n 1.8 4778n -0.8 4783n -0.8 4785n 0 5000n 0) r=4000n
rsw sws sw 2

* string A into follower A, and the same string into a 0.9 V source for reference, each with
* its own isolated well for its selectors
xwell sw wl avdd 0 option_a_well
xsa sw x wl avdd option_a_stringa sconf={sconf} tap={tap} grp={grp}
xwellr sw wlr avdd 0 option_a_well
xsr sw xr wlr avdd option_a_stringa sconf={sconf} tap={tap} grp={grp}
vxr xr 0 0.9

* follower A
xfa avdd 0 x vg y g ib r0 ns_core_follower
* estimated wire loads
xwx x 0 cparasitic c=50f
xwg g 0 cparasitic c=50f
xwy y 0 cparasitic c=10f

* break of the loop at the gate line for the loop gain (zero in dc and transient)
vinj gl g dc 0 ac 0
iinj 0 gl dc 0 ac 0

* sink M2 and copy M3, each over four degeneration units (range 1 in series, range 0 two
* series pairs in parallel), optionally bypassed by cbyp (F) of cap_cmim
xm2 x gl s2 0 sg13_hv_nmos w={m2w} l={m2l} ng={m2ng}
xm3 c3 gl s3 0 sg13_hv_nmos w={m2w} l={m2l} ng={m2ng}
.if (rng == 1)
xr2a s2 s2b 0 rhigh w=4.5u l={lunit}
xr2b s2b s2c 0 rhigh w=4.5u l={lunit}
xr2c s2c s2d 0 rhigh w=4.5u l={lunit}
xr2d s2d 0 0 rhigh w=4.5u l={lunit}
xr3a s3 s3b 0 rhigh w=4.5u l={lunit}
xr3b s3b s3c 0 rhigh w=4.5u l={lunit}
xr3c s3c s3d 0 rhigh w=4.5u l={lunit}
xr3d s3d 0 0 rhigh w=4.5u l={lunit}
.else
xr2a s2 s2b 0 rhigh w=4.5u l={lunit}
xr2b s2b 0 0 rhigh w=4.5u l={lunit}
xr2c s2 s2d 0 rhigh w=4.5u l={lunit}
xr2d s2d 0 0 rhigh w=4.5u l={lunit}
xr3a s3 s3b 0 rhigh w=4.5u l={lunit}
xr3b s3b 0 0 rhigh w=4.5u l={lunit}
xr3c s3 s3d 0 rhigh w=4.5u l={lunit}
xr3d s3d 0 0 rhigh w=4.5u l={lunit}
.endif
.if (cbyp > 0)
xcb2 s2 0 cap_cmim w={sqrt(cbyp/1.5e-3)} l={sqrt(cbyp/1.5e-3)}
xcb3 s3 0 cap_cmim w={sqrt(cbyp/1.5e-3)} l={sqrt(cbyp/1.5e-3)}
.endif

* copy's output cascode, its drain held at 0.9 V
xmc3 dout vcn c3 0 sg13_hv_nmos w=20u l=1u ng=2
vout dout 0 0.9
vvcn vcns 0 1.5
rvcn vcns vcn 10k

* follower bias I_B into y: PMOS degenerated by the same units (0.25 V at the group's top code)
xpb y pg qb avdd sg13_hv_pmos w=40u l=8u ng=4
xrpb avdd qb 0 rhigh w=4.5u l={lunit*(rng == 1 ? 4 : 1)}
xpr pg pg qr avdd sg13_hv_pmos w=40u l=8u ng=4
xrpr avdd qr 0 rhigh w=4.5u l={lunit*(rng == 1 ? 4 : 1)}
iref pg 0 1u

* driver bias current, as from ns_bias: 1 uA in range 1, 4 uA in range 0 (ibd > 0 sets it)
.param ibdrv={ibd > 0 ? ibd : (rng == 1 ? 1u : 4u)}
idrv avdd ib {ibdrv}

* gate reference vg through 10k
vvg vgs 0 1.8
rvg vgs vg 10k

.nodeset v(x)=0.9 v(g)=1.2 v(gl)=1.2 v(y)=2.2 v(vg)=1.8

.control
set num_threads=1

* ---- code: the tap whose string is nearest R1_eff at this corner ----
* R1_eff = (v(sw) - 0.9 V)/i of the reference string at sw = 1.2 V (dc). The law steps by 1.04 a code, so one estimate
* from the default code and a look at its neighbours finds the nearest code.
op
let tmp = v(prt)
set rt = "$&tmp"
let tmp = v(pcode)
set c0 = "$&tmp"
let tmp = (v(sw)-v(xr))/i(vxr)
set r0 = "$&tmp"
echo "code $c0: string $r0 Ohm"
let tmp = floor($c0 + ln($rt/$r0)/ln(1.04) + 0.5)
set cest = "$&tmp"
set cbest = $c0
set rbest = $r0
foreach d -1 0 1
  let cc = $cest + $d
  set ccs = "$&cc"
  if $ccs ne $c0
    alterparam code = $ccs
    reset
    op
    let tmp = (v(sw)-v(xr))/i(vxr)
    echo "code $ccs: string $&tmp Ohm"
    if abs(ln(tmp/$rt)) < abs(ln($rbest/$rt))
      set rbest = "$&tmp"
      set cbest = $ccs
    end
  end
end
alterparam code = $cbest
reset
let ibias = 2.25/$rbest
set ib = "$&ibias"
echo "code = $cbest"
echo "r1_eff_ohm = $rbest"
echo "r1_target_ohm = $rt"
echo "i_b_a = $ib"
alter iref dc = $ib

* ---- vg for x at 0.9 V, and the cascode gate for M3's drain at 0.65 V (sw = 1.2 V) ----
foreach k 1 2 3
  op
  let tmp = v(vgs) + 1.15*(0.9 - v(x))
  set vgn = "$&tmp"
  let tmp = v(vcns) + (0.65 - v(c3))
  set vcnn = "$&tmp"
  alter vvg dc = $vgn
  alter vvcn dc = $vcnn
end
op
let vx_v = v(x)
let vy_v = v(y)
let vg_v = v(g)
let vs2_v = v(s2)
let vref_v = v(vg)
let idrv_a = @n.xfa.xmna.nsg13_hv_nmos[ids]
let ycap_v = v(avdd) - v(y)
echo "operating point at sw = 1.2 V"
print vx_v vy_v vg_v vs2_v vref_v idrv_a ycap_v

* ---- loop gain at the gate line, sw held at 1.8 V and at 0 V ----
foreach vs 1.8 0
  alter vswsrc dc = $vs
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 1k 1g
  set pv = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 1k 1g
  let tv = -{$pv}.v(g)/{$pv}.v(gl)
  let ti = i(vinj)/(1 - i(vinj))
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  let fu_hz = fu
  let pm_deg = 180 + phu
  let tdc_db = tdb[0]
  echo "loop at sw = $vs V"
  print tdc_db fu_hz pm_deg
end
alter vinj acmag = 0
alter iinj acmag = 0
alter vswsrc dc = 1.2

* ---- transient: the falling edge at 1 us, then periods from 4 us to 10 us ----
save time v(x) v(sw) i(vout) i(vxr) v(g) v(y)
tran 0.1n 10u 0.9u 1n
linearize
let icp = -i(vout)
let istr = -i(vxr)
let reff = $rbest
let dt = 0.1n
let t0 = 0.9u

* (1) settling after the falling edge, which leaves 1.8 V at 1 us; final values from 3.9 to 4 us
let te = 1u
let win = (time ge te) * (time le 4u)
let fin = (time ge 3.9u) * (time le 4u)
let ipre = icp[floor((te - 10n - t0)/dt)]
let ifin = mean(icp*fin)/mean(fin)
let xfin = mean(v(x)*fin)/mean(fin)
let sfin = mean(istr*fin)/mean(fin)
let spre = istr[floor((te - 10n - t0)/dt)]
let step_a = ifin - ipre
let bad = win * (abs(icp - ifin) gt 0.01*abs(step_a))
let tset_copy_s = vecmax(bad*time) - te
let badx = win * (abs(v(x) - xfin) gt 1m)
let tset_x_s = vecmax(badx*time) - te
let bads = win * (abs(istr - sfin) gt 0.01*abs(sfin - spre))
let tset_string_s = vecmax(bads*time) - te
let err50_pct = 100*(icp[floor((te + 50n - t0)/dt)] - ifin)/step_a
* the follower's own part: the copy against I_B plus the reference string's current
let etrk = (icp + istr) - (ifin + sfin)
let badf = win * (abs(etrk) gt 0.01*abs(step_a))
let tset_follower_s = vecmax(badf*time) - te
let step_ideal_a = -1.8/reff
echo "falling edge: copy step; settling of the copy to 1 %, of x to 1 mV, of the string alone"
echo "to 1 %, of the copy against I_B plus the string alone to 1 %; copy error 50 ns after the edge"
print step_a step_ideal_a tset_copy_s tset_x_s tset_string_s tset_follower_s err50_pct

* (2) ripple over the last period (9 to 10 us), the period before it for comparison
let w6 = (time ge 9u) * (time lt 10u)
let iid = (v(sw) - 0.9)/reff
let mc = mean(icp*w6)/mean(w6)
let ms = mean(istr*w6)/mean(w6)
let mi = mean(iid*w6)/mean(w6)
let qc = integ((icp - mc)*w6)
let qs = integ((istr - ms)*w6)
let qi = integ((iid - mi)*w6)
let ppc = vecmax(qc) - vecmin(qc)
let pps = vecmax(qs) - vecmin(qs)
let ppi = vecmax(qi) - vecmin(qi)
let ripple_loss_pct = 100*(1 - ppc/ppi)
let string_loss_pct = 100*(1 - pps/ppi)
let follower_loss_pct = 100*(1 - ppc/pps)
let w5 = (time ge 8u) * (time lt 9u)
let mc5 = mean(icp*w5)/mean(w5)
let qc5 = integ((icp - mc5)*w5)
let ppc5 = vecmax(qc5) - vecmin(qc5)
let ripple_loss_prev_pct = 100*(1 - ppc5/ppi)
let copy_mean_a = mc
echo "ripple: integrated copy, string alone and ideal current, peak to peak over one period"
print ppc pps ppi ripple_loss_pct string_loss_pct follower_loss_pct ripple_loss_prev_pct copy_mean_a
wrdata option_a_tran.txt icp istr v(x) v(sw) v(g) v(y)
.endc
.end
