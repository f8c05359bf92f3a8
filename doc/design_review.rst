Design review
=============

The plan was reviewed before the circuit was drawn, again when the DC-coupled first cut missed
its bands and pushing, and twice more as the AC-coupled core and its settling were planned. Each
finding is one row: the failing case, its severity, the fix, the test or run that covers it, and
where it stands now. Runs are named as in the design notes: ``sim BENCH CORNER`` is ``signoff sim
signoff/vco.toml BENCH --corner CORNER --samples 0`` on the drawn blocks, with ``--schematic``
where every block is simulated from its schematic, and "CI" is ``signoff run`` in ``.ci/run``.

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
     - Superseded by the AC-coupled core (DR16): the pairs no longer share the stack. Headroom at
       slow_cold closes at 1080 mV with 53 and 47 mV drops (``sim steady slow_cold --schematic``)
   * - DR2
     - Long pairs sized for slow start-up add 250 to 300 fF and pull the band down to 4 GHz.
     - high
     - Core capacitance counted first, varactor and bank sized into the rest, span of 44 fF
       checked with the fixed part
     - output at typical; bands at every corner; varactor span row
     - The core adds 97 fF (``sim core_share typical --schematic``). Bands met at every corner,
       see DR18
   * - DR3
     - Overlap under 20% at the slow corners with a 26 fF LSB and the oxide corner.
     - medium
     - LSB at most 0.6 of the averaged span
     - bands at every corner (band_overlap)
     - LSB 0.6 of the span; least overlap 31.5% at slow_hot on the schematic (``sim bands
       slow_hot --schematic``), drawn in the README
   * - DR4
     - Start-up checked at -40 C where the tank resistance is highest; the tank at 85 C and
       4.7 GHz is about 380 ohm.
     - high
     - Loop gain of 2.5 at both slow corners, current floor at slow_hot
     - the loop_gain bench at every corner; startup and swing_slow
     - Loop gain 2.33 at slow_cold and 1.47 at slow_hot on the schematic, under 2.5 and listed;
       start-up in 28 ns and 1219 mVpp at slow_hot (``sim startup slow_hot --schematic``, ``sim
       steady slow_hot --schematic``)
   * - DR5
     - 40 mV pseudo-resistance drops leave the typical current free to grow four to five times
       from slow.
     - medium
     - At least 150 mV on each pseudo-resistance at typical, typical current at most 1.8 mA
     - steady prints both drops at every corner; core_current
     - Replaced by DR17: the typical current is held by the replica gate bias, 2.08 mA on the
       schematic (``sim steady typical --schematic``)
   * - DR6
     - ct follows about 0.7 of a supply step; through a varactor biased from ct that alone gives
       about 315 MHz/V.
     - high
     - Varactor gates AC-coupled through cap_cmim and biased from VSS through rppd
     - pushing at typical
     - Built as planned, with the gate bias resized for DR22. 130 MHz/V at typical on the
       schematic (``sim pushing typical --schematic``), drawn in the README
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
     - Built as planned. The parameters come from the varactor alone, the bank alone and one
       whole-VCO run in code 3 at 1.0 V, and 19 of the 20 compared points are held out. Worst
       error 0.20% at slow_hot, every corner within 0.21% (``make curves``, drawn blocks)
   * - DR9
     - A bank fault drawn as one MSB unit cell passes every row.
     - medium
     - Fault swaps B1 and B0 at the bank instance, caught by model_frequency
     - its fault entry band_code_swap (``tests/faults/band_code_swap.patch``)
     - Built as planned and caught by model_frequency in the release run of
       ``signoff run signoff/vco.toml --release`` (see the datasheet)
   * - DR10
     - Half-width buffer devices with gates at the core NMOS gate voltage draw more than the
       budget.
     - medium
     - Buffer current at most the core current, divider swing checked at every corner
     - output prints buffer_ma at every corner; divider_swing
     - 13 um buffer devices: 0.75 mA against the core's 2.08 mA at typical, at least 637 mVpp at
       the divider (``sim output CORNER --schematic``)
   * - DR11
     - The CPU budget left out the model, the drawn blocks and the faults.
     - low
     - About 150 core-minutes
     - wall time printed by .ci/run
     - Over budget. The model bench takes 13 to 15 minutes a corner on one core and runs at
       every corner twice, once with its fault. ``signoff run signoff/vco.toml --release`` took
       273 core-minutes, 58.5 minutes on seven cores, half of it in the fault runs, which signoff
       gives three cores each. CI took 50 min 44 s on 8 cores, within the 120-minute limit, and
       would not fit it on 2 cores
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
     - Built. The core, varactor and bank carry layout and extracted keys in signoff/vco.toml and
       every whole-VCO bench simulates their extraction, built by ``make layout`` in the same CI
       run; a missing GDS or netlist fails the run
   * - DR14
     - The varactor span was checked on the bare device; with its coupling capacitors and
       averaged over the swing the tank sees about a third less.
     - high
     - Span checked on vco_varactor with its coupling capacitors, averaged over the swing, before
       the core was fixed
     - varactor_span row (``benches/varactor.sp``)
     - 64.2 fF on the schematic (``sim varactor typical --schematic``), and on the drawn block
       in its own configuration (signoff/vco_varactor.toml, CI)
   * - DR15
     - The core's capacitance moves with bias and swing, so the bands move by about 5% across the
       corners, not 2%.
     - high
     - The AC-coupled core (DR16)
     - bands at every corner
     - Bands met at every corner on the schematic, spread -1.7% to +2.1% (design notes); drawn in
       the README
   * - DR16
     - A DC-coupled core that starts at ss, 1.08 V, -40 C is 60% of the tank: bands move +4.6%
       and -3.8% across the corners and the pushing is 1002 MHz/V.
     - high
     - Pairs AC-coupled through cap_cmim, gates biased beyond ct by kit devices, devices about a
       quarter as wide, core share at most 100 fF
     - supply_pushing, band_low, band_high, startup at every corner; the pushing breakdown
     - Replica-biased AC-coupled pairs of 26 and 40 um; core share 97 fF, pushing 130 MHz/V,
       bands met at every corner on the schematic (design notes)
   * - DR17
     - The pseudo-resistances cannot drop under 60 mV at slow and 150 mV at typical, since their
       gate-source voltages add up to VDD.
     - high
     - The 150 mV target dropped; typical current held by the pairs' gate bias; the imbalance
       action shown with the real drop
     - core_current; amplitude_imbalance; the comparison with gates on a fixed voltage
     - Drops 53 and 47 mV at slow_cold, 39 and 46 mV at typical. Worst imbalance 0.276% with the
       gates on ct and 0.175% on a fixed 0.4825 V (``sim steady typical --samples 30
       --schematic``); the centre tap holds the common mode (design notes)
   * - DR18
     - With 250 fF fixed and a 208 fF varactor minimum the top band is 5.10 GHz once drawn.
     - high
     - Two sizing equations, span at least 54 fF, bank off state counted
     - bands at every corner; varactor_span
     - 64.2 fF span and a 38.5 fF LSB; 4.575 to 5.448 GHz at typical on the schematic, and the
       fixed capacitor cut by 68 fF for the drawn tank (design notes)
   * - DR19
     - Pushing over budget through the core, and a VDD divider bias makes it worse.
     - high
     - Boost that follows ct or a replica; budget 200 + 60 + 15 + 25 MHz/V
     - supply_pushing and its breakdown
     - Replica bias. Core about 95, varactor about 35, buffer about 15 MHz/V (design notes)
   * - DR20
     - Power-up stalls while the coupling capacitors hold the gates and ct rises.
     - high
     - Gate bias time constant at most 5 ns, bias node included
     - startup at every corner and the slow_cold set, from the supply edge with the coupling
       capacitors uncharged
     - Differential 4.0 ns at typical and 4.8 ns at slow_hot; common mode with the replica node
       6.3 and 8.1 ns, over the budget and listed. Start-up in 15 and 28 ns at the slow corners
       on the schematic, drawn in the README
   * - DR21
     - Boosted gates put more than the supply across the oxide at the fast corners.
     - high
     - Boost that holds or falls with the supply; project row oxide_peak at 1.32 V
     - oxide_peak at fast_cold and fast_hot (steady, code 3 at 1.0 V)
     - 1.248 V at fast_cold and 1.173 V at fast_hot on the schematic (``sim steady CORNER
       --schematic``), drawn in the README
   * - DR22
     - The pushing bench compared two states whose varactor gates had not settled (0.2 us).
     - high
     - Every bias node on the tank settles within 10 ns (core gates 5 ns), sized at slow_hot
     - supply_pushing; the time-constant table; the settle check
     - Varactor gates 7.5 ns at typical and 9.0 ns at slow_hot (3.39 kohm, 1.84 pF); core gates
       as DR20
   * - DR23
     - A check on the frequency alone cannot see the drift.
     - high
     - Each frequency script fails where the whole-period average across a gate bias resistor
       exceeds 2 mV, or where the halves of its window differ by more than 0.5 MHz
     - ``meas/settling.tcl``; cases bands_unsettled, bands_chirp, output_unsettled,
       pushing_unsettled_ground and others in tests/cases
     - The cases fail as they must; the worst settle figure is 0.43 mV and the worst drift
       0.05 MHz on the schematic (``sim bands slow_hot --schematic``)
   * - DR24
     - Settled, the rail-limited swing still gives most of the pushing.
     - medium
     - Swing printed at both supplies; a current-limited amplitude only where it costs no row
     - pushing prints swing_lo_mvpp and swing_hi_mvpp
     - 2007 and 2267 mVpp; the swing stays rail-limited at typical, since the replica current
       rises with the supply. The pushing meets its limit without it
   * - DR25
     - Runs started from a forced common mode cannot settle within the CPU budget.
     - high
     - Every frequency run starts from its own operating point with a differential seed only
     - the harness and the frequency decks; CI wall time
     - Built: a 400 uA, 100 ps current pulse between tp and tn; 60 ns runs with the window from
       52 ns
   * - DR26
     - An average over a part period reads the tank's ripple as a bias error.
     - high
     - Averages over whole periods between the frequency's own crossings
     - case pushing_fractional (a 0.4 V gate sine over a fractional cycle count), which passes
     - Passes; a plain mean over the same record reads more than 2 mV
   * - DR27
     - A raised varactor bias from a VDD divider adds more pushing than it removes.
     - medium
     - Varactor gates stay on VSS unless a supply-independent bias is shown
     - supply_pushing and its breakdown
     - Gates on VSS
   * - DR28
     - Time constants sized at typical miss at slow_hot.
     - medium
     - Every bias R C sized at slow_hot
     - the time-constant table in the design notes
     - Sized at slow_hot; the core gates' common mode misses, as DR20
