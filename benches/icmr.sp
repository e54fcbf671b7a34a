* StrongARM input common-mode range and the ICMR-normalised figure of merit
.param vdd=1.8 vid=0.001
* largest time step: that of the vicm and energy benches, whose patterns this bench runs; at
* 2 ps the ICMR is the same on both kits and the FOM moves by 0.34% (SKY130) and 0.52% (SG13G2)
.param period=4n edge=50p tstep=10p
.param vbig=0.05 vsmall={abs(vid)} tdmax=1.5n

Xdut inp inn clk outp outn vdd vss strongarm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Cloadp outp 0 10f
Cloadn outn 0 10f

* the vicm bench's pattern: decision k, with its rising clock edge at (k - 0.5)
* periods, sees +50, -50, +1, +50, -1, -50, +1, +50, -1 mV
Vdecide decide 0 pwl(0 {vbig} {1.25*period} {vbig} {1.25*period+edge} {-vbig} {2.25*period} {-vbig} {2.25*period+edge} {vsmall} {3.25*period} {vsmall} {3.25*period+edge} {vbig} {4.25*period} {vbig} {4.25*period+edge} {-vsmall} {5.25*period} {-vsmall} {5.25*period+edge} {-vbig} {6.25*period} {-vbig} {6.25*period+edge} {vsmall} {7.25*period} {vsmall} {7.25*period+edge} {vbig} {8.25*period} {vbig} {8.25*period+edge} {-vsmall})

* the energy bench's pattern: -1 mV for odd decisions and +1 mV for even ones
Valternate alternate 0 pulse({-vsmall} {vsmall} {1.25*period} {edge} {edge} {period-edge} {2*period})

* common mode and pattern (1 decide, 0 alternate), altered between runs
Vcm cm 0 dc {vdd/2}
Vpattern pattern 0 dc 1
Binp inp 0 v = v(cm) + (v(pattern) * v(decide) + (1 - v(pattern)) * v(alternate)) / 2
Binn inn 0 v = v(cm) - (v(pattern) * v(decide) + (1 - v(pattern)) * v(alternate)) / 2

.csparam vdd={vdd}
.csparam period={period}
.csparam tstep={tstep}
.csparam tstop={9.5*period}
.csparam tdmax={tdmax}

.control
set num_threads=1

* Vicm runs outward from VDD/2 in steps of 0.05 VDD, first down to 0 and then up
* to VDD, and each side stops at its first failing point; the state lives in the
* const plot, so every transient's plot is destroyed after it is read; the
* supply is copied to a name of its own, because vdd in a transient's plot is
* the node voltage
let supply = vdd
let half = supply / 2
let low = 0.5
let high = 0.5
let centre_fails = 0
let down_done = 0
let up_done = 0
let index = 0
while index le 20
  if index le 10
    let fraction = 0.5 - 0.05 * index
  else
    let fraction = 0.5 + 0.05 * (index - 10)
  end
  let index = index + 1
  let skip = centre_fails
  if fraction lt 0.5 and down_done = 1
    let skip = 1
  end
  if fraction gt 0.5 and up_done = 1
    let skip = 1
  end
  if skip = 1
    continue
  end

  * judge decisions 3, 5, 7 and 9 as the vicm bench does, and time each one
  * from the clock's rising 50% to the winner's last rising 50% in its
  * evaluation half-period; a winner that never crosses counts as 1 s late
  let vicm = fraction * supply
  alter vcm dc = $&vicm
  tran $&tstep $&tstop 0 $&tstep
  let wrong = 0
  let worst_delay = 0
  let samples = length(time)
  let last = samples - 1
  let before = samples - 2
  let time_a = time[0,$&before]
  let time_b = time[1,$&last]
  foreach k 3 5 7 9
    let start = ($k - 0.5) * period
    let stop = $k * period
    let window = (time ge start) and (time le stop)
    if $k = 3 or $k = 7
      let winner = vecmax(v(outp) * window)
      let loser = vecmax(v(outn) * window)
      let rising = v(outp)
    else
      let winner = vecmax(v(outn) * window)
      let loser = vecmax(v(outp) * window)
      let rising = v(outn)
    end
    if winner lt 0.8 * supply or loser gt 0.2 * supply
      let wrong = wrong + 1
    end
    meas tran tclk when v(clk)=$&half rise=$k
    let rising_a = rising[0,$&before]
    let rising_b = rising[1,$&last]
    let crossed = (rising_a lt half) and (rising_b ge half) and (time_a ge start) and (time_b le stop)
    let span = rising_b - rising_a + (rising_b eq rising_a)
    let tcross = vecmax(crossed * (time_a + (half - rising_a) * (time_b - time_a) / span))
    let delay = 1
    if tcross gt 0
      let delay = tcross - tclk
    end
    if delay gt worst_delay
      let worst_delay = delay
    end
  end
  let delay_ns = worst_delay * 1e9
  echo "icmr point: vicm $&vicm V, wrong $&wrong, worst delay $&delay_ns ns"
  set point_wrong = "$&wrong"
  set point_delay = "$&worst_delay"
  destroy all
  let passes = ($point_wrong eq 0) and ($point_delay le tdmax)

  * widen the range, or close its side
  if passes = 1
    if fraction lt low
      let low = fraction
    end
    if fraction gt high
      let high = fraction
    end
  else
    if fraction = 0.5
      let centre_fails = 1
    end
    if fraction lt 0.5
      let down_done = 1
    end
    if fraction gt 0.5
      let up_done = 1
    end
  end

  * energy per decision and mean delay at VDD/2 as the energy bench measures
  * them: supply energy plus VDD times the clock charge over each high phase,
  * over decisions 2 to 9 at alternating 1 mV, divided by 8
  if fraction = 0.5 and passes = 1
    alter vpattern dc = 0
    tran $&tstep $&tstop 0 $&tstep
    let qclk = 0
    let delay_sum = 0
    foreach k 2 3 4 5 6 7 8 9
      let start = ($k - 0.5) * period
      let stop = $k * period
      meas tran tclk when v(clk)=$&half rise=$k
      if $k = 2 or $k = 4 or $k = 6 or $k = 8
        meas tran twin when v(outp)=$&half rise=last from=$&start to=$&stop
      else
        meas tran twin when v(outn)=$&half rise=last from=$&start to=$&stop
      end
      meas tran qhigh integ i(vclk) from=$&start to=$&stop
      let delay_sum = delay_sum + twin - tclk
      let qclk = qclk + qhigh
    end
    let supply_start = 1.5 * period
    let supply_stop = 9.5 * period
    meas tran qvdd integ i(vdd) from=$&supply_start to=$&supply_stop
    let energy = -supply * (qvdd + qclk) / 8 * 1e15
    let mean_delay = delay_sum / 8 * 1e9
    set energy_text = "$&energy"
    set delay_text = "$&mean_delay"
    destroy all
    alter vpattern dc = 1
    let e_fj = $energy_text
    let td_mean_ns = $delay_text
    let edp_fj_ns = e_fj * td_mean_ns
    print e_fj td_mean_ns edp_fj_ns
  end
end

* ICMR between the outermost passing points around VDD/2, and FOM = EDP VDD / ICMR
* (the reference thesis, equation 4.19); neither is printed when VDD/2 fails,
* and the FOM is not printed for a range of one point
if centre_fails = 1
  echo "no ICMR: the comparator fails at VDD/2"
else
  let icmr_low_v = low * supply
  let icmr_high_v = high * supply
  let icmr_v = (high - low) * supply
  print icmr_low_v icmr_high_v icmr_v
  if icmr_v gt 0
    let fom_fj_ns = edp_fj_ns * supply / icmr_v
    print fom_fj_ns
  end
end
quit
.endc
.end
