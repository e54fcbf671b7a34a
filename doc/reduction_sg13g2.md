# Reduced against whole own extraction on SG13G2

This record is the output of `python -m surpa.measure.reduction --work build/reduction --jobs 4 --full doc/reduction_sg13g2.md --reuse` at commit 2b7f6b6. It runs every bench of signoff/strongarm_sg13g2.toml and signoff/primitives_sg13g2.toml with `signoff sim` at each row's corners and samples, once on the whole own extraction and once on the reduced one that sign-off simulates, and holds each value within 0.5% of the whole network's or within the unit's floor (0.02 mV, 0.04332 dB, 0.01 %). The attenuator's decision deck is also run in the cheap case of the time-step tests, one decision at one step, at its row's corners with ngspice, because the whole deck takes longer than signoff's 30 minutes a run on the whole network. With --reuse, the runs that the work folder already held, from an earlier call of the same command, were read and not run again.

| Row and corner | Whole | Reduced | Difference | Bound | Status |
| --- | --- | --- | --- | --- | --- |
| atten_bandwidth at ff_cold | 251.656 MHz | 251.657 | +0.001 | 1.26 | pass |
| atten_bandwidth at ff_hot | 300.883 MHz | 300.884 | +0.001 | 1.5 | pass |
| atten_bandwidth at fs | 243.385 MHz | 243.386 | +0.001 | 1.22 | pass |
| atten_bandwidth at sf | 188.321 MHz | 188.322 | +0.001 | 0.942 | pass |
| atten_bandwidth at ss_cold | 103.904 MHz | 103.904 | +0 | 0.52 | pass |
| atten_bandwidth at ss_hot | 195.658 MHz | 195.659 | +0.001 | 0.978 | pass |
| atten_bandwidth at tt | 215.227 MHz | 215.228 | +0.001 | 1.08 | pass |
| atten_decision at ff_hot | no value | 0 | | | not compared |
| atten_decision at ss_cold | no value | 0 | | | not compared |
| atten_decision at tt | no value | 0 | | | not compared |
| atten_step at ff_cold | 0.00214012 dB | 0.00214112 | +9.99e-07 | 0.0433 | pass |
| atten_step at ff_hot | 0.0021735 dB | 0.00217452 | +1.02e-06 | 0.0433 | pass |
| atten_step at fs | 0.00206216 dB | 0.00206312 | +9.64e-07 | 0.0433 | pass |
| atten_step at sf | 0.00206278 dB | 0.00206375 | +9.64e-07 | 0.0433 | pass |
| atten_step at ss_cold | 0.00196214 dB | 0.00196305 | +9.12e-07 | 0.0433 | pass |
| atten_step at ss_hot | 0.00201257 dB | 0.0020135 | +9.29e-07 | 0.0433 | pass |
| atten_step at tt | 0.00206292 dB | 0.00206389 | +9.64e-07 | 0.0433 | pass |
| decision at ff_cold vicm_frac=0.5 | 0  | 0 | +0 | 0 | pass |
| decision at ff_cold vicm_frac=0.6 | 0  | 0 | +0 | 0 | pass |
| decision at ff_cold vicm_frac=0.7 | 0  | 0 | +0 | 0 | pass |
| decision at ff_cold vicm_frac=0.8 | 0  | 0 | +0 | 0 | pass |
| decision at ff_hot vicm_frac=0.5 | 0  | 0 | +0 | 0 | pass |
| decision at ff_hot vicm_frac=0.6 | 0  | 0 | +0 | 0 | pass |
| decision at ff_hot vicm_frac=0.7 | 0  | 0 | +0 | 0 | pass |
| decision at ff_hot vicm_frac=0.8 | 0  | 0 | +0 | 0 | pass |
| decision at fs vicm_frac=0.5 | 0  | 0 | +0 | 0 | pass |
| decision at fs vicm_frac=0.6 | 0  | 0 | +0 | 0 | pass |
| decision at fs vicm_frac=0.7 | 0  | 0 | +0 | 0 | pass |
| decision at fs vicm_frac=0.8 | 0  | 0 | +0 | 0 | pass |
| decision at sf vicm_frac=0.5 | 0  | 0 | +0 | 0 | pass |
| decision at sf vicm_frac=0.6 | 0  | 0 | +0 | 0 | pass |
| decision at sf vicm_frac=0.7 | 0  | 0 | +0 | 0 | pass |
| decision at sf vicm_frac=0.8 | 0  | 0 | +0 | 0 | pass |
| decision at ss_cold vicm_frac=0.5 | 0  | 0 | +0 | 0 | pass |
| decision at ss_cold vicm_frac=0.6 | 0  | 0 | +0 | 0 | pass |
| decision at ss_cold vicm_frac=0.7 | 0  | 0 | +0 | 0 | pass |
| decision at ss_cold vicm_frac=0.8 | 0  | 0 | +0 | 0 | pass |
| decision at ss_hot vicm_frac=0.5 | 0  | 0 | +0 | 0 | pass |
| decision at ss_hot vicm_frac=0.6 | 0  | 0 | +0 | 0 | pass |
| decision at ss_hot vicm_frac=0.7 | 0  | 0 | +0 | 0 | pass |
| decision at ss_hot vicm_frac=0.8 | 0  | 0 | +0 | 0 | pass |
| decision at tt vicm_frac=0.5 | 0  | 0 | +0 | 0 | pass |
| decision at tt vicm_frac=0.6 | 0  | 0 | +0 | 0 | pass |
| decision at tt vicm_frac=0.7 | 0  | 0 | +0 | 0 | pass |
| decision at tt vicm_frac=0.8 | 0  | 0 | +0 | 0 | pass |
| decision_low_supply at ff_hot vdd=1.08 vicm_frac=0.5 | 0  | 0 | +0 | 0 | pass |
| decision_low_supply at ff_hot vdd=1.08 vicm_frac=0.8 | 0  | 0 | +0 | 0 | pass |
| decision_low_supply at ss_cold vdd=1.08 vicm_frac=0.5 | 0  | 0 | +0 | 0 | pass |
| decision_low_supply at ss_cold vdd=1.08 vicm_frac=0.8 | 0  | 0 | +0 | 0 | pass |
| decision_low_supply at ss_hot vdd=1.08 vicm_frac=0.5 | 0  | 0 | +0 | 0 | pass |
| decision_low_supply at ss_hot vdd=1.08 vicm_frac=0.8 | 0  | 0 | +0 | 0 | pass |
| delay at ff_cold vid=-0.001 | 0.442693 ns | 0.44272 | +2.7e-05 | 0.00221 | pass |
| delay at ff_cold vid=0.001 | 0.451402 ns | 0.451422 | +2e-05 | 0.00226 | pass |
| delay at ff_hot vid=-0.001 | 0.485706 ns | 0.485733 | +2.7e-05 | 0.00243 | pass |
| delay at ff_hot vid=0.001 | 0.501006 ns | 0.501022 | +1.6e-05 | 0.00251 | pass |
| delay at fs vid=-0.001 | 0.576959 ns | 0.576988 | +2.9e-05 | 0.00288 | pass |
| delay at fs vid=0.001 | 0.590805 ns | 0.590826 | +2.1e-05 | 0.00295 | pass |
| delay at sf vid=-0.001 | 0.608424 ns | 0.60845 | +2.6e-05 | 0.00304 | pass |
| delay at sf vid=0.001 | 0.619133 ns | 0.619155 | +2.2e-05 | 0.0031 | pass |
| delay at ss_cold vid=-0.001 | 0.864245 ns | 0.864276 | +3.1e-05 | 0.00432 | pass |
| delay at ss_cold vid=0.001 | 0.877135 ns | 0.877162 | +2.7e-05 | 0.00439 | pass |
| delay at ss_hot vid=-0.001 | 0.783294 ns | 0.78332 | +2.6e-05 | 0.00392 | pass |
| delay at ss_hot vid=0.001 | 0.802134 ns | 0.802154 | +2e-05 | 0.00401 | pass |
| delay at tt vid=-0.001 | 0.588926 ns | 0.588953 | +2.7e-05 | 0.00294 | pass |
| delay at tt vid=0.001 | 0.601159 ns | 0.60118 | +2.1e-05 | 0.00301 | pass |
| delay_low_supply at ff_hot vdd=1.08 vid=-0.001 | 0.582195 ns | 0.582205 | +1e-05 | 0.00291 | pass |
| delay_low_supply at ff_hot vdd=1.08 vid=0.001 | 0.598407 ns | 0.598409 | +2e-06 | 0.00299 | pass |
| delay_low_supply at ss_cold vdd=1.08 vid=-0.001 | 1.43604 ns | 1.43608 | +4e-05 | 0.00718 | pass |
| delay_low_supply at ss_cold vdd=1.08 vid=0.001 | 1.45467 ns | 1.45471 | +4e-05 | 0.00727 | pass |
| delay_low_supply at ss_hot vdd=1.08 vid=-0.001 | 1.03819 ns | 1.0382 | +1e-05 | 0.00519 | pass |
| delay_low_supply at ss_hot vdd=1.08 vid=0.001 | 1.06026 ns | 1.06027 | +1e-05 | 0.0053 | pass |
| delay_numpy at ff_cold vid=-0.001 | 0.442693 ns | 0.44272 | +2.7e-05 | 0.00221 | pass |
| delay_numpy at ff_cold vid=0.001 | 0.451402 ns | 0.451422 | +2e-05 | 0.00226 | pass |
| delay_numpy at ff_hot vid=-0.001 | 0.485706 ns | 0.485733 | +2.7e-05 | 0.00243 | pass |
| delay_numpy at ff_hot vid=0.001 | 0.501006 ns | 0.501022 | +1.6e-05 | 0.00251 | pass |
| delay_numpy at fs vid=-0.001 | 0.576959 ns | 0.576988 | +2.9e-05 | 0.00288 | pass |
| delay_numpy at fs vid=0.001 | 0.590805 ns | 0.590826 | +2.1e-05 | 0.00295 | pass |
| delay_numpy at sf vid=-0.001 | 0.608424 ns | 0.60845 | +2.6e-05 | 0.00304 | pass |
| delay_numpy at sf vid=0.001 | 0.619133 ns | 0.619155 | +2.2e-05 | 0.0031 | pass |
| delay_numpy at ss_cold vid=-0.001 | 0.864245 ns | 0.864276 | +3.1e-05 | 0.00432 | pass |
| delay_numpy at ss_cold vid=0.001 | 0.877135 ns | 0.877162 | +2.7e-05 | 0.00439 | pass |
| delay_numpy at ss_hot vid=-0.001 | 0.783294 ns | 0.78332 | +2.6e-05 | 0.00392 | pass |
| delay_numpy at ss_hot vid=0.001 | 0.802134 ns | 0.802154 | +2e-05 | 0.00401 | pass |
| delay_numpy at tt vid=-0.001 | 0.588926 ns | 0.588953 | +2.7e-05 | 0.00294 | pass |
| delay_numpy at tt vid=0.001 | 0.601159 ns | 0.60118 | +2.1e-05 | 0.00301 | pass |
| edp at tt | 72.7469 fJ*ns | 72.7431 | -0.0038 | 0.364 | pass |
| energy at tt | 122.255 fJ | 122.244 | -0.011 | 0.611 | pass |
| energy_numpy at tt | 122.635 fJ | 122.636 | +0.001 | 0.613 | pass |
| fom at tt | 111.919 fJ*ns | 111.913 | -0.00631 | 0.56 | pass |
| kickback at ff_cold | 72.5666 mV | 72.5655 | -0.0011 | 0.363 | pass |
| kickback at ff_hot | 79.4688 mV | 79.4696 | +0.0008 | 0.397 | pass |
| kickback at fs | 73.0867 mV | 73.083 | -0.0037 | 0.365 | pass |
| kickback at sf | 66.7262 mV | 66.731 | +0.0048 | 0.334 | pass |
| kickback at ss_cold | 62.0814 mV | 62.0523 | -0.0291 | 0.31 | pass |
| kickback at ss_hot | 69.638 mV | 69.6433 | +0.0053 | 0.348 | pass |
| kickback at tt | 69.626 mV | 69.6293 | +0.0033 | 0.348 | pass |
| noise at tt | 0.538051 mV | 0.538075 | +2.4e-05 | 0.02 | pass |
| offset at tt vicm_frac=0.5, 3sigma of 40 samples | 16.0895 mV | 16.0895 | +0 | 0.0804 | pass |
| offset_systematic at ff_cold vicm_frac=0.5 | 0.0699544 mV | 0.0699544 | +0 | 0.02 | pass |
| offset_systematic at ff_cold vicm_frac=0.8 | 0.362923 mV | 0.362923 | +0 | 0.02 | pass |
| offset_systematic at ff_hot vicm_frac=0.5 | 0.143197 mV | 0.143197 | +0 | 0.02 | pass |
| offset_systematic at ff_hot vicm_frac=0.8 | 0.436165 mV | 0.436165 | +0 | 0.02 | pass |
| offset_systematic at fs vicm_frac=0.5 | 0.143197 mV | 0.143197 | +0 | 0.02 | pass |
| offset_systematic at fs vicm_frac=0.8 | 0.362923 mV | 0.362923 | +0 | 0.02 | pass |
| offset_systematic at sf vicm_frac=0.5 | 0.0699544 mV | 0.0699544 | +0 | 0.02 | pass |
| offset_systematic at sf vicm_frac=0.8 | 0.362923 mV | 0.362923 | +0 | 0.02 | pass |
| offset_systematic at ss_cold vicm_frac=0.5 | 0.0699544 mV | 0.0699544 | +0 | 0.02 | pass |
| offset_systematic at ss_cold vicm_frac=0.8 | 0.289681 mV | 0.289681 | +0 | 0.02 | pass |
| offset_systematic at ss_hot vicm_frac=0.5 | 0.143197 mV | 0.143197 | +0 | 0.02 | pass |
| offset_systematic at ss_hot vicm_frac=0.8 | 0.362923 mV | 0.362923 | +0 | 0.02 | pass |
| offset_systematic at tt vicm_frac=0.5 | 0.0699544 mV | 0.0699544 | +0 | 0.02 | pass |
| offset_systematic at tt vicm_frac=0.8 | 0.362923 mV | 0.362923 | +0 | 0.02 | pass |
| mirror_ratio at ff_cold | -0.037287 % | -0.0372871 | -9.47e-08 | 0.01 | pass |
| mirror_ratio at ff_hot | -0.0242317 % | -0.0242318 | -6.7e-08 | 0.01 | pass |
| mirror_ratio at fs | -0.0308261 % | -0.0308262 | -8.03e-08 | 0.01 | pass |
| mirror_ratio at sf | -0.0303449 % | -0.030345 | -8.05e-08 | 0.01 | pass |
| mirror_ratio at ss_cold | -0.0361467 % | -0.0361468 | -1.01e-07 | 0.01 | pass |
| mirror_ratio at ss_hot | -0.0234016 % | -0.0234016 | -6.26e-08 | 0.01 | pass |
| mirror_ratio at tt | -0.0305678 % | -0.0305678 | -8.43e-08 | 0.01 | pass |
| pair_offset at tt, sigma of 40 samples | 6.11204 mV | 6.11204 | +0 | 0.0306 | pass |
| tgate_ron at ff_cold | 3624.16 ohm | 3624.16 | -3.13e-05 | 18.1 | pass |
| tgate_ron at ff_hot | 2209.06 ohm | 2209.06 | -1.53e-05 | 11 | pass |
| tgate_ron at fs | 5265.13 ohm | 5265.13 | -5.16e-05 | 26.3 | pass |
| tgate_ron at sf | 4964.93 ohm | 4964.93 | -3.74e-05 | 24.8 | pass |
| tgate_ron at ss_cold | 24467.7 ohm | 24467.7 | -0.000445 | 122 | pass |
| tgate_ron at ss_hot | 6048.35 ohm | 6048.35 | -2.38e-05 | 30.2 | pass |
| tgate_ron at tt | 5117.46 ohm | 5117.46 | -4.04e-05 | 25.6 | pass |
| atten_decide wrong, step 2 decision 3 alone, at tt | 0  | 0 | +0 | 0 | pass |
| atten_decide loser_peak, step 2 decision 3 alone, at tt | 0.110697 V | 0.110735 | +3.81e-05 | 0.000553 | pass |
| atten_decide winner_peak, step 2 decision 3 alone, at tt | 1.2 V | 1.2 | +0 | 0.006 | pass |
| atten_decide wrong, step 2 decision 3 alone, at ss_cold | 0  | 0 | +0 | 0 | pass |
| atten_decide loser_peak, step 2 decision 3 alone, at ss_cold | 0.0476933 V | 0.0477112 | +1.79e-05 | 0.000238 | pass |
| atten_decide winner_peak, step 2 decision 3 alone, at ss_cold | 1.2 V | 1.2 | +0 | 0.006 | pass |
| atten_decide wrong, step 2 decision 3 alone, at ff_hot | 0  | 0 | +0 | 0 | pass |
| atten_decide loser_peak, step 2 decision 3 alone, at ff_hot | 0.173323 V | 0.17337 | +4.65e-05 | 0.000867 | pass |
| atten_decide winner_peak, step 2 decision 3 alone, at ff_hot | 1.19999 V | 1.19999 | +0 | 0.006 | pass |

133 of 133 compared values within their bounds, and 3 of 136 not compared because a run gave no value.

The runs that gave no value, as `signoff sim` reported them:

- whole network, atten_decide tt: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/reduction/full/strongarm_sg13g2/whole/spec/atten_decide/tt/run.log
- whole network, atten_decide ss_cold: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/reduction/full/strongarm_sg13g2/whole/spec/atten_decide/ss_cold/run.log
- whole network, atten_decide ff_hot: ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/reduction/full/strongarm_sg13g2/whole/spec/atten_decide/ff_hot/run.log
- whole network, resarray tt: build/reduction/whole/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
- whole network, resarray ss_cold: build/reduction/whole/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
- whole network, resarray ss_hot: build/reduction/whole/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
- whole network, resarray ff_cold: build/reduction/whole/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
- whole network, resarray ff_hot: build/reduction/whole/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
- whole network, resarray sf: build/reduction/whole/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
- whole network, resarray fs: build/reduction/whole/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
- reduced network, resarray tt: build/reduction/reduced/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
- reduced network, resarray ss_cold: build/reduction/reduced/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
- reduced network, resarray ss_hot: build/reduction/reduced/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
- reduced network, resarray ff_cold: build/reduction/reduced/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
- reduced network, resarray ff_hot: build/reduction/reduced/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
- reduced network, resarray sf: build/reduction/reduced/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
- reduced network, resarray fs: build/reduction/reduced/resistor_array.spice is not an extraction of this cell: it holds 3.358 fF of wiring, under half of the 7.065 fF that Magic finds
