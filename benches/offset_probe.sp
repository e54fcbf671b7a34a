* StrongARM trip point by bisection on the input difference
.param vdd=1.8 vid=0 vicm_frac=0.5
.param period=4n edge=50p

Xdut inp inn clk outp outn vdd vss strongarm
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Vinp inp 0 {vdd*vicm_frac + vid/2}
Vinn inn 0 {vdd*vicm_frac - vid/2}
Cloadp outp 0 10f
Cloadn outn 0 10f

.csparam tstop={2*period}
.csparam tread={2*period - 2*edge}

.control
set num_threads=1

* bisect on vid within +-150 mV down to 0.1 mV, one fresh transient a step
let low = -0.15
let high = 0.15
while high - low > 1e-4
  let middle = (low + high) / 2
  alterparam vid = $&middle
  reset
  tran 2p $&tstop
  meas tran highp find v(outp) at=$&tread
  meas tran highn find v(outn) at=$&tread
  if highp > highn
    set decided = 1
  else
    set decided = 0
  end

  * keep the bounds in the const plot, because every transient starts a new plot
  setplot const
  if $decided = 1
    let high = middle
  else
    let low = middle
  end
  destroy all
end

let vos_mv = (low + high) / 2 * 1000
print vos_mv
quit
.endc
.end
