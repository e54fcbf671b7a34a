* StrongARM trip point by bisection on the input difference
.param vdd=1.8 vicm_frac=0.5
* largest time step: the coarsest of 5, 10, 20 and 50 ps that keeps the trip
* point within 0.05 mV of a 2 ps run with wire resistance (python -m surpa.measure.timestep)
.param period=4n edge=50p tstep=10p
.param span=0.15 resolution=1e-5

Xdut inp inn clk outp outn vdd vss strongarm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vinp inp 0 dc {vdd*vicm_frac}
Vinn inn 0 dc {vdd*vicm_frac}
Cloadp outp 0 10f
Cloadn outn 0 10f

.csparam vdd={vdd}
.csparam vicm={vdd*vicm_frac}
.csparam span={span}
.csparam resolution={resolution}
.csparam tstep={tstep}
.csparam tstop={2*period}
.csparam tread={2*period-edge}

.control
set num_threads=1

* each step is a fresh transient of two cycles at one input difference, and the
* second decision counts, read as the clock starts to fall; the state lives in
* the const plot, so every transient's plot is destroyed after it is read
let low = -span
let high = span
let vid = low
let steps = 0
let bracket = 1
let undecided = 0
while steps lt 40
  let vp = vicm + vid / 2
  let vn = vicm - vid / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran $&tstep $&tstop 0 $&tstep
  meas tran dp find v(outp) at=$&tread
  meas tran dn find v(outn) at=$&tread
  set outp_level = "$&dp"
  set outn_level = "$&dn"
  destroy all
  let dp = $outp_level
  let dn = $outn_level
  let steps = steps + 1
  if abs(dp - dn) lt 0.5 * vdd
    let undecided = undecided + 1
    break
  end

  * the first two steps check the bracket, the others halve it
  if steps = 1
    if dp gt dn
      let bracket = 0
      break
    end
    let vid = high
  else
    if steps = 2
      if dp lt dn
        let bracket = 0
        break
      end
    else
      if dp gt dn
        let high = vid
      else
        let low = vid
      end
    end
    if high - low le resolution
      break
    end
    let vid = (low + high) / 2
  end
end
print steps bracket undecided
if bracket = 1 and undecided = 0 and high - low le resolution
  let vos_mv = (low + high) / 2 * 1000
  print vos_mv
end
quit
.endc
.end
