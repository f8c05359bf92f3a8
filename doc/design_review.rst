Design review
=============

The plan was reviewed before the circuit was drawn, and again later by reading the plan against
the specification. Each finding is one row: the failing case, its severity, the fix, the test or
run that covers it, and where it stands in the schematic first cut. Results name their runs as in
the design notes (``sim BENCH CORNER`` is ``signoff sim signoff/vco.toml BENCH --corner CORNER
--samples 0``).

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 23 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - DR1
     - The headroom table used 10 um thresholds. At 0.13 um and ss, -40 C a Vgs plus Vsg of about
       1.18 V is needed against 1.00 V left.
     - high
     - Lengths from a sweep at ss, -40 C; pairs in weak or moderate inversion, start-up carried by
       width
     - ``benches/characterise/mos_sweep.sp``; startup and steady at both slow corners
     - NMOS 0.25 um, PMOS 0.13 um. The stack closes at 1081 mV with 31 and 30 mV drops (``sim
       steady slow_cold``); start-up in 6.6 ns at slow_cold and 6.8 ns at slow_hot
   * - DR2
     - Long pairs sized for slow start-up add 250 to 300 fF and pull the band down to 4 GHz.
     - high
     - Core capacitance counted first, varactor and bank sized into the rest, span of 44 fF
       checked with the fixed part
     - output at typical; bands at every corner; varactor span row
     - Fixed part 312 to 326 fF, over the 270 fF budget; a 52 fF span and a 30 fF LSB cover
       4.654 to 5.309 GHz at typical (``sim bands typical``). The corners miss, see DR12
   * - DR3
     - Overlap under 20% at the slow corners with a 26 fF LSB and the oxide corner.
     - medium
     - LSB at most 0.6 of the averaged span
     - bands at every corner (band_overlap)
     - LSB 0.58 of the span; least overlap 31.5% at slow_hot (``sim bands slow_hot``)
   * - DR4
     - Start-up checked at -40 C where the tank resistance is highest; the tank at 85 C and
       4.7 GHz is about 380 ohm.
     - high
     - Loop gain of 2.5 at both slow corners, current floor at slow_hot
     - startup prints loop_gain beside t90 at every corner; swing_slow
     - Loop gain 2.31 at slow_cold and 1.78 at slow_hot, under 2.5; the oscillator still starts
       in 7 ns and holds 1.36 Vpp at slow_hot (``sim steady slow_hot``)
   * - DR5
     - 40 mV pseudo-resistance drops leave the typical current free to grow four to five times
       from slow.
     - medium
     - At least 150 mV on each pseudo-resistance at typical, typical current at most 1.8 mA
     - steady prints both drops at every corner; core_current
     - 78 mV at typical and 1.92 mA. A larger drop costs the slow start-up margin (table in the
       design notes); pending
   * - DR6
     - ct follows about 0.7 of a supply step; through a varactor biased from ct that alone gives
       about 315 MHz/V.
     - high
     - Varactor gates AC-coupled through cap_cmim and biased from VSS through rppd
     - pushing at typical
     - Built as planned. Pushing is 1002 MHz/V at typical (``sim pushing typical``), mostly from
       the core's swing-dependent capacitance; pending
   * - DR7
     - A sample settling with a 43 ns time constant still moves 1.8% in a short final window.
     - medium
     - 300 ns run, final amplitude and the 1% check over 250 to 300 ns
     - known-answer cases startup_slow and startup_squegging in tests/cases
     - Both cases pass (``tclsh tests/run_tests.tcl``)
   * - DR8
     - The model bench had no transistor result at its held-out points.
     - high
     - Parameters from block runs, compared with whole-VCO runs in every code at five tuning
       voltages
     - model bench, model_frequency row
     - Not built; pending
   * - DR9
     - A bank fault drawn as one MSB unit cell passes every row.
     - medium
     - Fault swaps B1 and B0 at the bank instance, caught by model_frequency
     - its fault entry, with the model
     - Not built; pending
   * - DR10
     - Half-width buffer devices with gates at the core NMOS gate voltage draw more than the
       budget.
     - medium
     - Buffer current at most the core current, divider swing checked at every corner
     - output prints buffer_ma at every corner; divider_swing
     - 1.64 mA against 1.92 mA at typical after source degeneration; 920 mVpp at the divider at
       slow_hot
   * - DR11
     - The CPU budget left out the model, the drawn blocks and the faults.
     - low
     - About 150 core-minutes
     - wall time printed by .ci/run
     - See the README
   * - DR12
     - A mismatch sample that never starts, or settles at 50 mVpp, passes the start-up row on its
       t90 alone.
     - high
     - The start-up measurement fails below a 600 mVpp final swing at every corner
     - startup_final_swing and startup_final_swing_mismatch rows; cases startup_seed,
       startup_flat and startup_small
     - Fixed in ``meas/startup.tcl``; the cases fail as they must
   * - DR13
     - The binding rows are planned on schematic blocks, so layout capacitance (25 fF would move
       the top band from 5.31 to 5.17 GHz) is never seen by the whole-VCO rows.
     - high
     - Every binding whole-VCO bench runs the extracted core, varactor and bank, built in the same
       CI run, and fails when one is missing
     - the layout key in each drawn block's cell entry of signoff/vco.toml
     - Not built: no block is drawn yet; pending
   * - DR14
     - The varactor span was checked on the bare device; with its coupling capacitors and
       averaged over the swing the tank sees about a third less.
     - high
     - Span checked on vco_varactor with its coupling capacitors, averaged over the swing, before
       the core was fixed
     - varactor_span row (``benches/varactor.sp``)
     - 61 fF bare, 51.9 fF as the tank sees it at 1.2 Vpp (``sim varactor typical``)
   * - DR15
     - The core's capacitance moves with bias and swing, so the bands move by about 5% across the
       corners, not 2%.
     - high
     - Not fixed yet: the core's share of the tank must fall
     - bands at every corner
     - band_low missed at both slow corners, band_high at both fast corners; pending
