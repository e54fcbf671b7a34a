* Attenuator step error and bandwidth into a 1 pF sampling load at every step
.param vdd=1.8 vicm_frac=0.5 cload=1p
* sweep of each step's AC run, in Hz; the gain at fstart is the step's gain
.param fstart=1k fstop=100g points=100

Xdut inp inn outp outn vcm s0 s1 vdd vss attenuator
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd*vicm_frac}
Vs0 s0 0 0
Vs1 s1 0 0
Vinp inp 0 dc {vdd*vicm_frac} ac 0.5
Vinn inn 0 dc {vdd*vicm_frac} ac 0.5 180
Cloadp outp vss {cload}
Cloadn outn vss {cload}

* KLU solves the sweeps on the own SG13G2 extraction in 1.9 s against the default solver's
* 2.6 s, with the same figures to the last printed digit (the tt deck of signoff run
* signoff/strongarm_sg13g2.toml at commit 31131e3, run with and without this line)
.options klu

.csparam vdd={vdd}
.csparam fstart={fstart}
.csparam fstop={fstop}
.csparam points={points}

.control
set num_threads=1

* one AC run for each step, with the code set on s0 and s1; the state lives in
* the const plot, so every run's plot is destroyed after it is read
let worst_error = 0
let least_bw = 1e30
let unread = 0
foreach step 0 1 2 3
  let code0 = vdd * ($step % 2)
  let code1 = vdd * floor($step / 2)
  alter vs0 dc = $&code0
  alter vs1 dc = $&code1
  ac dec $&points $&fstart $&fstop

  * A run or a measure that fails leaves a name as it was, so each figure
  * starts at a mark that no run reaches. The gain is carried as its deviation from
  * the ideal ratio, because a printed value keeps only six digits.
  let deviation = -2
  let corner_hz = -1
  let vdiff = mag(v(outp) - v(outn))
  let deviation = vdiff[0] * 2^$step - 1
  let corner_gain = vdiff[0] / sqrt(2)
  meas ac corner_hz when vdiff=corner_gain fall=1
  set step_deviation = "$&deviation"
  set step_corner = "$&corner_hz"
  destroy all
  let deviation = $step_deviation
  let corner_hz = $step_corner

  * A corner within two decades of the sweep's start means that the gain
  * at fstart is not flat, so the step is not measured.
  if deviation le -1 or corner_hz lt 100 * fstart
    echo step $step: no flat gain and -3 dB frequency within the sweep
    let unread = unread + 1
  else
    let error = 20 * log10(1 + deviation)
    let bw = corner_hz / 1e6
    let step_error_db_$step = error
    let bw_mhz_$step = bw
    print step_error_db_$step bw_mhz_$step
    if abs(error) gt abs(worst_error)
      let worst_error = error
    end
    if bw lt least_bw
      let least_bw = bw
    end
  end
end

* print the worst figures only when every step was measured
if unread gt 0
  echo attenuator bench failed: unread steps
  quit 1
end
let step_error_db = worst_error
let bw_mhz = least_bw
print step_error_db bw_mhz
quit
.endc
.end
