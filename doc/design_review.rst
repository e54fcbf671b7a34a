Design review
=============

The findings of the design review of the architecture, and the cases of a second review of the plan, with the test or run that covers each in SURPA. A finding whose part is not built yet says so and stands in ``signoff/pending``.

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
     - The core is drawn as mirror halves. Each mirror pair of nets that crosses the axis (p and q, xp and xq) runs on two tracks that swap at two crossovers placed as mirror images, with grounded shields on both sides of the tracks. The first drawing, with one crossover per latch pair, left 59 aF between p and q and 77 aF between xp and xq (``signoff extract`` at commit f0e49b2); tracks that faced another pair's crossover gave equal totals but a built-in offset between 1 and 2 mV, so every -1 mV decision went to outp (``signoff run`` and ``signoff sim delay`` at commit bd7ac4b). The shielded drawing leaves 0.4 aF and 1.9 aF (``make checks`` at commit 9eff0bb).
     - ``make checks`` (``surpa.measure.symmetry`` on the netlist of ``signoff extract``); the decision row at every corner. The stretch row offset_systematic reads -0.003 mV on SKY130 at every corner; on SG13G2 with the own extraction it misses at 0.8 VDD (0.36 mV at tt) and is listed. The search's 30 aF case waits for the optimiser (pending).
   * - DR-2
     - high
     - With the pair's ring deleted, the block's outer ring still encloses the pair, so a plain ring check passes.
     - The ring check must find the innermost closed ring around each pair enclosing only that pair and its dummies.
     - ``python -m surpa.checks.rings`` in ``make checks``, with the test case "block ring present, pair ring missing" in ``tests/test_rings.py``; the fault guard_ring_deleted of ``signoff/strongarm_sky130.toml``, which leaves the input pair's ring out and is caught by that check.
   * - DR-3
     - high
     - With only ``KLAYOUT_PATH`` set, SG13_dev is not registered.
     - The SG13G2 kit module imports ``sg13g2_pycell_lib`` itself.
     - ``surpa/kit/sg13g2.py`` puts the kit's two Python folders on the path and imports the library, and ``tests/test_kit_sg13g2.py`` fails when SG13_dev is missing (a subprocess without those folders must raise ``LibraryMissing``).
   * - DR-4
     - medium
     - ``signoff`` builds nothing, so a patch to generator code changes no built file.
     - Every fault has ``build = "make layout"``.
     - The faults checks of ``signoff/strongarm_sky130.toml`` and ``signoff/strongarm_sg13g2.toml``, whose ``make layout`` builds both kits and reruns the own SG13G2 extractor on every SG13G2 cell.
   * - DR-5
     - medium
     - An ideal clock source's net v*i is near zero, so the energy reads about 20% low.
     - The energy bench counts VDD times the charge the clock source delivers over each high phase.
     - ``tests/test_waveform.py`` holds VDD times that charge to C VDD\ :sup:`2` within 1% on a plain capacitor; the goal energy_numpy_error_pct holds the numpy figure within 1% of the ``.meas`` figure.
   * - DR-6
     - medium
     - Halving 0.5 um fingers goes under the kit's minimum width, and ngspice stops.
     - input_w_halved halves M1's finger count in both views.
     - The fault input_w_halved of both comparator configurations: two of M1's four fingers become dummies with their gates on vss, in the template and the layout, and spec:offset fails (|mean| + 3 sigma 100.4 mV on SKY130 and 111.0 mV on SG13G2, against 40 mV).
   * - DR-7
     - medium
     - A noise sweep off the trip point leaves one useful point, and a converged erf fit can be far off.
     - The sweep is centred by bisection, and the fit needs three points between P = 0.05 and 0.95 and a standard error under 10%.
     - ``benches/noise.py`` centres its nine points on the trip point that the offset deck bisects on the same netlist, and ``surpa.measure.erf_fit`` refuses a fit that does not converge, has fewer than three points between P = 0.05 and 0.95 or a standard error of sigma of 10% or more. ``tests/test_erf_fit.py`` holds synthetic counts of known sigma, the one-point sweep and garbled counts. In ``.ci/run`` at commit f001b3c the fit used 5 and 7 points on SKY130 and SG13G2, with standard errors of 4.0% and 3.8%.
   * - DR-8
     - high
     - The SKY130 mismatch model scales with each instance's size, so a plain A_VT fit underestimates small devices.
     - The fit covers a W by L grid for each device type, one device a finger. The schematic already has one instance a finger.
     - ``surpa/sizing/mismatch.py`` fits 800 single-finger samples at each point of a 4 by 4 grid of W and L for each device type (``designs/mismatch_<kit>.toml``), with a worst fit error of 3.2% on SKY130 and 5.7% on SG13G2. Its offset estimate of a small comparator lies within 0.6% (SKY130) and 3.3% (SG13G2) of 3 sigma of 40 Monte Carlo trip points, a test in ``make checks`` (``tests/test_mismatch.py``). A plain 3.356 mV um / sqrt(W L) would give 28 mV where the Monte Carlo gives 126 mV on SKY130.
   * - DR-9
     - high
     - The least-area trial sits on its estimated limits and fails a 40-sample run in most draws.
     - The search keeps its own tighter targets and confirms the chosen point after extraction.
     - ``surpa/sizing/search.py`` holds offset 32 mV, noise 1.05 mV, delay 1.2 ns at ss_cold (1.5 ns at 0.9 VDD), energy 220 fJ and no wrong decision, and ``python -m surpa.sizing.search confirm`` signs off the best trials on copies of the project until one meets every binding row and the low-supply targets. On SG13G2 trial 95 (232.7 um2) met every binding row but read 1.516 ns at 0.9 VDD after extraction, and trial 72 (235.2 um2) was confirmed and signed off (``designs/strongarm_sg13g2.confirm.md``). On SKY130 no trial of 100 met the targets, which ``signoff/pending`` lists.
   * - DR-10
     - medium
     - Small sizes meet delay at 1.8 V and miss it at 1.62 V, at ss and -40 °C.
     - Stretch rows check delay and decisions at 0.9 VDD at ss_cold, ss_hot and ff_hot.
     - The stretch rows delay_low_supply and decision_low_supply run in every sign-off; both miss at ss_cold with the present sizing and are listed in ``signoff/pending``.
   * - DR-11
     - medium
     - Model loading and the noise bench's single process would take CI past 60 minutes on two cores.
     - Bisection and sweeps stay inside one deck, noise points run in parallel, and CI is timed on two cores.
     - The CI times in the README: 45 min 2 s on two cores at commit f001b3c. The offset bench bisects inside one deck, with KLU, which makes the SG13G2 bisections on the own extractor's netlists 2.8 times faster at equal trip points. The noise bench runs its nine points as parallel ngspice processes, and its minutes are set per kit.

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
     - The RC offset follows the side of the layout, not its nets. With no mismatch at tt, the layout's trip point reads +0.279 and +2.568 mV at Vicm 0.5 and 0.8 VDD, its mirror image -0.270 and -2.486 mV (``python -m surpa.measure.rc_offset --time-step 2p`` at commit 7039c1b). With ``parasitics = "rc"`` on ``strongarm`` the decision row fails in 16 of 28 runs (``signoff run --only spec`` on a copy of commit 7039c1b).
     - Sign-off keeps Magic's capacitance extraction. The build writes the flat layout ``strongarm_rc`` and its mirror image ``strongarm_mirror``, which pass drc and lvs as cells of ``signoff/strongarm_sky130.toml`` and are extracted with resistance. An own check bisects their trip points and holds half the sum within ±0.3 mV at 0.5 and 0.8 VDD, printing half the difference.
     - ``make checks`` (``surpa.measure.rc_offset``): +0.005 and +0.041 mV, handedness 0.275 and 2.527 mV at commit 7039c1b. ``tests/test_rc_offset.py`` covers trip points in both orders, cases just past +0.3 and -0.3 mV, a missing or unreadable run, a bisection that never brackets, and a mirrored cell whose labels land on the mirrored shapes.
   * - DR-13
     - high
     - A resistance check of mirror nets passes the failing netlist, because the offset comes from where the extractor hangs capacitance along the resistor network.
     - The check measures the trip point itself. No resistance comparison or layout XOR stands in for it.
     - As DR-12.
   * - DR-14
     - high
     - RC on every bench and a 2 ps step would take CI on two cores far past its budget.
     - The signed-off benches run on the capacitance extraction, and resistance enters only the four bisections of the own check. Each bench's largest time step is the deck parameter ``tstep``, set to the coarsest of 5, 10, 20 and 50 ps that keeps its figures within 1% of a 2 ps run (0.05 mV for a trip point, and equal decisions): 10 ps for delay, vicm and trip, 20 ps for energy.
     - ``tests/test_timestep.py`` in ``make checks``, on the extracted netlists at tt; the ladder ``python -m surpa.measure.timestep`` at commit 7039c1b; the two-core CI time in the README.
   * - DR-15
     - medium
     - The search's trials and its confirmation would never see a resistive offset, so a least-area point could fail only in sign-off.
     - The confirmation runs every binding row on the extracted netlist, the 40-sample Monte Carlo and the own RC offset check, and a miss moves to the next-best trial.
     - The confirmation runs ``signoff run`` with every binding row, the 40-sample offset row included, on the candidate's extracted netlist, and on SKY130 the own RC offset check (``confirm_trial`` in ``surpa/sizing/search.py``, with its cases in ``tests/test_search.py``). On SG13G2 the extracted netlist carries wire resistance itself.
   * - DR-16
     - medium
     - Extractor tests of one line, two lines, a via chain or a total capacitance read the same on a layout and its mirror image, so a handed SG13G2 extractor passes them.
     - A test extracts the comparator and its mirror image and requires equal element values under the mirror map and trip points within 0.05 mV.
     - ``tests/test_extract.py``: the comparator's flat copy and its mirror image extract to equal element values, and (in ``make checks``) their trip points agree within 0.05 mV at Vicm 0.5 and 0.8 VDD; they read +0.096 and +0.362 mV on both (``doc/extraction_sg13g2.md``).

Cases of the second review
--------------------------

The second review worked from the plan and the specification alone. The cases below held for the plan. A further case, that ngspice's ``reset`` would redraw the mismatch at every bisection step, did not hold in this flow: in one ``signoff sim --samples 2`` run of a probe deck on the schematic, the threshold of one input finger read 0.695029 V before ``alterparam`` and ``reset`` and 0.695044 V after them (the bias had moved), against 0.670663 V in the other sample.

1. **Delay could be timed on a pulse that both outputs make.** The plan timed the rising output's 50% crossing, which a common glitch of both outputs would satisfy. The delay bench times the winner's last rising crossing in the evaluation, and the vicm bench counts a decision as wrong when the loser passes 0.2 VDD. On the schematic of the first sizing (``signoff sim --schematic``) the loser peaked at 0.053 V at tt and 0.115 V at ff_hot; after extraction the delay bench reads 0.11 V at tt and 0.19 V at ff_hot, against the 0.36 V limit (``signoff run`` at commit 9eff0bb).
2. **No bench made a decision after one of the opposite sign.** An incomplete reset favours a repeated answer. The vicm bench precedes each ±1 mV decision with a 50 mV decision of the other sign and counts errors on the ±1 mV decisions only. It reads 0 at every corner after extraction (``signoff run`` at commit 9eff0bb); the schematic runs of the first sizing read 0 as well, so the case did not show at these sizes.
3. **The noise bench left out the reset switches' sampled noise.** With the clock high the switches are off, so their gm and noise are zero, yet they leave kT/C noise on the internal nodes when they open. The noise bench gives each reset switch a noise current of 4 k T times its node's reset conductance while the clock is low. It fails unless the sampled variance on node p lies within 20% of kT/C, which read 1.079 and 0.941 times kT/C on SKY130 and SG13G2 in ``.ci/run`` at commit f001b3c. ``tests/test_noise.py`` holds the same sources on an RC node and on the extracted comparator's node p to kT/C.
4. **The attenuator had no common mode.** A divider to vss scales the common mode with the signal and can turn the input pair off. The attenuator is not built yet; its pending row says that it is differential, returned to a common-mode port or across the inputs, and that a bench of attenuator and comparator decides at every step.
