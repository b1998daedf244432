Design review
=============

The table of the first review's findings R1 to R9 comes with the detector study and is still listed as open in ``signoff/pending``. This page holds the cases of the second review of the plan, each with what was run and what it showed, and the row or test that now keeps it.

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
     - The stack PMOS has its own gate ``qb``, a NAND of ``hit``, the inverted timing node and the inverted recharge pulse, so it turns off at hold end. The recharge latch is set by ``hold_end`` and ``qb`` together, so the pulse starts only once ``qb`` is high.
     - project row ``break_before_make`` (``photon.t_bbm_ns`` at least 0.05 ns) and ``quench_holds`` in ``signoff/sky130.toml``
   * - 2. Thick devices too short for the SG13G2 gate rating
     - The plan gives the 3.3 V gate-source rating only for L of at least 0.6 um (NMOS) and 0.5 um (PMOS), and nothing stopped a shorter device.
     - Both kit maps hold ``l_min_rated`` for the thick devices. The sizing script uses it as the length of every minimum-length thick device and fails on any thick device shorter than it.
     - ``tests/test_sizing.py``. The stress check, which must fail the same devices, comes with the stress bench and is listed in ``signoff/pending``.
   * - 3. No row holds the delay under mismatch
     - The only Monte Carlo row read ``shifter.switched``, which is 1 however late OUT rises.
     - A mismatch bench fires one photon and prints ``t_out_ns`` and ``detected`` for each sample.
     - project rows ``delay_mismatch`` and ``detect_mismatch`` (40 samples at ss_cold, VEX = 1.0 V) in ``signoff/sky130.toml``. SG13G2 gets the same rows with its own cell.
   * - 4. OUT has no stated load
     - No bench or budget gave OUT a load, so the delay row could pass unloaded.
     - OUT carries at most 50 fF. The port table in the README states it, every bench puts 50 fF on OUT, and the sizing script sizes the output inverter for it.
     - ``tests/test_benches.py`` (the load in every deck). The datasheet and the Verilog model, which will state it too, are not built yet.
