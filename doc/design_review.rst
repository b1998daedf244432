Design review
=============

The design review raised findings R1 to R9 on the plan, R10 to R14 on the landed SKY130 cell and R15 to R20 on the cell of both kits at 06bc869; R21 is the recharge fault of issue 26. The first two tables below give each finding with the severity the review gave it, what we changed in the cell, and the row, test or run that keeps it. Where the cover comes with a later issue, the table says so and names the item that stays open in ``signoff/pending``. The third table holds the cases of the second review of the plan, each with what was run and what it showed, and the row or test that now keeps it.

Findings R1 to R14
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Finding
     - Failing case
     - Severity
     - Fix in the cell
     - Covered by
   * - R1
     - With VEX above VDDH (VEX = 3.3 V), a quench switch to VDDH leaves the SPAD above breakdown, so the avalanche runs through the hold and the pixel fires again without a photon.
     - high
     - The quench path is a stack of a thick PMOS from VDDH in series with a thick NMOS whose gate is at VDDH.
     - Photon bench at VEX = 3.3 V (rows ``recharge``, ``dead_time`` and ``quench_holds``), and since R10 the hold bench rows ``hold_anode_droop`` and ``hold_late_charge``.
   * - R2
     - At ss_cold with VEX = 1.0 V the anode stops just above the detector threshold, and the detector of the plan was too weak to meet the delay limit.
     - high
     - The detector is AC coupled and restored to the level of a replica biased from IBIAS.
     - Row ``delay`` at every corner after extraction, and ``delay_mismatch`` (40 samples at ss_cold, VEX = 1.0 V).
   * - R3
     - After a supply ramp, or after a photon during the recharge, no recharge pulse follows and the cell stays with DET low.
     - high
     - Re-arming is a level condition. The hold timer runs while DET is low, and each expiry fires a recharge pulse.
     - Start-up bench rows, the static bench row ``static_out_low``, and the re-arm bench with photons during the recharge (``rearm_edges`` and ``rearm_delay``).
   * - R4
     - The first lock set SG13G2 VDDH above the thick devices' maximum voltage at the ff corners.
     - medium
     - SG13G2 VDDH is 2.7 to 3.3 V in the locked corners, and the kit map holds each kit's maxima.
     - Own rows ``stress_thick_*`` and ``stress_core_*`` on the photon, hold, re-arm and start-up benches of both kits (``doc/stress_notes.md``). At their first landing the core rows are missed on both kits (the shifter's inner nodes go beyond the core supply), the SKY130 start-up thick row is missed by the bench's integration in its 1 ms ramps, and on SG13G2 the thick rows are missed by switching edges on a 3.3 V VDDH; each stands in ``signoff/pending`` with its figure.
   * - R5
     - The recharge criterion could be read as a level near VSS or a level near VEX, and the second reading lets a slow recharge pass.
     - medium
     - The photon bench alone defines it. ANODE is recharged once it stays within 0.02·VEX of its armed level, VSS, on both sides: the recharge time runs from ``hold_end`` to the last moment before the next photon at which ANODE is outside that band, and an anode outside it at the end of the run gives no value.
     - Row ``recharge`` and the fault ``recharge_narrowed``. The numpy second reader is not built yet (``unbuilt:check:second_reader``).
   * - R6
     - The locked shifter Monte Carlo row runs at minimum VDDL, the easy end, so a pull-down pair that fails only at maximum VDDL would pass.
     - medium
     - The sizing script sizes the shifter pull-downs at the corner of maximum VDDL.
     - Not covered yet. The shifter bench and its rows come with the shifter and jitter issue, and ``sky130:spec:shifter_mc`` stands in ``signoff/pending``.
   * - R7
     - Near the anode plateau the delay depends steeply on the anode level, so input noise gives far more jitter than the plan estimated.
     - medium
     - The detector trips on the rising anode, as for R2.
     - Not covered yet. The jitter bench comes with the shifter and jitter issue, and ``sky130:spec:jitter`` stands in ``signoff/pending``.
   * - R8
     - Two switched capacitors cannot give hold settings that double at each step, and the hold spreads further over the corners than the plan assumed.
     - low
     - HOLD[1:0] add 0, 1, 3 and 7 units in the sizing script.
     - Rows ``dead_time`` and the stretch rows ``dead_time_hold1`` to ``dead_time_hold3``. The Verilog model and its comparison with SPICE are not built (``unbuilt:view:verilog``).
   * - R9
     - Separate benches for each figure would spend most of the CI time loading the SKY130 models.
     - low
     - The photon bench loops over the hold settings with alterparam in one run, so delay, dead time and recharge share its runs.
     - The CI time table in the README, which gives each bench's run count and time.
   * - R10
     - Through the hold the anode keeper drains the quenched anode, so at high VEX the SPAD is above breakdown again before the hold ends.
     - high
     - The anode keeper is cut while the pixel is detected, by a switch gated by the pass-switch enable. A dummy on ANODE, switched opposite to the pass switch, keeps the pass switch's gate charge from pulling the quenched anode down.
     - Hold bench rows ``hold_anode_droop`` and ``hold_late_charge``.
   * - R11
     - The floating detector gate leaks away in long dark periods at the hot corners, so the delay grows with the time since the last event.
     - high
     - Fixed in the detector issue. A follower matched to a replica biased from IBIAS holds ``det_g``.
     - Dark bench row ``dark_delay`` (photon after 1 ms of dark).
   * - R12
     - After a slow supply ramp the detector is left unzeroed, so the first photon comes late or is missed, and OUT can float high.
     - high
     - A supply-good gate holds OUT low until VDDH is at about 60 % of its final value.
     - Start-up bench rows ``startup_out_low``, ``startup_first_delay``, ``startup_next_delay`` and ``startup_ready``.
   * - R13
     - The recharge switch stays on after the anode is recharged, so a photon in that window is held in avalanche, and OUT falls before the detector is ready.
     - high
     - The recharge latch resets once the pass switch is back on and the coupling node's ground switch is off, which follows the anode's fall below the detector threshold. OUT can fall only a short delay after the pulse has ended, so a photon at the end of the pulse is detected first, and the dead time ends when OUT falls.
     - Re-arm bench rows ``rearm_edges`` and ``rearm_delay``, and the photon bench rows ``dead_time`` and ``second_photon``. Row ``rearm_gap_edges`` holds a photon halfway from the end of the pulse to OUT falling.
   * - R14
     - On SG13G2 the thick cascode and enable with their gates on VDDL conduct too little at the slow cold corner.
     - medium
     - The detector cascode's gate is on VDDH on both kits. A follower pair (``Mlsu``, ``Mlsu2``) resets the shifter once the pixel is re-armed, because with the cascode on VDDH a photon during a late VDDL ramp is detected, and the release delay's capacitor is 8/2. The SG13G2 cell is sized by the same script at its rated lengths, with 4 um fingers and the coupling capacitor in one-finger pieces for LU.d.
     - SG13G2 rows ``delay`` (1.759 ns at ss_hot before the change, met after it), ``dead_time``, ``recharge``, ``static_current`` and the own rows of the photon, static, mismatch, dark, hold and re-arm benches, met at every corner after extraction. The SG13G2 start-up rows stand in ``signoff/pending`` (the bench does not converge at every corner, and OUT rises in the ramps with VDDL first). SKY130 was signed off again with every row met today still met.


Findings R15 to R21
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - The static bench at ff_hot with 40 mismatch samples: 6 samples above 2 uA on the extracted SKY130 cell, worst 2.40 uA.
     - high
     - The benches' row mirror is a wide-swing cascoded thick PMOS mirror of 4/8 devices, so IBIAS gets 0.250 uA at every corner of both kits (the plain 2/2 mirror gave 0.307 uA at ff_hot). The follower and sink of the restore are twice as wide as at first (0.8/2 and 3.2 um), which narrows the spread of ``det_g``'s rest level. The sizing script's hand figure of the armed current (0.675 uA with the row's two branches) is 1.5 times below ngspice (1.020 uA at tt on SKY130, in the sign-off run of the README's results); it waits for the detector rework of R17.
     - Own row ``static_mismatch`` (40 samples at ff_hot, VEX = 1.0 V) on both kits; ``tests/test_benches.py`` holds the mirror's connections. No test holds the hand figure yet.
   * - R16
     - With the photon bench's 20 ns ramp and no photon, OUT goes to the full VDDL for 5 to 8 ns after the supplies are up.
     - high
     - The power-on design of issue 19.
     - The start-up rows with 20 ns and 100 ns ramps, from issue 19; ``sky130:spec:startup*`` and ``sg13g2:spec:startup*`` stay in ``signoff/pending`` until then.
   * - R17
     - A train of photons each soon after re-arm walks ``det_g`` up and shortens the delay; random arrivals spread it by 14 to 20 ps rms.
     - high
     - Not fixed yet. The count-rate bench measures it on both kits. On SG13G2 ``vref`` is decoupled to VDDH by 200 fF, which keeps the spread inside its limit there.
     - Own rows ``rate_walk``, ``rate_spread`` and ``rate_armed`` of the ``rate`` bench; the first two stand in ``signoff/pending`` with their figures.
   * - R18
     - HOLD switched from 00 to 11 during a hold-off gives a hold shorter than either setting's.
     - low
     - Issue 19: deselected timer capacitor nodes held at VSS, or HOLD sampled while armed.
     - Row ``hold_change`` of the hold bench, from issue 19.
   * - R19
     - The stress misses have other causes than ``signoff/pending`` stated: the ``ls_b`` dip after each photon, floating latch stack nodes, the pass switch's gate following the anode, and a step artefact in the 1 ms start-up runs.
     - medium
     - Issue 21.
     - The stress rows of both kits, from issue 21; ``signoff/pending`` keeps them open until then.
   * - R20
     - On SG13G2, 3 of 5 start-up runs stop with a time-step error, and the supply-good gate opens at 34 to 37 % of VDDH.
     - high
     - The power-on design of issue 19, shared with R16.
     - The SG13G2 start-up rows, from issue 19.
   * - R21
     - The recharge switch's turn-off left ANODE 40 mV below VSS at VEX = 1.0 V.
     - high
     - A dummy on ``rch_b``, half the pass dummy off at the pulse's start, no wire beside ANODE.
     - Row ``recharge``, read on both sides.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 34 30 18

   * - Case
     - What held for the plan
     - Fix in the cell
     - Kept by
   * - 1. Quench stack gated by DET
     - With the stack PMOS on DET, the stack stays on until DET rises, and DET rises only after ANODE has fallen below the detector threshold, so the recharge switch starts against a fully-on stack. We ran our own schematic with only that gate changed back to DET (scratch ngspice probe, SKY130 ss_cold, VEX = 1.0 V, HOLD = 00, 50 fF on OUT). The stack's middle node sat at VDDH when the recharge pulse rose, so the stack was on. The switch still won at nominal sizes (2.30 ns from hold end to ANODE at 0.02 VEX against 2.14 ns with the fix), but only by its width ratio. The extra gate on DET also slowed the photon to OUT from 1.33 ns to 2.60 ns.
     - The stack PMOS has its own gate ``qb``, a NAND of ``hitq`` (a copy of ``hit`` on its own inverter), the inverted timing node and the inverted recharge pulse, so it turns off at hold end. The recharge latch is set by ``hold_end`` and ``qb`` together, so the pulse starts only once ``qb`` is high.
     - project row ``break_before_make`` (``photon.t_bbm_ns`` at least 0.05 ns) and ``quench_holds`` in ``signoff/sky130.toml``
   * - 2. Thick devices too short for the SG13G2 gate rating
     - The plan gives the 3.3 V gate-source rating only for L of at least 0.6 um (NMOS) and 0.5 um (PMOS), and nothing stopped a shorter device.
     - Both kit maps hold ``l_min_rated`` for the thick devices. The sizing script uses it as the length of every minimum-length thick device and fails on any thick device shorter than it.
     - ``tests/test_sizing.py``, and the row ``stress_thick_length``, which counts the extracted thick devices shorter than ``l_min_rated``.
   * - 3. No row holds the delay under mismatch
     - The only Monte Carlo row read ``shifter.switched``, which is 1 however late OUT rises.
     - A mismatch bench fires one photon and prints ``t_out_ns`` and ``detected`` for each sample.
     - project rows ``delay_mismatch`` and ``detect_mismatch`` (40 samples at ss_cold, VEX = 1.0 V) in ``signoff/sky130.toml``. SG13G2 gets the same rows with its own cell.
   * - 4. OUT has no stated load
     - No bench or budget gave OUT a load, so the delay row could pass unloaded.
     - OUT carries at most 50 fF. The port table in the README states it, every bench puts 50 fF on OUT, and the sizing script sizes the output inverter for it.
     - ``tests/test_benches.py`` (the load in every deck). The datasheet and the Verilog model, which will state it too, are not built yet.

Review of the work items
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Finding
     - What we did
     - Kept by
   * - Rows met today had no open row in the lock, so a rework that misses one cannot land.
     - Every row met at the detector issue stayed met through the hold-off issue (README results table).
     - ``signoff run`` in CI, which fails a met row that is missed.
   * - The start-up bench had no bound on when the pixel arms.
     - A ready time of 5 us is stated, with the cathode biased through the ramp and a photon during the ramp.
     - Row ``startup_ready`` (at most 50 us) and the other start-up rows.
   * - A late photon at the stand-in's release point sits inside the stand-in's own switching band.
     - The hold rows judge the anode's droop and the late photon's charge.
     - Rows ``hold_anode_droop`` and ``hold_late_charge``.
   * - The ring rule would have failed ringless primitive instances, and the ring fault could not fail anything on SG13G2.
     - Every instance with a thick device (array, pair, mirror, double ring, tub) is drawn inside a double ring from the ring generator, which the front end uses too. The rule starts from the thick gates and accepts a tub's inner ring inside the double ring.
     - ``make rings`` on every built cell of both kits in CI, ``tests/test_ring_rule.py``, and the fault ``ring_segment_deleted`` of both configurations, caught by the rule.
   * - No issue built the stress check, and the SG13G2 rating equals VDDH at ff.
     - The stress check judges every time point of the photon, hold, re-arm and start-up runs against the continuous maximum, because the SG13G2 documents state no allowance for transients (``doc/stress_notes.md``).
     - Rows ``stress_*`` in both configurations and ``tests/test_stress.py``; the misses of the first landing stand in ``signoff/pending``.
   * - The CI budget left about 12 minutes above the measured 48, and a count-rate bench would need far more on SG13G2.
     - The benches take longer steps where nothing is measured, cut the photon windows that no figure reads, and sweep the stress probes in numpy (``doc/bench_cost.md``). The benches that existed at 06bc869 now take 59 % of their run time there, not the half that was asked for.
     - The README's time table, measured side by side with 06bc869, and ``tauquench.benches.profile``.
   * - Sequencing probes in one run needs the cell to return to the same state between them.
     - We fired the photon bench's hold settings in one run and compared them with the separate runs: the last came 4 ps late, because the supply-good gate's ``okref`` still settles after 2 us (R16), and 1 to 2 ps early with 1 us between photons (R17). The benches still run each photon from zero.
     - ``doc/bench_cost.md``; sequencing waits for the repairs of R16 and R17.
