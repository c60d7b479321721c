tspc_ff setup for a rising and a falling d, bisection of the d edge against the stop edge

* lead of each d source on the stop source, set by the bisection below
.param lead_rise=1n lead_fall=1n
.param t_test=2.3n tmax=5p

* the operating point at ss, -40 C can end in NaN on every node, as in the whole bench
.option rshunt=1e12

vsupply supply 0 {vdd}
rsupply supply vdd 1

* stop tree as in tdc_core
* the stop edge at 0.2 ns stores the level before the test edge at t_test
vstop stopsrc 0 pwl(0 0 0.2n 0 0.3n {vdd} 1n {vdd} 1.1n 0 {t_test} 0 {t_test+100p} {vdd})
rstop stopsrc stop 50
xmr1 stop_b stop vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2 stop_b stop 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1p ck_rise stop_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb1n ck_rise stop_b 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb2p ck_fall stop_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2n ck_fall stop_b 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb3p ck_idle stop_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb3n ck_idle stop_b 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwtrunk stop_b 0 cparasitic c=5f
xwck1 ck_rise 0 cparasitic c=3f
xwck2 ck_fall 0 cparasitic c=3f
xwck3 ck_idle 0 cparasitic c=3f

* d drivers, the two buffer inverters of a delay stage (0.9u/0.3u and 1.8u/0.9u)
vdrise drise_src 0 pwl(0 0 {t_test-lead_rise} 0 {t_test-lead_rise+100p} {vdd})
vdfall dfall_src 0 pwl(0 {vdd} {t_test-lead_fall} {vdd} {t_test-lead_fall+100p} 0)
xmdr1p drise_b drise_src vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmdr1n drise_b drise_src 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdr2p d_rise drise_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xmdr2n d_rise drise_b 0 0 sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmdf1p dfall_b dfall_src vdd vdd sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmdf1n dfall_b dfall_src 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdf2p d_fall dfall_b vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xmdf2n d_fall dfall_b 0 0 sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* tap loads, the next stage's switches and the tap wire, about 10 fF in the extracted core
xmnextrp next_rise d_rise vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnextrn next_rise d_rise 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnextfp next_fall d_fall vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmnextfn next_fall d_fall 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xws_rise d_rise 0 cparasitic c=10f
xws_fall d_fall 0 cparasitic c=10f

* flip-flops under test and their capture register inputs
.include ../ip/tspc_ff.spice
xff_rise vdd 0 d_rise ck_rise q_rise tspc_ff
xff_fall vdd 0 d_fall ck_fall q_fall tspc_ff
xload_rise qload_rise q_rise vdd 0 sg13g2_buf_1
xload_fall qload_fall q_fall vdd 0 sg13g2_buf_1

* two more flip-flops on each tested branch, the third branch with its wire only
xff_idle1 vdd 0 0 ck_rise q_idle1 tspc_ff
xff_idle2 vdd 0 0 ck_rise q_idle2 tspc_ff
xff_idle3 vdd 0 0 ck_fall q_idle3 tspc_ff
xff_idle4 vdd 0 0 ck_fall q_idle4 tspc_ff

.save v(supply) v(ck_rise) v(ck_fall) v(d_rise) v(d_fall) v(q_rise) v(q_fall)
.tran 1p 3.8n 0 {tmax}

* setup is the time from the d crossing to the clock crossing, both at vdd/2, at which q is still
* captured with its clock-to-q delay within 10% of the delay at a lead of 1 ns. The bisection keeps
* a passing and a failing lead for each edge, checks both ends first, and halves 12 times
* (0.37 ps). Every measure starts from an impossible value and is checked, because a failed meas keeps
* its old value or reads zero.
.control
set num_threads=1
set bench_error = 0
set rise_pass = 1n
set rise_fail = -0.5n
set fall_pass = 1n
set fall_fail = -0.5n
set rise_try = 1n
set fall_try = 1n
set step = 0
set reference_rise = 0
set reference_fall = 0

repeat 14
  alterparam lead_rise = $rise_try
  alterparam lead_fall = $fall_try
  reset
  run

  * levels and crossings
  let level = -1
  meas tran level find v(supply) at=0.2n
  let half = level / 2
  let ck_rise_at = -1
  let ck_fall_at = -1
  let d_rise_at = -1
  let d_fall_at = -1
  let q_rise_before = -100
  let q_fall_before = -100
  let q_rise_end = -100
  let q_fall_end = -100
  meas tran ck_rise_at when v(ck_rise)=$&half rise=2
  meas tran ck_fall_at when v(ck_fall)=$&half rise=2
  meas tran d_rise_at when v(d_rise)=$&half rise=1
  meas tran d_fall_at when v(d_fall)=$&half fall=1
  * q just before the test edge at t_test and 1.4 ns after it
  meas tran q_rise_before find v(q_rise) at=2.3n
  meas tran q_fall_before find v(q_fall) at=2.3n
  meas tran q_rise_end find v(q_rise) at=3.7n
  meas tran q_fall_end find v(q_fall) at=3.7n
  if level < 0.5 | ck_rise_at < 1n | ck_fall_at < 1n | d_rise_at < 1n | d_fall_at < 1n
    echo tspc_setup error: a level or clock or d crossing was not found in run $step
    set bench_error = 1
  end
  if q_rise_before > 0.1 * level | q_fall_before < 0.9 * level
    echo tspc_setup error: the first stop edge did not store the starting level in run $step
    set bench_error = 1
  end

  * rising d, q must rise
  let pass_rise = 0
  if q_rise_end > 0.9 * level
    let q_rise_at = -1
    meas tran q_rise_at when v(q_rise)=$&half rise=last
    if q_rise_at < ck_rise_at
      echo tspc_setup error: q rose without a crossing in run $step
      set bench_error = 1
    else
      let delay_rise = q_rise_at - ck_rise_at
      if $step = 0
        set reference_rise = "$&delay_rise"
      end
      if delay_rise <= 1.1 * $reference_rise
        let pass_rise = 1
      end
    end
  end

  * falling d, q must fall
  let pass_fall = 0
  if q_fall_end < 0.1 * level
    let q_fall_at = -1
    meas tran q_fall_at when v(q_fall)=$&half fall=last
    if q_fall_at < ck_fall_at
      echo tspc_setup error: q fell without a crossing in run $step
      set bench_error = 1
    else
      let delay_fall = q_fall_at - ck_fall_at
      if $step = 0
        set reference_fall = "$&delay_fall"
      end
      if delay_fall <= 1.1 * $reference_fall
        let pass_fall = 1
      end
    end
  end

  * ends of the interval, the lead of 1 ns must pass and the lead of -0.5 ns must fail
  if $step = 0
    if pass_rise = 0 | pass_fall = 0
      echo tspc_setup error: no capture at a lead of 1 ns
      set bench_error = 1
    end
  end
  if $step = 1
    if pass_rise = 1 | pass_fall = 1
      echo tspc_setup error: capture at a lead of -0.5 ns
      set bench_error = 1
    end
  end

  * bisection
  let setup_now = (ck_rise_at - d_rise_at) * 1e12
  if pass_rise = 1
    set rise_pass = $rise_try
    set setup_rise_ps = "$&setup_now"
  else
    set rise_fail = $rise_try
  end
  let setup_now = (ck_fall_at - d_fall_at) * 1e12
  if pass_fall = 1
    set fall_pass = $fall_try
    set setup_fall_ps = "$&setup_now"
  else
    set fall_fail = $fall_try
  end
  let next_rise = ($rise_pass + $rise_fail) / 2
  let next_fall = ($fall_pass + $fall_fail) / 2
  set rise_try = "$&next_rise"
  set fall_try = "$&next_fall"
  if $step = 0
    set rise_try = $rise_fail
    set fall_try = $fall_fail
  end
  let step_next = $step + 1
  set step = "$&step_next"
  destroy all
end

* figures
if $bench_error = 0
  let setup_rise_ps = $setup_rise_ps
  let setup_fall_ps = $setup_fall_ps
  let setup_skew_ps = abs(setup_rise_ps - setup_fall_ps)
  let clk_to_q_rise_ps = $reference_rise * 1e12
  let clk_to_q_fall_ps = $reference_fall * 1e12
  print setup_rise_ps setup_fall_ps setup_skew_ps clk_to_q_rise_ps clk_to_q_fall_ps
else
  echo tspc_setup error: no figures
end
quit
.endc
.end
