option_c_mc: switching mean at tank 2 under mismatch, 20 seeds at tt (and ss_cold)
* Run from build/option_c/mc (make range-option-c): ngspice -b ../../../benches/range/option_c_mc.sp
* Not from the folder of option_c.sp: both write corner.inc in their own folder.
* Each seed: the switching run of option_c_tran.inc (error of the mean output against a quarter
* of the mean input over 125 to 145 us, in % of 50 nA/4), then the same sample at its DC mean
* alone (50 nA, no ripple, by operating point). The runs stop at 150 us to save time: at
* nominal tt this window reads 0.03 % below the settled 225 to 245 us of option_c.sp.
* The difference of the two is the part of the error that the ripple makes through the
* N-to-P gain difference of that sample; the DC part is the sample's offset and gain error.
* d1 is the divider alone, d2 the divider with its ripple split.

.control
set num_threads=1
set dir = ../../../benches/range
set mm = "_mm.inc"
let nseed = 20

foreach c tt ss_cold
  shell cp $dir/option_c_$c$mm corner.inc
  setplot const
  let lr1 = vector(nseed)
  let lr2 = vector(nseed)
  let ls1 = vector(nseed)
  let ls2 = vector(nseed)
  let k = 1
  while k <= nseed
    setseed $&k
    source $dir/option_c_tran.inc
    save i(vam1) i(vam2) i(vo1) i(vo2)
    tran 5n 150u
    meas tran mi1 avg i(vam1) from=125u to=145u
    meas tran mo1 avg i(vo1) from=125u to=145u
    meas tran mi2 avg i(vam2) from=125u to=145u
    meas tran mo2 avg i(vo2) from=125u to=145u
    let esw1 = 100*(mo1 - mi1/4)/12.5n
    let esw2 = 100*(mo2 - mi2/4)/12.5n
    set s1 = $&esw1
    set s2 = $&esw2
    alter @ia[pulse] = [ 50n 50n 0 1n 1n 1u 1u ]
    alter @ib[pulse] = [ 0 0 0 1n 1n 1u 1u ]
    alter @ic[pulse] = [ 0 0 0 1n 1n 1u 1u ]
    op
    let edc1 = 100*(i(vo1) - i(vam1)/4)/12.5n
    let edc2 = 100*(i(vo2) - i(vam2)/4)/12.5n
    let esw1 = $s1
    let esw2 = $s2
    let er1 = esw1 - edc1
    let er2 = esw2 - edc2
    echo "mc_sample $c seed $&k: sw_d1_pct = $&esw1 dc_d1_pct = $&edc1 ripple_d1_pct = $&er1 sw_d2_pct = $&esw2 dc_d2_pct = $&edc2 ripple_d2_pct = $&er2"
    set s1 = $&er1
    set s2 = $&er2
    set s3 = $&esw1
    set s4 = $&esw2
    remcirc
    destroy all
    setplot const
    let lr1[k-1] = $s1
    let lr2[k-1] = $s2
    let ls1[k-1] = $s3
    let ls2[k-1] = $s4
    let k = k + 1
  end
  let x = ls1
  let m = mean(x)
  let sd = sqrt(mean((x - m)^2)*length(x)/(length(x) - 1))
  let mx = vecmax(abs(x))
  echo "mc_sw_d1_mean_pct_$c = $&m"
  echo "mc_sw_d1_sigma_pct_$c = $&sd"
  echo "mc_sw_d1_maxabs_pct_$c = $&mx"
  let x = ls2
  let m = mean(x)
  let sd = sqrt(mean((x - m)^2)*length(x)/(length(x) - 1))
  let mx = vecmax(abs(x))
  echo "mc_sw_d2_mean_pct_$c = $&m"
  echo "mc_sw_d2_sigma_pct_$c = $&sd"
  echo "mc_sw_d2_maxabs_pct_$c = $&mx"
  let x = lr1
  let m = mean(x)
  let sd = sqrt(mean((x - m)^2)*length(x)/(length(x) - 1))
  let mx = vecmax(abs(x))
  echo "mc_ripple_d1_mean_pct_$c = $&m"
  echo "mc_ripple_d1_sigma_pct_$c = $&sd"
  echo "mc_ripple_d1_maxabs_pct_$c = $&mx"
  let x = lr2
  let m = mean(x)
  let sd = sqrt(mean((x - m)^2)*length(x)/(length(x) - 1))
  let mx = vecmax(abs(x))
  echo "mc_ripple_d2_mean_pct_$c = $&m"
  echo "mc_ripple_d2_sigma_pct_$c = $&sd"
  echo "mc_ripple_d2_maxabs_pct_$c = $&mx"
  destroy all
end
.endc
.end
