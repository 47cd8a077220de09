hp_qdet null of both reads over the Q delay, settling after a trim step, ripple, power and the I pair's duty null
.param fvco_ghz=0.25
.param period={1e-9/fvco_ghz}
.param edge=80p tfirst=0.15n
.param swapped=0 qdeg=0 qstep=0 tstep=1
.param mode1=0 mode0=0 xdeg=0
* Both XORs run at 50 % duty at quadrature, so the averages start at half the supply.
.param pre_fa={0.5*vdd} pre_va={0.5*vdd} pre_fb={0.5*vdd} pre_vb={0.5*vdd}
.param qdel={qdeg/360*period} qdel_step={(qdeg+qstep)/360*period}
.param xdel={xdeg/360*period}

* supply and bias
* The stimulus has its own supply, so vdut carries the detector's current alone.
Vdut vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
* The bias cell has a supply of its own too. Its pump and buffer outputs sink into their consumers'
* diodes (hp_cp, hp_obuf).
Vbias vbias 0 {vdd}
Xbias vbias 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias
Xdcp ib_cp ib_cp vbias vbias sky130_fd_pr__pfet_01v8_lvt W=20 L=2
Xdbuf ib_buf ib_buf vbias vbias sky130_fd_pr__pfet_01v8_lvt W=10 L=2

* stimulus: the four phases
* Each source drives a kit inverter. I- and Q- start high and I+ rises 0.15 ns in, after the gates
* have settled from the last Q edge, so every run starts in the steady state of the cycle and a
* preset average stays valid.
* xdeg moves I- and I+'s falling edge together, so I+ is high for half a period plus xdeg and the
* pair stays complementary.
Vip ip_src 0 PULSE({vdd} 0 {tfirst} {edge} {edge} {period/2-edge+xdel} {period})
Vin in_src 0 PULSE(0 {vdd} {tfirst} {edge} {edge} {period/2-edge+xdel} {period})
Vqpa qpa_src 0 PULSE({vdd} 0 {tfirst+period/4+qdel} {edge} {edge} {period/2-edge} {period})
Vqna qna_src 0 PULSE(0 {vdd} {tfirst+period/4+qdel} {edge} {edge} {period/2-edge} {period})
Vqpb qpb_src 0 PULSE({vdd} 0 {tstep+tfirst+period/4+qdel_step} {edge} {edge} {period/2-edge} {period})
Vqnb qnb_src 0 PULSE(0 {vdd} {tstep+tfirst+period/4+qdel_step} {edge} {edge} {period/2-edge} {period})
* The Q step is taken at a whole period, where both Q sources sit at the same level. The stepped
* sources start there too, since their edges would otherwise add time steps to the Q edges alone.
Bqp qp_src 0 V = time < {tstep} ? v(qpa_src) : v(qpb_src)
Bqn qn_src 0 V = time < {tstep} ? v(qna_src) : v(qnb_src)
Xdip ip_src 0 0 vdrv vdrv ip sky130_fd_sc_hd__inv_4
Xdin in_src 0 0 vdrv vdrv in sky130_fd_sc_hd__inv_4
Xdqp qp_src 0 0 vdrv vdrv qp sky130_fd_sc_hd__inv_4
Xdqn qn_src 0 0 vdrv vdrv qn sky130_fd_sc_hd__inv_4

* stimulus: controls
* The strobe rises 0.75 ns after I+ every 20 ns, as the reference-clocked logic gives it in lock.
Vstrobe strobe_src 0 PULSE({vdd} 0 0.9n {edge} {edge} 10n 20n)
Vswap swap_src 0 {vdd*(1-swapped)}
Vpd pd_src 0 {vdd}
Xdstrobe strobe_src 0 0 vdrv vdrv strobe sky130_fd_sc_hd__inv_1
Xdswap swap_src 0 0 vdrv vdrv swap sky130_fd_sc_hd__inv_1
Xdpd pd_src 0 0 vdrv vdrv pd sky130_fd_sc_hd__inv_1
Vmode1 mode1_src 0 {vdd*(1-mode1)}
Vmode0 mode0_src 0 {vdd*(1-mode0)}
Xdmode1 mode1_src 0 0 vdrv vdrv mode1 sky130_fd_sc_hd__inv_1
Xdmode0 mode0_src 0 0 vdrv vdrv mode0 sky130_fd_sc_hd__inv_1

* device under test
Xdut vdd 0 pd ib_det ip in qp qn swap strobe mode1 mode0 dec hp_qdet

* load: ADC clock inputs, 50 fF on each phase
Cadcip ip 0 50f
Cadcin in 0 50f
Cadcqp qp 0 50f
Cadcqn qn 0 50f
* load: a logic flip-flop on dec
Xsample strobe dec 0 0 vdd vdd dec_q sky130_fd_sc_hd__dfxtp_1

* averages preset
.ic v(xdut.fa)={pre_fa} v(xdut.va)={pre_va} v(xdut.fb)={pre_fb} v(xdut.vb)={pre_vb}

* analysis
* Edge timing must hold to about 0.1 ps, which needs the 10 ps step and the tight reltol.
.options method=trap reltol=1e-4

* measures
.control
set wr_singlescale
set wr_vecnames

* search state
* Vectors made in the const plot outlive each run's own plot, and are written there as const.NAME.
setplot const
let vsup = 0
let half = 0
let gain = 0
let half_step = 0.02
let base_fa = 0
let base_va = 0
let base_fb = 0
let base_vb = 0
let slope_fa = 0
let slope_va = 0
let slope_fb = 0
let slope_vb = 0
let first_diff = 0
let first_dec = 0
let diff_read = 0
let dec_read = 0
let null0 = 0
let null1 = 0
let runs = 1
let read = 0
let sign = 0
let lo = 0
let hi = 0
let qtry = 0
let estimate = 0
let tries = 0
let widen = 1
let is_late = 0
let first_late = 0
let duty_fa = 0
let duty_va = 0
let duty_fb = 0
let duty_vb = 0
let duty_run = 0
let duty_gain = 0
let duty_read = 0
let duty_null0 = 0
let duty_null1 = 0
let duty_runs = 0

* settling run, read 0
* The averages settle with Q on time, Q steps 3 deg late at 140 ns, and the run ends settled again.
* The strobe at 121 ns gives read 0 its first decision, with Q on time. Both step times are whole
* periods at 0.2, 0.25 and 0.3 GHz.
alterparam swapped=0
alterparam qdeg=0
alterparam qstep=3
alterparam tstep=140e-9
reset
tran 10p 440n 0 10p
let vdiff = v(xdut.va) - v(xdut.vb)
meas tran idd avg i(vdut) from=60n to=140n
meas tran fa_on find v(xdut.fa) at=140n
meas tran va_on find v(xdut.va) at=140n
meas tran fb_on find v(xdut.fb) at=140n
meas tran vb_on find v(xdut.vb) at=140n
meas tran fa_late find v(xdut.fa) at=440n
meas tran va_late find v(xdut.va) at=440n
meas tran fb_late find v(xdut.fb) at=440n
meas tran vb_late find v(xdut.vb) at=440n
meas tran diff_on avg vdiff from=100.9n to=120.9n
meas tran dec_on find v(dec) at=130n
meas tran ip_period trig v(ip) val=0.5 rise=2 targ v(ip) val=0.5 rise=3
wrdata qdet_step.dat v(xdut.va) v(xdut.vb) v(ip) v(qp) v(strobe)
let qdet_power_uw = -1e6 * idd * v(vdd)[0]
print qdet_power_uw

let const.vsup = v(vdd)[0]
let const.half = v(vdd)[0] / 2
let const.base_fa = fa_on
let const.base_va = va_on
let const.base_fb = fb_on
let const.base_vb = vb_on
let const.slope_fa = (fa_late - fa_on) / 3
let const.slope_va = (va_late - va_on) / 3
let const.slope_fb = (fb_late - fb_on) / 3
let const.slope_vb = (vb_late - vb_on) / 3
let const.gain = slope_va - slope_vb
let const.first_diff = diff_on
let const.first_dec = dec_on
let const.duty_fa = fa_on
let const.duty_va = va_on
let const.duty_fb = fb_on
let const.duty_vb = vb_on
let const.duty_run = ip_period lt 3.5e-9
alterparam qstep=0
alterparam tstep=1

* null search, both reads
* Read 1 swaps the gates' waveforms, so it first settles for 140 ns from read 0's averages with A
* and B exchanged. A run at Q delay d then starts from the read's settled averages moved by d times
* their slope, and needs only 60 ns. Each read estimates its null from the average over the last
* reference cycle, and then closes a 0.04 deg bracket on the point where dec flips. Read 1 inverts
* dec as the logic does.
while read lt 2
  let const.sign = 1 - 2 * read
  let const.lo = -100
  let const.hi = 100
  let const.qtry = 0
  let const.tries = 0
  let const.widen = 1

  if read = 1
    alterparam swapped=1
    alterparam qdeg=0
    alterparam pre_fa=$&base_fb
    alterparam pre_va=$&base_vb
    alterparam pre_fb=$&base_fa
    alterparam pre_vb=$&base_va
    reset
    tran 10p 140n 0 10p
    let vdiff = v(xdut.va) - v(xdut.vb)
    meas tran fa_on find v(xdut.fa) at=140n
    meas tran va_on find v(xdut.va) at=140n
    meas tran fb_on find v(xdut.fb) at=140n
    meas tran vb_on find v(xdut.vb) at=140n
    meas tran diff_on avg vdiff from=100.9n to=120.9n
    meas tran dec_on find v(dec) at=130n
    let const.base_fa = fa_on
    let const.base_va = va_on
    let const.base_fb = fb_on
    let const.base_vb = vb_on
    let const.first_diff = diff_on
    let const.first_dec = dec_on
    let const.runs = runs + 1
  end

  while hi - lo gt 2 * half_step + 1e-9
    if tries = 0
      let const.diff_read = first_diff
      let const.dec_read = first_dec
    else
      let pre_fa = base_fa + slope_fa * qtry
      let pre_va = base_va + slope_va * qtry
      let pre_fb = base_fb + slope_fb * qtry
      let pre_vb = base_vb + slope_vb * qtry
      if read = 1
        let pre_fa = base_fa + slope_fb * qtry
        let pre_va = base_va + slope_vb * qtry
        let pre_fb = base_fb + slope_fa * qtry
        let pre_vb = base_vb + slope_va * qtry
      end
      alterparam qdeg=$&qtry
      alterparam pre_fa=$&pre_fa
      alterparam pre_va=$&pre_va
      alterparam pre_fb=$&pre_fb
      alterparam pre_vb=$&pre_vb
      reset
      tran 10p 62n 0 10p
      let vdiff = v(xdut.va) - v(xdut.vb)
      meas tran diff_strobe avg vdiff from=40.9n to=60.9n
      meas tran dec_strobe find v(dec) at=62n
      let const.diff_read = diff_strobe
      let const.dec_read = dec_strobe
      let const.runs = runs + 1
    end

    let const.is_late = dec_read gt half
    if read = 1
      let const.is_late = 1 - is_late
    end
    if is_late
      let const.hi = qtry
    else
      let const.lo = qtry
    end
    let const.tries = tries + 1

    if tries = 1
      let const.estimate = - sign * diff_read / gain
      let const.first_late = is_late
      let const.qtry = estimate + half_step
      if is_late
        let const.qtry = estimate - half_step
      end
    else
      let const.qtry = (lo + hi) / 2
      if tries = 2
        let const.qtry = estimate - half_step
        if first_late
          let const.qtry = estimate + half_step
        end
        if qtry le lo
          let const.qtry = (lo + hi) / 2
        end
        if qtry ge hi
          let const.qtry = (lo + hi) / 2
        end
      end
      if hi gt 99
        let const.widen = widen * 2
        let const.qtry = lo + 2 * half_step * widen
      end
      if lo lt -99
        let const.widen = widen * 2
        let const.qtry = hi - 2 * half_step * widen
      end
    end
    if tries gt 12
      echo qdet: the null search of read $&read did not close
      quit 1
    end
  end

  if hi lt lo
    echo qdet: dec is not monotonic in the Q delay in read $&read
    quit 1
  end
  if read = 0
    let const.null0 = (lo + hi) / 2
  else
    let const.null1 = (lo + hi) / 2
  end
  let const.read = read + 1
end

* duty null in the I pair mode, both reads
* Run at 0.3 GHz only, where a fixed time error is the most degrees. In a pair mode each filter's
* first node ripples by about 45 mV at the phase of its own input, so the presets must hold the
* ripple's state at the start of a period, not the I/Q figures: read 0 first settles for 200 ns
* (whole periods) from the I/Q averages, and later runs start from its end values. Read 1
* exchanges those between the filters, since + and - change filters. A degree of spacing moves
* each gate's duty by half as much as a degree of Q delay, so the slopes and the gain are half the
* I/Q figures. Read 1 inverts dec as the logic does.
if duty_run
  alterparam mode1=0
  alterparam mode0=1
  alterparam qdeg=0
  let const.duty_gain = gain / 2
  let const.duty_read = 0
  while duty_read lt 2
    let const.sign = 1 - 2 * duty_read
    let const.lo = -100
    let const.hi = 100
    let const.qtry = 0
    let const.tries = 0
    let const.widen = 1
    alterparam swapped=$&duty_read
    alterparam xdeg=0

    if duty_read = 0
      alterparam pre_fa=$&duty_fa
      alterparam pre_va=$&duty_va
      alterparam pre_fb=$&duty_fb
      alterparam pre_vb=$&duty_vb
      reset
      tran 10p 200n 0 10p
      let vdiff = v(xdut.va) - v(xdut.vb)
      meas tran fa_duty find v(xdut.fa) at=200n
      meas tran va_duty find v(xdut.va) at=200n
      meas tran fb_duty find v(xdut.fb) at=200n
      meas tran vb_duty find v(xdut.vb) at=200n
      meas tran diff_duty avg vdiff from=160.9n to=180.9n
      meas tran dec_duty find v(dec) at=190n
      let const.duty_fa = fa_duty
      let const.duty_va = va_duty
      let const.duty_fb = fb_duty
      let const.duty_vb = vb_duty
      let const.first_diff = diff_duty
      let const.first_dec = dec_duty
      let const.duty_runs = duty_runs + 1
    else
      let other_fa = duty_fb
      let other_va = duty_vb
      let const.duty_fb = duty_fa
      let const.duty_vb = duty_va
      let const.duty_fa = other_fa
      let const.duty_va = other_va
    end

    while hi - lo gt 2 * half_step + 1e-9
      if tries = 0
        if duty_read = 0
          let const.diff_read = first_diff
          let const.dec_read = first_dec
        end
      end
      if tries + duty_read gt 0
        let pre_fa = duty_fa + slope_fa / 2 * qtry
        let pre_va = duty_va + slope_va / 2 * qtry
        let pre_fb = duty_fb + slope_fb / 2 * qtry
        let pre_vb = duty_vb + slope_vb / 2 * qtry
        if duty_read = 1
          let pre_fa = duty_fa + slope_fb / 2 * qtry
          let pre_va = duty_va + slope_vb / 2 * qtry
          let pre_fb = duty_fb + slope_fa / 2 * qtry
          let pre_vb = duty_vb + slope_va / 2 * qtry
        end
        alterparam xdeg=$&qtry
        alterparam pre_fa=$&pre_fa
        alterparam pre_va=$&pre_va
        alterparam pre_fb=$&pre_fb
        alterparam pre_vb=$&pre_vb
        reset
        tran 10p 62n 0 10p
        let vdiff = v(xdut.va) - v(xdut.vb)
        meas tran diff_strobe avg vdiff from=40.9n to=60.9n
        meas tran dec_strobe find v(dec) at=62n
        let const.diff_read = diff_strobe
        let const.dec_read = dec_strobe
        let const.duty_runs = duty_runs + 1
      end

      let const.is_late = dec_read gt half
      if duty_read = 1
        let const.is_late = 1 - is_late
      end
      if is_late
        let const.hi = qtry
      else
        let const.lo = qtry
      end
      let const.tries = tries + 1

      if tries = 1
        let const.estimate = - sign * diff_read / duty_gain
        let const.first_late = is_late
        let const.qtry = estimate + half_step
        if is_late
          let const.qtry = estimate - half_step
        end
      else
        let const.qtry = (lo + hi) / 2
        if tries = 2
          let const.qtry = estimate - half_step
          if first_late
            let const.qtry = estimate + half_step
          end
          if qtry le lo
            let const.qtry = (lo + hi) / 2
          end
          if qtry ge hi
            let const.qtry = (lo + hi) / 2
          end
        end
        if hi gt 99
          let const.widen = widen * 2
          let const.qtry = lo + 2 * half_step * widen
        end
        if lo lt -99
          let const.widen = widen * 2
          let const.qtry = hi - 2 * half_step * widen
        end
      end
      if tries gt 12
        echo qdet: the duty null search of read $&duty_read did not close
        quit 1
      end
    end

    if hi lt lo
      echo qdet: dec is not monotonic in the spacing in duty read $&duty_read
      quit 1
    end
    if duty_read = 0
      let const.duty_null0 = (lo + hi) / 2
    else
      let const.duty_null1 = (lo + hi) / 2
    end
    let const.duty_read = duty_read + 1
  end
  let duty_null_read0_deg = duty_null0
  let duty_null_read1_deg = duty_null1
  let duty_null_deg = (duty_null0 + duty_null1) / 2
  let duty_search_runs = duty_runs
  print duty_null_read0_deg duty_null_read1_deg duty_null_deg duty_search_runs
end

let null_read0_deg = null0
let null_read1_deg = null1
let null_deg = (null0 + null1) / 2
let search_runs = runs
print null_read0_deg null_read1_deg null_deg search_runs
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
.end
