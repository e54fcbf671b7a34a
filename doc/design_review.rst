Design review
=============

The findings of the design reviews of the architecture and of its later changes, and the cases of a second review of the plan, with the test or run that covers each in SURPA. A finding that is not covered yet says so. Each figure names the command and the commit of the run that made it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - 50 aF more on one drain node of the pair moves the trip point by about 1 mV at 0.5 VDD and 3.4 mV at 0.8 VDD, which fails the ±1 mV decision row.
     - The core is drawn as mirror halves. Each mirror pair of nets that crosses the axis (p and q, xp and xq) runs on two tracks that swap at two crossovers placed as mirror images, with grounded shields on both sides of the tracks. The first drawing, with one crossover per latch pair, left 59 aF between p and q and 77 aF between xp and xq (``signoff extract`` at commit f0e49b2). Tracks that faced another pair's crossover gave equal totals but a built-in offset between 1 and 2 mV, so every -1 mV decision went to outp (``signoff run`` and ``signoff sim delay`` at commit bd7ac4b).
     - ``make checks`` holds p against q and xp against xq within 5 aF with ``python -m surpa.measure.symmetry`` on Magic's netlist of each kit. At commit df17822 it reads 0.35 and 1.93 aF on SKY130 and 0.16 and 0.71 aF on SG13G2. The own SG13G2 netlist puts 14.05 aF more on xp than on xq, which ``tests/test_extract.py`` lists as an expected failure (``doc/extraction_sg13g2.md``). The decision row runs at every corner. The stretch row offset_systematic is met on SKY130, with -0.003 mV at every corner and at both common modes (``signoff run signoff/strongarm_sky130.toml --only spec`` at commit df17822). On SG13G2 it misses at 0.8 VDD and stands in ``signoff/pending``. Each trial of the area search runs its vicm decisions at ss_cold with 30 aF more on p (``IMBALANCE_FF`` in ``surpa/sizing/search.py``), and ``tests/test_search.py`` holds that imbalance to p alone.
   * - DR-2
     - high
     - With the pair's ring deleted, the block's outer ring still encloses the pair, so a plain ring check passes.
     - The ring check must find the innermost closed ring around each pair enclosing only that pair and its dummies.
     - ``python -m surpa.checks.rings`` in ``make checks``, with the case "block ring present, pair ring missing" in ``tests/test_rings.py``. The fault guard_ring_deleted of both comparator configurations leaves the input pair's ring out and expects that check to fail. On SKY130 the check fails on it as expected, with the innermost ring around the input pair enclosing 11 other devices (``signoff run signoff/strongarm_sky130.toml --only faults`` at commit df17822).
   * - DR-3
     - high
     - With only ``KLAYOUT_PATH`` set, SG13_dev is not registered.
     - The SG13G2 kit module imports ``sg13g2_pycell_lib`` itself.
     - ``surpa/kit/sg13g2.py`` puts the kit's two Python folders on the path and imports the library, and ``tests/test_kit_sg13g2.py`` fails when SG13_dev is missing (a subprocess without those folders must raise ``LibraryMissing``).
   * - DR-4
     - medium
     - ``signoff`` builds nothing, so a patch to generator code changes no built file.
     - Every fault has ``build = "make layout"``.
     - The faults checks of ``signoff/strongarm_sky130.toml`` and ``signoff/strongarm_sg13g2.toml``. Their ``make layout`` builds both kits and reruns the own SG13G2 extractor, with its reduction, on every SG13G2 cell.
   * - DR-5
     - medium
     - An ideal clock source's net v*i is near zero, so the energy reads about 20% low.
     - The energy bench counts VDD times the charge the clock source delivers over each high phase.
     - ``tests/test_waveform.py`` holds VDD times that charge to C VDD\ :sup:`2` within 1% on a plain capacitor. The goal energy_numpy_error_pct holds the numpy figure within 1% of the ``.meas`` figure.
   * - DR-6
     - medium
     - Halving 0.5 um fingers goes under the kit's minimum width, and ngspice stops.
     - input_w_halved halves M1's finger count in both views.
     - The fault input_w_halved of both comparator configurations makes two of M1's four fingers dummies with their gates on vss, in the template and the layout, and expects spec:offset to fail. On SKY130 spec:offset fails with abs(mean) + 3 sigma of 100.1 mV against 40 mV (``signoff run signoff/strongarm_sky130.toml --only faults`` at commit df17822).
   * - DR-7
     - medium
     - A noise sweep off the trip point leaves one useful point, and a converged erf fit can be far off.
     - The sweep is centred by bisection, and the fit needs three points between P = 0.05 and 0.95 and a standard error under 10%.
     - ``benches/noise.py`` centres its nine points on the trip point that the offset deck bisects on the same netlist, and ``surpa.measure.erf_fit`` refuses a fit that does not converge, has fewer than three points between P = 0.05 and 0.95 or a standard error of sigma of 10% or more. ``tests/test_erf_fit.py`` holds synthetic counts of known sigma, the one-point sweep and garbled counts. At commit df17822 the SKY130 fit uses 5 of the 9 points, with a standard error of 3.9% of sigma (``signoff run signoff/strongarm_sky130.toml --only spec``). The SG13G2 fit uses 7, with 3.9% (``signoff run signoff/strongarm_sg13g2.toml`` at commit d7b3421).
   * - DR-8
     - high
     - The SKY130 mismatch model scales with each instance's size, so a plain A_VT fit underestimates small devices.
     - The fit covers a W by L grid for each device type, one device a finger. The schematic already has one instance a finger.
     - ``surpa/sizing/mismatch.py`` fits 800 single-finger samples at each point of a 4 by 4 grid of W and L for each device type, and ``designs/mismatch_<kit>.toml`` records the fit with its worst error. Its offset estimate of a small comparator must lie within 35% of 3 sigma of 40 Monte Carlo trip points, a test in ``make checks`` (``tests/test_mismatch.py``). At commit df17822 the estimate lies 0.6% under 3 sigma on SKY130 (125.3 against 126.1 mV) and 3.3% over it on SG13G2 (46.1 against 44.6 mV), on the schematic (``pytest -s -m extracted tests/test_mismatch.py -k monte_carlo``). A plain A_VT of 3.356 mV um would give 3 sqrt(2) A_VT / sqrt(W L) = 28 mV for that SKY130 pair, four fingers of 0.42 um by 0.15 um a side.
   * - DR-9
     - high
     - The least-area trial sits on its estimated limits and fails a 40-sample run in most draws.
     - The search keeps its own tighter targets and confirms the chosen point after extraction.
     - ``surpa/sizing/search.py`` holds offset 32 mV, noise 1.05 mV, delay 1.2 ns at ss_cold (1.5 ns at 0.9 VDD), energy 220 fJ and no wrong decision. ``python -m surpa.sizing.search confirm`` signs off the best trials on copies of the project until one meets every binding row and, on SG13G2, the low-supply targets, and ``tests/test_search.py`` covers both rules. On SKY130 the search holds the binding targets alone and records the 0.9 VDD figures beside them (``HELD_APART``). ``designs/strongarm_<kit>.confirm.md`` records each confirmation, the trials that failed it and the trial signed off.
   * - DR-10
     - medium
     - Small sizes meet delay at 1.8 V and miss it at 1.62 V, at ss and -40 °C.
     - Stretch rows check delay and decisions at 0.9 VDD at ss_cold, ss_hot and ff_hot.
     - The stretch rows delay_low_supply and decision_low_supply run in every sign-off. On SKY130 both miss at ss_cold at commit df17822. Two of the six delay runs give no value, because the winner does not cross 50% within the evaluation, and the decision row counts 4 wrong decisions (``signoff run signoff/strongarm_sky130.toml --only spec``). Both stand in ``signoff/pending`` as out of reach, with three attempts. On SG13G2 both are met (``signoff run signoff/strongarm_sg13g2.toml`` at commit d7b3421, on the own extractor's netlist before its reduction).
   * - DR-11
     - medium
     - Model loading and the noise bench's single process would take CI past 60 minutes on two cores.
     - Bisection and sweeps stay inside one deck, noise points run in parallel, and CI is timed on two cores.
     - The two-core CI times in the README. The run at commit 617838b took 60 min 10 s, over the 60-minute budget. With the own SG13G2 extraction reduced, the run at commit f3f4e52 took 37 min 27 s, within the 40 minutes after a landing. The offset bench bisects inside one deck with KLU, which bisects the own SG13G2 extraction 3.1 times faster than the default solver at the same trip points (``signoff sim signoff/strongarm_sg13g2.toml offset --samples 0 --corner tt`` at commit f42f9a8, without KLU, and at f001b3c, with it). The noise bench runs its nine points as parallel ngspice processes, and each kit's configuration sets its minutes.

Findings of the review of the wire-resistance change
----------------------------------------------------

After the first comparator landed, Magic's RC extraction of it failed the decision row at 0.7 and 0.8 VDD. The plan was first changed to sign off with RC and to compare the resistances of mirror nets, and a review of that change found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-12
     - high
     - The RC offset follows the side of the layout, not its nets. With no mismatch at tt, the layout's trip point reads +0.279 and +2.568 mV at Vicm 0.5 and 0.8 VDD, its mirror image -0.270 and -2.486 mV (``python -m surpa.measure.rc_offset --time-step 2p`` at commit 7039c1b). With ``parasitics = "rc"`` on ``strongarm`` the decision row fails in 16 of 28 runs (``signoff run --only spec`` on a copy of commit 7039c1b with that line added).
     - Sign-off keeps Magic's capacitance extraction. The build writes the flat layout ``strongarm_rc`` and its mirror image ``strongarm_mirror``, which pass drc and lvs as cells of ``signoff/strongarm_sky130.toml`` and are extracted with resistance. An own check bisects their trip points and holds half the sum within ±0.3 mV at 0.5 and 0.8 VDD, printing half the difference.
     - ``python -m surpa.measure.rc_offset`` in ``make checks``. With the search's sizes it reads -0.006 and -0.139 mV, and a handedness of 0.105 and 0.531 mV, at commit df17822. ``tests/test_rc_offset.py`` covers trip points in both orders, cases just past +0.3 and -0.3 mV, a missing or unreadable run, a bisection that never brackets, and a mirrored cell whose labels land on the mirrored shapes.
   * - DR-13
     - high
     - A resistance check of mirror nets passes the failing netlist, because the offset comes from where the extractor hangs capacitance along the resistor network.
     - The check measures the trip point itself. No resistance comparison or layout XOR stands in for it.
     - As DR-12.
   * - DR-14
     - high
     - RC on every bench and a 2 ps step would take CI on two cores far past its budget.
     - The signed-off SKY130 benches run on the capacitance extraction, and resistance enters only the four bisections of the own check. SG13G2 benches run on the own extractor's reduced network. Each transient bench's time step is the deck parameter ``tstep``, at which its figures stay within 1% of a 2 ps run (0.05 mV for a trip point, and equal decisions). The noise bench is held against a 1 ps run, and the atten sweep's points a decade against 200.
     - ``python -m surpa.measure.timestep`` runs that ladder for every bench, and ``tests/test_timestep.py`` in ``make checks`` runs a cheap case of each bench at its own step against the reference at tt, on the netlists that sign-off simulates on each kit. The README (section Benches) gives the ladder's runs.
   * - DR-15
     - medium
     - The search's trials and its confirmation would never see a resistive offset, so a least-area point could fail only in sign-off.
     - The confirmation runs every binding row on the extracted netlist, the 40-sample Monte Carlo and the own RC offset check, and a miss moves to the next-best trial.
     - The confirmation runs ``signoff run --only spec``, the 40-sample offset row included, on the candidate's extracted netlist, and on SKY130 the own RC offset check (``confirm_trial`` in ``surpa/sizing/search.py``, with its cases in ``tests/test_search.py``). On SG13G2 the extracted netlist carries wire resistance itself.
   * - DR-16
     - medium
     - Extractor tests of one line, two lines, a via chain or a total capacitance read the same on a layout and its mirror image, so a handed SG13G2 extractor passes them.
     - A test extracts the comparator and its mirror image and requires equal element values under the mirror map and trip points within 0.05 mV.
     - ``tests/test_extract.py``: the comparator's flat copy and its mirror image extract to equal element values after the reduction, and (in ``make checks``) their trip points agree within 0.05 mV at Vicm 0.5 and 0.8 VDD. ``doc/extraction_sg13g2.md`` gives the figures.

Findings of the review of the reduced extraction
------------------------------------------------

After the first release's blocks landed, the plan was changed to reduce the network of the own SG13G2 extractor, so that every SG13G2 cell signs off on it within 40 minutes of CI on two cores. The same change set the conditions of the first release and outlined the next release, and a review of it found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-17
     - high
     - The resistor array's own netlist holds 3.36 fF against Magic's 7.07 fF (47.5%), because Magic counts the rppd bodies as wiring and the kit's rppd model holds them as well. ``signoff`` refuses the own netlist for holding less than half of Magic's capacitance, and a 'tool:' row is no out-of-reach row, so ``signoff run --release`` fails on it.
     - The own extractor stays the SG13G2 sign-off extractor. The refused item is listed as a 'tool:' row with both totals, the own run of the same benches stands in for it, and the row holds the release until ``signoff`` can judge the cell.
     - Both SG13G2 configurations name the own extractor's reduced netlist for every cell, the resistor array and the attenuator included. ``signoff/pending`` lists the refusal as the 'tool:' rows primitives_sg13g2:pex:resistor_array, with both totals, and primitives_sg13g2:spec:resarray_ratio. In their place ``make checks`` runs the row resarray_ratio on the own netlist at every corner of the specification (``python -m surpa.measure.standin``), and ``tests/test_standin.py`` covers that command.
   * - DR-18
     - high
     - latch_nmos_long reads 1.47 ns against 1.15 ns clean at ss_cold on SKY130, and 1.39 ns against 0.88 ns on SG13G2, inside the 1.5 ns limit. ``signoff`` lets an uncaught fault stand at a release only where the row it targets is out of reach, and the delay row is met, so no margin run can clear it.
     - The release waits on this fault, and the delay margins of three designs are recorded for that decision. The design is never slowed to catch the fault.
     - Partly covered. ``signoff/pending`` lists the fault on both kits with the signed-off design's figures. On SKY130 the fault is still not caught at commit df17822, with 1.47 ns at ss_cold against 1.15 ns clean (``signoff run signoff/strongarm_sky130.toml`` with ``--only faults`` and with ``--only spec``). The margins of three designs are not recorded yet.
   * - DR-19
     - high
     - Holding every bench at tt on the reduced netlist against the unreduced one in CI reruns what the reduction saves: the 40-sample offset (12 min 10 s on one core), the noise sweep (5 min 42 s on eight cores) and the attenuator (210 s a run), about 20 minutes on two cores.
     - CI compares the two netlists at one cheap point for each kind of figure. The full comparison of every bench runs outside CI whenever the extractor changes, and its record is committed.
     - Covered, the decision row on its cheap case. ``python -m surpa.measure.reduction`` in ``make checks`` holds the reduced netlist to the whole one within 0.5% and 0.02 mV on a delay run at ±1 mV, the trip point with no mismatch at 0.5 and 0.8 VDD, the bandwidth and gain of the attenuator's slowest step and one ``.noise`` density at the noise bench's bias, and ``tests/test_reduction.py`` covers its bounds and failures. Its ``--full RECORD`` runs every bench of both SG13G2 configurations on each netlist, and ``doc/reduction_sg13g2.md`` is its record at commit 2b7f6b6: 133 of 133 compared values lie within their bounds. The whole network's full atten_decide runs do not finish within signoff's 30 minutes a run, so the decision row is compared on that deck's cheap case of the time-step tests at its three corners, and the resistor array's row, which signoff refuses on both netlists, is not compared.
   * - DR-20
     - medium
     - Ties in connection count broken by piece number, which follows position, keep a different piece of a strap across the axis in the layout than in its mirror image. Giving a removed node's capacitance to its strongest neighbour puts 8.5 of a nine-piece chain's capacitance on one end, and the mirror image reverses it.
     - The kept nodes are chosen on the unreduced network by a rule that the mirror keeps (ports, device terminals, and nodes with more than eight resistor connections), and each removed node's capacitance is shared among its neighbours in proportion to their conductances. Eliminating a fixed set of nodes that way gives the same network in any order. A floating piece stays one node.
     - ``surpa/extract/reduce.py`` keeps the ports, the device terminals, every node with more than eight resistor connections and, in a region with more than eight kept nodes around it, the region's branch points. It shares each removed node's capacitance among the kept nodes in proportion to the odds of reaching each one, which is what sharing by conductance at each step gives, and drops the shares under 0.3 of the largest. ``tests/test_reduce.py`` covers a chain, a star, two elimination orders, a floating piece, a net of ports alone, parallel elements, the limits just past eight connections and 0.3, and garbled networks. ``tests/test_extract.py`` holds the reduced comparator to the whole one (terminal resistances and net-pair capacitance to 1e-9) and the reduced comparator and its mirror image to equal element values.
   * - DR-21
     - medium
     - ``surpa/extract/schematic.py`` accepts only the four MOS devices and rppd, and its layer stack has no MIM plate or its via, so the next release's cmim array, DAC and npn13G2 buffer would stop the extractor.
     - The extractor learns cmim and npn13G2, each with a hand-calculation test and its CI cost, before any SG13G2 cell with them is signed off.
     - Not covered. ``MODELS`` in ``surpa/extract/schematic.py`` holds the four MOS models and rppd alone, and no cell in the project uses cmim or npn13G2.

Cases of the second review
--------------------------

The second review worked from the plan and the specification alone. The cases below held for the plan. A further case, that ngspice's ``reset`` would redraw the mismatch at every bisection step, did not hold in this flow. ``tests/test_offset_bench.py`` bisects each mismatch sample of the schematic from two spans, so that the steps fall on different input differences, and requires the same trip point from both within 0.07 mV while the samples spread over more than 1 mV. At commit df17822 the test passes on both kits (``pytest -s tests/test_offset_bench.py -k mismatch_stays_fixed``). The two spans agree within 0.07 mV on every sample, and the samples spread over 2.8 mV on SKY130 and 3.8 mV on SG13G2.

1. **Delay could be timed on a pulse that both outputs make.** The plan timed the rising output's 50% crossing, which a common glitch of both outputs would satisfy. The delay bench times the winner's last rising crossing in the evaluation, and the vicm bench counts a decision as wrong when the loser passes 0.2 VDD. On the schematic of the first sizing the loser peaked at 0.053 V at tt and 0.115 V at ff_hot (``signoff sim signoff/strongarm_sky130.toml delay vicm --schematic`` at commit d55f8b6). After extraction the delay bench reads 0.11 V at tt and 0.19 V at ff_hot, against the 0.36 V limit (``signoff run`` at commit 9eff0bb).
2. **No bench made a decision after one of the opposite sign.** An incomplete reset favours a repeated answer. The vicm bench precedes each ±1 mV decision with a 50 mV decision of the other sign and counts errors on the ±1 mV decisions only. It reads 0 at every corner after extraction (``signoff run`` at commit 9eff0bb). The same schematic runs of the first sizing read 0 at every corner as well, so the case did not show at these sizes.
3. **The noise bench left out the reset switches' sampled noise.** With the clock high the switches are off, so their gm and noise are zero, yet they leave kT/C noise on the internal nodes when they open. The noise bench gives each reset switch a noise current of 4 k T times its node's reset conductance while the clock is low. It fails unless the sampled variance on node p lies within 20% of kT/C, which read 1.079 and 0.941 times kT/C on SKY130 and SG13G2 in ``.ci/run`` at commit f001b3c. ``tests/test_noise.py`` holds the same sources on an RC node and on the extracted comparator's node p to kT/C.
4. **The attenuator had no common mode.** A divider to vss scales the common mode with the signal and can turn the input pair off. The attenuator is differential. Each side is a ladder from its input to the port vcm, so the output common mode is vcm + ratio (vin_cm - vcm), which stays in 0.5 to 0.8 VDD at every step when vcm and the input common mode do. The bench ``benches/atten_decide.sp`` drives the comparator from the extracted attenuator and decides at ±1 mV referred to the comparator at every step. Its stretch row atten_decision runs at tt, ss_cold and ff_hot and reads no wrong decision there on SKY130 (``signoff sim signoff/strongarm_sky130.toml atten_decide --corner tt,ss_cold,ff_hot`` at commit df17822) and on SG13G2 (``signoff sim signoff/strongarm_sg13g2.toml atten_decide`` at commit 31131e3, on the own extractor's reduced netlists).
