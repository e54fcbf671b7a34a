* Made-up comparator: 1.55 ns at 0.10 VDD and below, 1.45 ns at 0.15 VDD, wrong at 0.70 VDD and above
.func icmr_wrong(x) {x > 0.675 ? 1 : 0}
.func icmr_delay_ns(x) {x < 0.125 ? 1.55 : (x < 0.175 ? 1.45 : 0.6)}
.include comparator.spice
