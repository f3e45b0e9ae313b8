option_c: range option (c), the class-AB divider by four: offset, switching mean, bandwidth
* Run from build/option_c/main (make range-option-c): ngspice -b ../../../benches/range/option_c.sp
* It copies one corner file to corner.inc in the run folder before loading each body, and
* sets the seed before loading, so sample k is the same draw at every corner.
* (1) option_c_offset.inc: offset change between ranges, 30 seeds at tt, ss_cold and ff_hot:
*     range 1 output current times 4*R1, range 0 times R1, R1 = 873 kOhm (code 63), in mV.
* (2) option_c_tran.inc: switching mean at tank 2, nominal tt, ss_cold, ff_hot; error of the
*     mean output against a quarter of the mean input, in % of the 50 nA/4 signal, over 20
*     periods (225 to 245 us, with 205 to 225 us printed to show it has settled); ripple gain
*     as the peak-to-peak of the output current over that of the core's current (before its
*     0.3 pF) and as the peak-to-peak of their integrals (the charge, which is what the 40 pF
*     turns into ripple), against 1/4.
* (3) option_c_ac.inc: small-signal gain against frequency at DC inputs of 0 and 50 nA: the
*     -3 dB frequency, the deviation from 1/4 from 100 Hz to 10 MHz, and the phase at 500 Hz,
*     1/(2 pi 320 us); a lag of theta radians there lengthens the measured tau by about theta.
*     The divider's delay scales with R1 (its bias is option_c_vq/R1), so theta at 1/tau is the
*     same at every range-1 code.
* (4) option_c_ac.inc under mismatch, 30 seeds at tt: the spread of the 100 Hz gain.
* Figures print as name = number; d1 is the divider alone, d2 the divider with its ripple split.

.control
set num_threads=1
set dir = ../../../benches/range
set inc = ".inc"
set mm = "_mm.inc"
let r1 = 873k
let nseed = 30

* (1) offset change between ranges
foreach c tt ss_cold ff_hot
  shell cp $dir/option_c_$c$mm corner.inc
  setplot const
  let dv = vector(nseed)
  let sv = vector(nseed)
  let k = 1
  while k <= nseed
    setseed $&k
    source $dir/option_c_offset.inc
    op
    let io1 = i(vout)
    let idd1 = -i(vdd)
    let iib = option_c_vq*i(vrm)
    set s1 = $&io1
    set s2 = $&idd1
    set s3 = $&iib
    alter vrng dc=0
    op
    let io0 = i(vout)
    let io1 = $s1
    let idd1 = $s2
    let iib = $s3
    let vos1 = 1000*io1*4*r1
    let vos0 = 1000*io0*r1
    let dvos = vos1 - vos0
    let ipa = 1e12*io1
    let stand = (idd1 + iib)*r1
    echo "offset_sample $c seed $&k: iout1_pa = $&ipa vos_r1_mv = $&vos1 vos_r0_mv = $&vos0 dvos_mv = $&dvos"
    set s1 = $&dvos
    set s2 = $&stand
    remcirc
    destroy all
    setplot const
    let dv[k-1] = $s1
    let sv[k-1] = $s2
    let k = k + 1
  end
  let m = mean(dv)
  let sd = sqrt(mean((dv - m)^2)*length(dv)/(length(dv) - 1))
  let mx = vecmax(abs(dv))
  let st = mean(sv)
  echo "dvos_mean_mv_$c = $&m"
  echo "dvos_sigma_mv_$c = $&sd"
  echo "dvos_maxabs_mv_$c = $&mx"
  echo "standing_current_times_r1_v_$c = $&st"
  destroy all
end

* (2) switching mean at tank 2 and ripple gain
foreach c tt ss_cold ff_hot
  shell cp $dir/option_c_$c$inc corner.inc
  source $dir/option_c_tran.inc
  save i(vsrc1) i(vsrc2) i(vsrc3) i(vam1) i(vam2) i(vam3) i(vo1) i(vo2) i(vo3) v(in1) v(in2)
  tran 5n 250u
  foreach k 1 2 3
    meas tran mia avg i(vam$k) from=205u to=225u
    meas tran moa avg i(vo$k) from=205u to=225u
    meas tran mi avg i(vam$k) from=225u to=245u
    meas tran mo avg i(vo$k) from=225u to=245u
    let ea = 100*(moa - mia/4)/12.5n
    let e = 100*(mo - mi/4)/12.5n
    meas tran msrc avg i(vsrc$k) from=225u to=245u
    meas tran pin pp i(vsrc$k) from=225u to=245u
    meas tran pout pp i(vo$k) from=225u to=245u
    let qi = integ(i(vsrc$k) - msrc)
    let qo = integ(i(vo$k) - mo)
    meas tran qin pp qi from=225u to=245u
    meas tran qout pp qo from=225u to=245u
    let gpp = pout/pin
    let gq = qout/qin
    let mina = 1e9*mi
    echo "mean_in_na_d{$k}_{$c} = $&mina"
    echo "shift_205_225us_pct_d{$k}_{$c} = $&ea"
    echo "shift_pct_d{$k}_{$c} = $&e"
    echo "ripple_gain_pp_d{$k}_{$c} = $&gpp"
    echo "ripple_gain_charge_d{$k}_{$c} = $&gq"
  end
  meas tran vinmin1 min v(in1) from=225u to=245u
  meas tran vinmax1 max v(in1) from=225u to=245u
  meas tran vinmin2 min v(in2) from=225u to=245u
  meas tran vinmax2 max v(in2) from=225u to=245u
  echo "vin_range_d1_{$c} = $&vinmin1 to $&vinmax1"
  echo "vin_range_d2_{$c} = $&vinmin2 to $&vinmax2"
  remcirc
  destroy all
end

* (3) small-signal gain against frequency
foreach c tt ss_cold ff_hot
  shell cp $dir/option_c_$c$inc corner.inc
  source $dir/option_c_ac.inc
  foreach idc 0 50n
    alter ii1 dc=$idc
    alter ii2 dc=$idc
    ac dec 20 10 1g
    let g1 = mag(i(vo1))
    let g2 = mag(i(vo2))
    meas ac g1lf find g1 at=100
    meas ac g2lf find g2 at=100
    let l1 = g1lf/sqrt(2)
    let l2 = g2lf/sqrt(2)
    let f1 = 0
    let f2 = 0
    meas ac f1 when g1=l1 fall=1
    meas ac f2 when g2=l2 fall=1
    meas ac g2max max g2 from=100 to=10meg
    meas ac g2min min g2 from=100 to=10meg
    let dev2hi = 100*(g2max/0.25 - 1)
    let dev2lo = 100*(g2min/0.25 - 1)
    let h1 = 180*ph(i(vo1))/pi
    let h2 = 180*ph(i(vo2))/pi
    meas ac ph1a find h1 at=500
    meas ac ph2a find h2 at=500
    echo "ac_at_dc_input $idc $c:"
    echo "lf_gain_d1_{$c}_in{$idc} = $&g1lf"
    echo "lf_gain_d2_{$c}_in{$idc} = $&g2lf"
    echo "f3db_hz_d1_{$c}_in{$idc} = $&f1"
    echo "f3db_hz_d2_{$c}_in{$idc} = $&f2"
    echo "(f3db 0: no -3 dB point below 1 GHz)"
    echo "gain_dev_100hz_10mhz_pct_d2_{$c}_in{$idc} = $&dev2lo to $&dev2hi"
    echo "phase_500hz_deg_d1_{$c}_in{$idc} = $&ph1a"
    echo "phase_500hz_deg_d2_{$c}_in{$idc} = $&ph2a"
  end
  remcirc
  destroy all
end

* (4) small-signal gain under mismatch at 100 Hz, zero DC input, tank-2 bias: the divider's
* gain sets tau in range 1 (both gm1 and gm2 pass through it), so its spread is tau's
shell cp $dir/option_c_tt_mm.inc corner.inc
setplot const
let g1 = vector(nseed)
let g2 = vector(nseed)
let k = 1
while k <= nseed
  setseed $&k
  source $dir/option_c_ac.inc
  ac lin 1 100 100
  let e1 = 100*(mag(i(vo1))/0.25 - 1)
  let e2 = 100*(mag(i(vo2))/0.25 - 1)
  echo "gain_sample seed $&k: d1_pct = $&e1 d2_pct = $&e2"
  set s1 = $&e1
  set s2 = $&e2
  remcirc
  destroy all
  setplot const
  let g1[k-1] = $s1
  let g2[k-1] = $s2
  let k = k + 1
end
let x = g1
let m = mean(x)
let sd = sqrt(mean((x - m)^2)*length(x)/(length(x) - 1))
echo "lf_gain_err_mean_pct_d1_tt = $&m"
echo "lf_gain_err_sigma_pct_d1_tt = $&sd"
let x = g2
let m = mean(x)
let sd = sqrt(mean((x - m)^2)*length(x)/(length(x) - 1))
echo "lf_gain_err_mean_pct_d2_tt = $&m"
echo "lf_gain_err_sigma_pct_d2_tt = $&sd"
.endc
.end
