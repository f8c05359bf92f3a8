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

The drawn macro was then reviewed as a whole: every netlist, layout script, bench, measurement
script, configuration, the model with its testbench, and the documents, with scratch runs of what
they pointed at. Its findings are DR29 to DR37. The plan's changes for them were read once more,
with only the specification and the plan, and DR41 came from that reading. DR36 concerns the
shared bias and stands open in ``signoff/pending`` until that bias is built.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 23 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - DR29
     - The bank's off switches carried 1.85 V gate-to-drain at fast_cold, code 3 at 1.0 V: the off
       plates sat at VDD through 51 kohm and followed 76% of the tank swing against a gate at
       0 V. The oxide row listed core devices only and read 1.218 V.
     - high
     - Off plates biased from ct, on plates held near VSS, switch gates held inside the rails,
       bank redrawn with its nets labelled; the oxide row lists every sg13_lv device of the macro
     - oxide_peak at fast_cold and fast_hot (stress bench: supply edge, code 3 at 1.0 V, a change
       to code 0 and back)
     - Met: 1.318 V at fast_cold and 1.317 V at fast_hot, the bank's figure being its pass PMOS and
       inverters with the gate on one rail and the body on the other; the off switches carry 1.07
       to 1.13 V (``sim stress fast_cold`` and ``sim stress fast_hot``)
   * - DR30
     - At slow silicon, 1.32 V and -40 C the core's worst device read 1.334 to 1.351 V over
       30 samples, where the replica bias is largest.
     - high
     - A second oxide row at slow_cold with the supplies at 1.32 V and 30 samples, start-up
       included; core coupling cut from 340 to 220 fF, so the gates take 0.77 of the swing
     - oxide_peak_slow_mismatch
     - Met: 1.318 V in every sample of 30 at slow_cold with the supplies at 1.32 V, the core's
       worst 1.262 to 1.281 V (CI, oxide_peak_slow_mismatch)
   * - DR31
     - The steady bench had no settle check, and no bench read the bank's plates.
     - high
     - The steady bench runs the settle check of the frequency benches; the plates and their
       plate_bias nodes join the AC-coupled nodes of every frequency and steady bench
     - swing_slow, core_current, amplitude_imbalance; cases steady_drifting_plate,
       bands_drifting_plate and steady_unsettled, which must fail
     - The three cases fail as they must (``tclsh tests/run_tests.tcl``, 106 passed); the
       drawn bands at typical settle to 0.13 mV with the plates read (``sim bands typical``)
   * - DR32
     - The model was held to its frequency alone: start-up 11 ns against 33 ns at slow_hot in
       code 0, current up to 10% low, no start-up delay after an unknown band code, and a doubled
       slope or time constant left CI green.
     - high
     - Current, amplitude and start-up rows; growth rate from the tank at each setting; start-up
       timed from the loop-gain supply level and a known code, with the bank's own code delay;
       swing gain fitted in code 3 and code 0; known-answer tests on flat tables and on a
       synthetic envelope
     - model_current, model_amplitude and model_startup at every corner; tests/model
     - Met at every corner: current within 3.14%, swing within 6.15% and start-up within 88% of
       its tolerance (slow_cold), frequency within 0.198% (CI); a doubled slope or time constant
       fails ``fit_test.tcl`` or the testbench's known answers on a scratch copy
   * - DR33
     - Known misses were matched by name, so a listed case hid any failure of its check, and the
       cases used an 8 to 12 ps grid against the benches' 2 ps.
     - medium
     - Cases on the benches' own step with only the columns each script reads; a listed miss
       names the failure it must show; the start-up script reads the supply edge from its record
     - ``tests/run_tests.tcl``; cases startup_late_edge and startup_no_edge
     - Cases 4.5 MB against 15.2 MB, on a 2 ps step; no case is listed as a known miss, because the
       seven that were listed pass on the benches' own step (``tclsh tests/run_tests.tcl``)
   * - DR34
     - The varactor's Metal2 gate buses (0.8 um, 156 um a half) left about 5.7 ohm in series
       with each half's gates, which no run saw.
     - medium
     - Buses strapped on Metal2 and Metal3, 1.6 um wide, 1.4 ohm effective, about 1% of the tank
       loss; the remainder is left out of the capacitance-only extraction
     - ``signoff run signoff/vco_varactor.toml`` (LVS); startup and loop_gain at slow_hot
     - Loop gain 1.252 before and 1.239 after at slow_hot (``sim loop_gain slow_hot``), since the
       extraction sees the strap's capacitance but not the resistance it removes. The drawn tank loss that the buses add fell from about 4% to about 1%
   * - DR35
     - CI took 53 minutes on 8 cores, half of it the model fault rerunning the whole model bench
       at five corners.
     - medium
     - The model bench stops at its first point over the limit and runs a code-1 point first; the
       Verilator build moves to ``make curves``; the wire-load fault aims at oscillates_typical
     - the wall time that ``.ci/run`` prints
     - 58 min 44 s on 8 cores in the clean-clone run (218 passed), over the 30-minute aim; the
       sign-off runs now start before the test scripts and run beside them, and the miss is
       listed in ``signoff/pending``
   * - DR36
     - The pseudo-resistances save 19% of the core current at typical against 52% published,
       and the current follows the rails.
     - medium
     - A shared constant-gm reference that feeds the replicas as currents
     - core current and pushing budget rows of the shared bias
     - Open: listed in ``signoff/pending`` for the shared bias
   * - DR37
     - The schematic ran about 8% high and missed oscillates_typical and band_low, because the
       fixed capacitor was cut for the drawn blocks.
     - medium
     - ``make schematic`` adds the drawn blocks' tank wiring as an estimated load through the
       ``tank_wiring`` include, which the drawn runs leave at zero
     - ``make schematic`` against the drawn output and bands
     - Met at typical: with 126 fF on each tank node the schematic's bands are 4.578 to 5.401 GHz
       against the drawn 4.612 to 5.359 GHz, from 0.72% low to 0.78% high (``sim bands typical
       --schematic -D tank_wiring=benches/tank_wiring_schematic.spice`` and ``sim bands typical``)
   * - DR41
     - One start-up time constant cannot serve every code: fitted in code 3 it reads about 2.5
       times short in code 0 at 0.1 V at slow_hot.
     - high
     - Growth rate 1/tau = (G R(f) - 1)/(2 R(f) C) with G fitted once; start-up runs in both codes
       stay in CI
     - model_startup at every corner
     - Met: model_startup 6% to 88% of its tolerance over the five corners (CI); the code-0
       start-up fits G and tau_b, and the code-3 start-up is the prediction
   * - DR58
     - The datasheet gave the step-up bank delay for any code change, but a step down is slower.
     - low
     - Stated for a step up only
     - bank_delay run, code 0 to 3
     - Documents narrowed, step down not timed

The shared bias was then planned, and its chosen reference was reviewed before it was built, with
only the specification and the plan: a constant-gm reference with K = 4 (4u/2u and 16u/2u NMOS,
8u/2u PMOS mirror, about 9 kohm of rppd), a sensed start-up device, clamps for power-down, and for
each lane a PMOS mirror into its NMOS replica and an NMOS mirror from its PMOS replica behind
series enable switches. The review built it from that description on scratch decks. Its
findings are DR43 to DR48. None is built yet, and each stands open with the shared bias in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 23 20 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - DR43
     - The reference current is 11.2, 15.9, 15.9, 15.4 and 22.4 uA at slow_cold, slow_hot,
       typical, fast_cold and fast_hot, 1.40 times slow_hot at fast_hot, most of it from 1/R^2 at
       the fast resistor corner. Mirrors set for 29 and 31.5 uA at slow_hot give typical the
       currents that drew 1.79 mA with ideal sources, against 1.6 mA, and fast_hot about 3 mA,
       against 2.0 mA.
     - high
     - A reference whose resistor corner cancels (rppd with rhigh or rsil) or a current held flat
       by a limiter; the budgets rechecked on a whole-VCO run, with the loop gain at slow_hot
     - core current and pushing budget rows of the shared bias
     - Open, not built
   * - DR44
     - The reference reaches 90% of its current 9.4 to 23.2 ns after a 100 ps supply edge and
       9.9 to 24.4 ns after an EN edge. Until then the pairs are off and the tank decays with about
       0.7 ns, so the 1 mV seed is gone (about 1e-18 V after 24 ns) and a symmetric deck starts at
       a random time or never.
     - high
     - The start-up benches apply the seed when the replica currents reach 90%, or hold a small
       DC differential seed from before the edge, and time from the edge
     - startup, startup_mismatch and the enable start-up row
     - Open, not built
   * - DR45
     - The start-up device's gate node is pulled to -0.45 V by the channel charge of the weak
       pull-up when EN rises, while its drain is still clamped near VDD: 1.75 V from gate to drain
       at fast_cold, 1.61 to 1.65 V at the fast corners from the supply edge with EN high. A
       delayed reset release and a series PMOS in the pull-up both failed (1.40 to 1.86 V).
     - high
     - sg13_hv_nmos for the start-up device and its reset, checked to turn on at slow, 1.08 V, or
       the reset held until the pull-up's channel has formed
     - the oxide rows with the EN edges and the supply edge as named cases
     - Open, not built
   * - DR46
     - Each lane's enable switch swings its mirror's drain from rail to rail, which couples into
       the shared gate lines: lane B's enable moved lane A's pair gates by +23 mV and -28 mV at
       typical, about 17 MHz at 0.7 MHz/mV, against the 2 MHz of lane_enable_shift. 2 pF on the
       gate lines halved it and slowed the enable start at slow_hot from 24 to 67 ns.
     - high
     - Current steering: a disabled lane's mirror output goes to a dummy diode of the replica's
       size, which left 0.2 mV, at about 60 uA per disabled lane while the other runs
     - lane_enable_shift
     - Open, not built
   * - DR47
     - With every EN low the reference draws 0.34 uA at fast_hot, 0.31 uA of it through the
       16u/2u device, and each buffer NMOS leaks about 0.16 uA, so two lanes reach about 0.95 uA
       before the cores and banks against the 1 uA limit.
     - medium
     - An NMOS switch in the source leg of the 16u/2u device (36 nA), and the buffer's leakage cut
       by its length or a switch
     - the disabled-current row
     - Open, not built
   * - DR48
     - With its start-up device removed the reference still starts from leakage at fast_hot and
       typical (750 and 564 ns), and only slow_cold stays at zero, so the planted fault is caught
       there alone unless the row has a time limit. The textbook gm = 2/R (1 - 1/sqrt(K)) is off:
       about 9 kohm gives 15.9 uA at typical, not 10 uA.
     - low
     - A time limit on the bias start-up row, the fault shown at slow_cold, and the resistor sized
       by simulation
     - the bias start-up row and its planted fault
     - Open, not built

The review found no fault in the reference's headroom (the 16u/2u device keeps 45 mV over its
saturation voltage at slow_hot, the tightest), in its leaving the zero state at every corner from
the supply edge, the 1 us ramp and an EN edge, in the start-up device turning off (0.4 nA, 21 nA
at fast_hot), in the mismatch (sigma 1.5% on the reference and 1.6 to 2.2% on the mirror outputs
at typical), in the mirrors' compliance against the replica voltages (3.3 to 4.5% loss at the slow
corners) and in the arithmetic of the lane spur measurement. It did not run the whole VCO with the
reference, size the decoupling, time the two-lane runs or take mismatch at slow_cold.
