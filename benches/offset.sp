* StrongARM trip point by bisection on the input difference
.param vdd=1.8 vicm_frac=0.5
* time step: keeps the trip point within 0.05 mV of a 2 ps run with wire
* resistance (python -m surpa.measure.timestep, whose ladder the README gives)
.param period=4n edge=50p tstep=10p
* bisection span on either side of zero and the bracket width at which it stops, in V
.param span=0.15 resolution=1e-4

Xdut inp inn clk outp outn vdd vss strongarm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vinp inp 0 dc {vdd*vicm_frac}
Vinn inn 0 dc {vdd*vicm_frac}
Cloadp outp 0 10f
Cloadn outn 0 10f

* KLU bisects the netlists with wire resistance 2.3 to 3.1 times faster than the
* default solver, at the same trip points. The runs were signoff sim of the offset
* rows at tt on the own SG13G2 extraction and the SKY130 RC offset check of make
* checks, at commit f42f9a8 without this line and at f001b3c, which adds it.
.options klu

.csparam vdd={vdd}
.csparam vicm={vdd*vicm_frac}
.csparam span={span}
.csparam resolution={resolution}
.csparam shift={resolution/3}
.csparam tstep={tstep}
.csparam tstop={2*period}
.csparam tread={2*period-edge}

.control
set num_threads=1

* each step is a fresh transient of two cycles at one input difference, and the
* second decision counts, read as the clock starts to fall; the state lives in
* the const plot, so every transient's plot is destroyed after it is read

* Every step is shifted by a third of the resolution, so that none falls on
* vid = 0. A symmetric netlist trips within microvolts of 0 and does not decide
* there within half a period at ss_cold.
let low = -span + shift
let high = span + shift
let vid = low
let steps = 0
let bracket = 1
let undecided = 0
let unread = 0
while steps lt 40
  let vp = vicm + vid / 2
  let vn = vicm - vid / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran $&tstep $&tstop 0 $&tstep

  * A measure that fails keeps whatever the name held, so each level starts
  * at a mark that no output reaches and a level still on it counts as unread.
  let dp = -1e9
  let dn = -1e9
  meas tran dp find v(outp) at=$&tread
  meas tran dn find v(outn) at=$&tread
  set outp_level = "$&dp"
  set outn_level = "$&dn"
  destroy all
  let level_p = $outp_level
  let level_n = $outn_level
  let steps = steps + 1
  if level_p lt -1e8 or level_n lt -1e8
    let unread = 1
    break
  end

  * equal outputs decide nothing
  if abs(level_p - level_n) lt 0.5 * vdd
    let undecided = 1
    break
  end

  * the first two steps check the bracket, the others halve it
  if steps = 1
    if level_p gt level_n
      let bracket = 0
      break
    end
    let vid = high
  else
    if steps = 2
      if level_p lt level_n
        let bracket = 0
        break
      end
    else
      if level_p gt level_n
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
print steps bracket undecided unread

* print the trip point only from a bisection that ran to its resolution, and
* exit non-zero otherwise
if bracket = 1 and undecided = 0 and unread = 0 and high - low le resolution
  let vos_mv = (low + high) / 2 * 1000
  print vos_mv
  quit
end
echo bisection failed: no trip point
quit 1
.endc
.end
