* StrongARM decisions at 1 mV that each follow a full decision of the other sign
.param vdd=1.8 vid=0.001 vicm_frac=0.5
* largest time step: the coarsest of 5, 10, 20 and 50 ps that keeps the decisions
* and the peaks within 1% of a 2 ps run (python -m surpa.measure.timestep)
.param period=4n edge=50p tstep=10p
.param vbig=0.05 vsmall={abs(vid)}

Xdut inp inn clk outp outn vdd vss strongarm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Cloadp outp 0 10f
Cloadn outn 0 10f

* step the input difference in each reset phase: decision k, with its rising
* clock edge at (k - 0.5) periods, sees +50, -50, +1, +50, -1, -50, +1, +50, -1 mV
Vdiff diff 0 pwl(0 {vbig} {1.25*period} {vbig} {1.25*period+edge} {-vbig} {2.25*period} {-vbig} {2.25*period+edge} {vsmall} {3.25*period} {vsmall} {3.25*period+edge} {vbig} {4.25*period} {vbig} {4.25*period+edge} {-vsmall} {5.25*period} {-vsmall} {5.25*period+edge} {-vbig} {6.25*period} {-vbig} {6.25*period+edge} {vsmall} {7.25*period} {vsmall} {7.25*period+edge} {vbig} {8.25*period} {vbig} {8.25*period+edge} {-vsmall})
Binp inp 0 v = {vdd*vicm_frac} + v(diff) / 2
Binn inn 0 v = {vdd*vicm_frac} - v(diff) / 2

.tran {tstep} {9.5*period} 0 {tstep}
.csparam period={period}

.control
set num_threads=1
run

* judge decisions 3, 5, 7 and 9 over their evaluation half-periods; a decision
* is wrong when the loser passes 0.2 VDD or the winner stays under 0.8 VDD, and
* the highest loser and lowest winner peaks are printed as the margins
let supply = v(vdd)[0]
let wrong = 0
let loser_peak = 0
let winner_peak = supply
foreach k 3 5 7 9
  let start = ($k - 0.5) * period
  let stop = $k * period
  let window = (time ge start) and (time le stop)
  if $k = 3 or $k = 7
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
