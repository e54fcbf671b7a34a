* Attenuator and StrongARM decisions at 1 mV referred to the comparator at every step
.param vdd=1.8 vid=0.001 vicm_frac=0.5
* largest time step: the coarsest of 5, 10, 20 and 50 ps that keeps the decisions
* and the peaks within 1% of a 2 ps run on the extracted comparator at tt
.param period=4n edge=50p tstep=10p
.param vbig=0.05 vsmall={abs(vid)}

Xdut inp inn att_p att_n vcm s0 s1 vdd vss attenuator
Xcomp att_p att_n clk outp outn vdd vss strongarm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd*vicm_frac}
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Cloadp outp 0 10f
Cloadn outn 0 10f

* step the code every four decisions: decision k has its rising clock edge at
* (k - 0.5) periods, and decisions 2 to 5 run at step 0, 6 to 9 at step 1, 10
* to 13 at step 2 and 14 to 17 at step 3
Vs0 s0 0 pulse(0 {vdd} {5*period+edge} {edge} {edge} {4*period-edge} {8*period})
Vs1 s1 0 pulse(0 {vdd} {9*period+edge} {edge} {edge} {8*period-edge} {16*period})

* the difference referred to the comparator's input: decision 1 sees +50 mV,
* and every step repeats -50, +1, +50, -1 mV
* The difference and the code change as soon as the clock has fallen, not a
* quarter period later as in the vicm bench, because the attenuator's source
* resistance on the comparator's input takes most of the reset phase to settle
* at ss_cold on SG13G2.
Vdiff diff 0 pwl(0 {vbig} {period+edge} {vbig} {period+2*edge} {-vbig} {2*period+edge} {-vbig} {2*period+2*edge} {vsmall} {3*period+edge} {vsmall} {3*period+2*edge} {vbig} {4*period+edge} {vbig} {4*period+2*edge} {-vsmall} {5*period+edge} {-vsmall} {5*period+2*edge} {-vbig}) r={period+2*edge}

* the attenuator's input carries that difference times 2^step
Bscale scale 0 v = pwr(2, v(s0) / {vdd} + 2 * v(s1) / {vdd})
Binp inp 0 v = {vdd*vicm_frac} + v(diff) * v(scale) / 2
Binn inn 0 v = {vdd*vicm_frac} - v(diff) * v(scale) / 2

.tran {tstep} {17.5*period} 0 {tstep}
.csparam period={period}

.control
set num_threads=1
run

* judge decisions 3 and 5 of every step over their evaluation half-periods; a
* decision is wrong when the loser passes 0.2 VDD or the winner stays under
* 0.8 VDD, and the highest loser and lowest winner peaks are printed as the
* margins
let supply = v(vdd)[0]
let wrong = 0
let loser_peak = 0
let winner_peak = supply
foreach k 3 5 7 9 11 13 15 17
  let start = ($k - 0.5) * period
  let stop = $k * period
  let window = (time ge start) and (time le stop)
  if ($k - 3) % 4 = 0
    let winner = vecmax(v(outp) * window)
    let loser = vecmax(v(outn) * window)
  else
    let winner = vecmax(v(outn) * window)
    let loser = vecmax(v(outp) * window)
  end
  if winner lt 0.8 * supply or loser gt 0.2 * supply
    let wrong = wrong + 1
  end
  if loser gt loser_peak
    let loser_peak = loser
  end
  if winner lt winner_peak
    let winner_peak = winner
  end
end
print wrong loser_peak winner_peak
* quit here, because batch mode would otherwise rerun the transient
quit
.endc
.end
