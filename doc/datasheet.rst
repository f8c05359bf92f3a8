bosun-tap: 5 GHz LC VCO on SG13G2
=================================

bosun-tap is a 5 GHz LC VCO hard macro on IHP SG13G2 for the CDR PLL of an optical-link
transceiver. The core is a complementary cross-coupled pair whose current flows through
pseudo-resistances with their gates on the centre tap of the tank inductor, so an amplitude
imbalance between the tank nodes lowers the core current. The pairs are AC-coupled and biased
from diode-connected replicas, which lets the core start and hold amplitude at 1.08 V on slow
silicon. A back-to-back accumulation varactor tunes each band from VTUNE, a 2-bit MIM bank
selects one of four bands, and two open-drain NMOS devices with on-chip rppd pull-ups drive the
divider. The tank inductor is a lumped 2 nH centre-tapped model and is not part of the macro.

The macro contains no synthesised logic. The band code reaches the bank switches through an RC
filter and a transistor-level inverter for each bit inside vco_bank, so there is no logic bench,
no OpenROAD flow and no logic fault. A new band code takes effect about 12 ns after the pins at
typical and 16 ns at slow_hot (the model bench's bank_delay run), and at power-up the bank holds
code 0 for that long.

Pins
----

=======  =============  =================================================================
Pin      Direction      Use
=======  =============  =================================================================
VDD      supply         core and bank inverters, 1.08 to 1.32 V
VDDO     supply         buffer pull-ups, the same rail on a pin of its own
VSS      ground         substrate and ground
VTUNE    analog input   0.1 to 1.0 V from the loop filter, frequency rises with it
B1, B0   digital input  band code, static CMOS levels on VDD, frequency rises with the code
OUTP     output         open drain with pull-up, in phase with the tank node tp
OUTN     output         open drain with pull-up, in antiphase with OUTP
=======  =============  =================================================================

The tank inductor connects to tp, tn and its centre tap ct, and is placed outside the drawn core.

Operating conditions
--------------------

==================================  ==========================================================
Condition                           Value
==================================  ==========================================================
Supply VDD = VDDO                   1.08 to 1.32 V, through 0.2 ohm in every testbench
Temperature                         -40 to 85 C
VTUNE source                        loop filter output, 5 kohm and 20 pF
B1, B0 drive                        kit inverters (sg13g2_inv_1) on VDD
Output load                         four minimum kit NMOS gates and 10 fF on each output
Tank inductor                       2 nH differential, Q = 10 at 5 GHz and 27 C
Routing to the inductor             estimated, 15 fF on tp and on tn, 5 fF on ct
==================================  ==========================================================

The corners are ss with the kit's worst-case passives at 1.08 V and -40 C (slow_cold) or 85 C
(slow_hot), tt at 1.2 V and 27 C (typical), and ff with the best-case passives at 1.32 V and
-40 C (fast_cold) or 85 C (fast_hot).

Performance
-----------

Every row of the specification and of the project is listed below with its worst figure over
the corners where it is judged. The columns are:

- Schematic: every block from its schematic, ``make schematic`` (``signoff sim signoff/vco.toml
  BENCHES --schematic --samples 0``), with 126 fF on each tank node for the drawn blocks' tank
  wiring (``benches/tank_wiring_schematic.spice``), which puts its bands within 0.8% of the
  drawn ones at typical.
- Extracted: the core, varactor and bank from their extraction, the buffer, inductor and routing
  from their schematics, in the release run ``signoff run signoff/vco.toml --release``, which
  makes the same checks as CI.
- Model: the real-number model with the parameters of each corner, ``make curves`` (the model
  bench at every corner).

Each figure is the worst over the row's corners, at the corner named where it varies. The
margin is the distance from the extracted figure to the limit at that worst corner. The model
column is the model at the row's own setting with each corner's parameters. Its varactor_span
figure is the model's C-V averaged over the calibration swing, which is larger than the row's
1.2 Vpp. ``not rerun`` marks the mismatch sets, which ``make schematic``
leaves out. On an earlier schematic with a 123 fF fixed capacitor the start-up set gave 15.5 ns
and 1682 mVpp, and with the present 55 fF the imbalance set gave 0.276% (both ``signoff sim
signoff/vco.toml BENCH --corner CORNER --samples 30 --schematic``). The schematic misses
oscillates_typical and band_low only because it lacks the drawn blocks' capacitance, for which
the fixed capacitor was cut from 123 to 55 fF.

.. list-table::
   :header-rows: 1
   :widths: 18 20 16 14 16 10 6

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Model
     - Margin, extracted
     - Status
   * - oscillates_typical
     - 4.8 to 5.2 GHz at typical, code 2 at 0.55 V
     - 5.481 GHz (missed)
     - 5.054 GHz
     - 5.053 GHz
     - 146 MHz under 5.2 GHz
     - met
   * - divider_swing
     - at least 200 mVpp
     - 712 mVpp, slow_hot
     - 616 mVpp, slow_hot
     - not modelled
     - 416 mVpp
     - met
   * - startup
     - at most 100 ns
     - 22.2 ns, slow_hot
     - 34.9 ns, slow_hot
     - 11.0 ns, slow_hot (code 0, 0.1 V)
     - 65.1 ns
     - met
   * - startup_mismatch
     - at most 100 ns, 30 samples at slow_cold
     - not rerun
     - 16.2 ns, sample 3
     - not modelled
     - 83.8 ns
     - met
   * - band_low
     - at most 4.8 GHz
     - 4.941 GHz, fast_hot (missed at 4 corners)
     - 4.675 GHz, fast_hot
     - 4.680 GHz, fast_hot
     - 125 MHz
     - met
   * - band_high
     - at least 5.2 GHz
     - 5.924 GHz, slow_cold
     - 5.340 GHz, slow_cold
     - 5.337 GHz, slow_cold
     - 140 MHz
     - met
   * - band_overlap
     - at least 20%
     - 31.6%, slow_hot
     - 38.0%, slow_hot
     - 37.7%, slow_hot
     - 18.0 points
     - met
   * - swing_slow
     - at least 600 mVpp at both slow corners
     - 1355 mVpp, slow_hot
     - 1186 mVpp, slow_hot
     - 1253 mVpp, slow_hot
     - 586 mVpp
     - met
   * - core_current
     - at most 3.0 mA at typical
     - 2.02 mA
     - 2.06 mA
     - 1.85 mA
     - 0.94 mA
     - met
   * - amplitude_imbalance
     - at most 5%, 30 samples at typical
     - not rerun
     - 0.267%, sample 13
     - not modelled
     - 4.73 points
     - met
   * - supply_pushing
     - at most 300 MHz/V at typical
     - 163.0 MHz/V
     - 128.7 MHz/V
     - not modelled
     - 171 MHz/V
     - met
   * - model_frequency
     - at most 1%
     - not applicable
     - 0.203%, slow_hot
     -  
     - 0.80 points
     - met
   * - phase_noise (stretch, estimate)
     - -105 dBc/Hz at typical
     - -112.8 dBc/Hz
     - -114.0 dBc/Hz
     - not modelled
     - 9.0 dB
     - met
   * - startup_final_swing (project)
     - at least 600 mVpp
     - 1344 mVpp, slow_hot
     - 1175 mVpp, slow_hot
     - not modelled
     - 575 mVpp
     - met
   * - startup_final_swing_mismatch (project)
     - at least 600 mVpp, 30 samples at slow_cold
     - not rerun
     - 1680 mVpp, sample 8
     - not modelled
     - 1080 mVpp
     - met
   * - oxide_peak (project)
     - at most 1.32 V at the fast corners, code 3 at 1.0 V
     - 1.262 V, fast_cold
     - 1.218 V, fast_cold
     - not modelled
     - 102 mV
     - met
   * - varactor_span (project)
     - at least 44 fF
     - 61.3 fF, slow_hot
     - 58.9 fF, slow_hot
     - 57.3 fF, fast_hot, at the calibration swing
     - 14.9 fF
     - met
   * - plan_loop_gain (stretch)
     - at least 2.5 at both slow corners
     - 1.47, slow_hot
     - 1.30, slow_hot
     - not modelled
     - 1.20 short
     - missed
   * - plan_core_share (stretch)
     - at most 100 fF at typical
     - 96.9 fF
     - 135.8 fF
     - not modelled
     - 35.8 fF over
     - missed

The phase noise is an estimate: ngspice has no periodic noise analysis and its devices are
silent in transient. The phase_noise bench takes the tank's noise current from .noise at the
operating point, the tank capacitance and Q from .ac and the amplitude from a transient, and
shapes the noise by the tank alone, L = S_i / (4 C^2 (2 pi df)^2 A^2) at df = 1 MHz, with A the
differential peak amplitude. It leaves out the up-conversion of flicker noise.

Real-number model
-----------------

``model/vco_model.sv`` contains the module ``vco_model`` and a small text package. The
parameter file is written by the model bench (``vco_model.params`` in each corner's run folder)
and is named by the module parameter ``PARAMETER_FILE``, or by a plusarg when that name starts
with ``+`` (``"+parameters"`` reads ``+parameters=FILE``). A missing file, a missing, repeated
or unknown parameter and a value that is not a number stop the simulation with ``$fatal``.

==============  =========  =====================================================
Port            Type       Use
==============  =========  =====================================================
VTUNE, VDD      real in    volts
B1, B0          logic in   band code, an unknown bit makes OUTP and OUTN unknown
OUTP, OUTN      logic out  complementary clocks, held at 0 until READY
CORE_CURRENT    real out   amperes, 0 below the supply knee
AMPLITUDE       real out   differential tank swing, Vpp
READY           logic out  asserted once the start-up delay has passed
==============  =========  =====================================================

The model runs in Icarus (``iverilog -g2012``) and in Verilator (``--binary --timing``).
Against the extracted VCO at every corner:

==========  ==========  ==========  ==========  ======================  ===========
Corner      Frequency   Current     Amplitude   Start-up, code 0,       Icarus less
            error       error       error       0.1 V, model / VCO      Verilator
==========  ==========  ==========  ==========  ======================  ===========
typical     0.064%      9.9%        7.5%        3.8 / 6.8 ns            0
slow_cold   0.126%      9.5%        9.9%        7.8 / 15.6 ns           0
slow_hot    0.203%      4.2%        5.5%        11.0 / 33.4 ns          0
fast_cold   0.112%      9.2%        2.9%        1.9 / 2.5 ns            0
fast_hot    0.114%      9.2%        3.4%        2.5 / 3.6 ns            0
==========  ==========  ==========  ==========  ======================  ===========

Each error is the worst of the 20 points (every code at 0.1, 0.25, 0.55, 0.85 and 1.0 V), as a
share of the transistor figure, from ``make curves``. The last column is the largest difference
in frequency between the two simulators, which print the same nine digits.

The frequency is the model's main figure and follows the transistors within the limit at every
point. The current depends on the supply alone and reads up to 10% low in code 0. The amplitude
reads up to 10% low at the bottom of the range. The start-up delay is calibrated in code 3 and
reads early in code 0, by up to 22 ns at slow_hot, so a PLL start-up simulation should not take
the model's delay as a bound.

Plots
-----

.. image:: plots/curves.png

The tuning curves of every band from the model at the five corners, with the transistor points
of the same model bench run over them, and the model's error at each point (``make curves``).

.. image:: plots/startup.png

Start-up from the supply edge at slow_cold in code 0 at 0.1 V, the nominal run and the spread of
the 30 mismatch samples (``make plots``, from ``signoff sim signoff/vco.toml startup --corner
slow_cold --samples 30``, drawn blocks).

.. image:: plots/swing.png

The differential tank swing against the supply at every corner, in code 0 at 0.1 V and in code 3
at 1.0 V (``make plots``, from the steady bench with VDD and VDDO moved together, drawn blocks).

.. image:: plots/core_layout.png

The drawn core, 89 x 36 um (``make plots``, from ``make layout``).

Layout
------

The core, varactor and bank are drawn by Magic scripts from the kit's device generators
(``layout/``). The cross-coupled pairs are split into halves in ABBA rows with dummies at both
ends, and the coupling capacitors, gate-bias resistors, bank cells and varicaps are mirrored
about the tp/tn centre line. Each block has a configuration of its own, in which signoff runs the
kit's DRC and LVS and simulates the extraction in one row on the block alone.

============  =====  ================  ==========================================  ==============  =========
Block         DRC    LVS               Row on the block alone                      Worst           Area
============  =====  ================  ==========================================  ==============  =========
vco_core      clean  match             core_swing, on the inductor and 480 fF,     1223 mVpp,      3190 um2
                                       at least 600 mVpp                           slow_hot
vco_varactor  clean  match, kit deck   varactor_span, at least 44 fF               58.9 fF,        28739 um2
                                                                                   slow_hot
vco_bank      clean  match             bank_step, 26 to 44 fF a LSB                28.6 fF,        3132 um2
                                                                                   fast_cold
============  =====  ================  ==========================================  ==============  =========

(``signoff run signoff/BLOCK.toml --release``, each SIGNOFF PASS.) Extraction adds 366 fF of
wiring capacitance in the core, 186 fF in the varactor and 174 fF in the bank, counted to every
node. The layout fault (one finger column of Mn1 drawn on tn, ``tests/faults/layout_finger_swap.patch``)
is caught by LVS in the core's configuration.

The project's own rule script (``make rules``, ``layout/rules.py``) measures two of the kit's
rules on the three GDS, with KLayout's region operations:

============  ====================  ========================  ==========================================
Block         LU.b, largest         Metal1 beside lines over  Metal2 to Metal5 and TopMetal2
              distance to a tie     0.3 um (M1.e), least
              (limit 20 um)         space (limit 0.22 um)
============  ====================  ========================  ==========================================
vco_core      5.750 um, 6 areas     0.345 um                  no neighbour within 2.4 um (Mn.e) or
                                                              6 um (M5.f) over the run; no TopMetal2
vco_varactor  no N+ outside NWell   1.075 um                  no neighbour within 2.4 um (Mn.e) or
                                                              6 um (M5.f) over the run; no TopMetal2
vco_bank      5.800 um, 5 areas     0.980 um                  no neighbour within 2.4 um (Mn.e); no
                                                              line over 10 um; no TopMetal2
============  ====================  ========================  ==========================================

No block has a line wider than 10 um on Metal1 to Metal4, so M1.f and M2.f to M4.f have nothing
to judge, and no block uses TopMetal2, so its 5 um rule has nothing to judge either. The script
takes a run strictly above the threshold and a width strictly above it, as the kit deck does,
measures LU.b as the true distance from every point of each N+ area (the kit deck checks whether
each area touches the ties grown by 20 um), and judges TopMetal2's rule, a recommended one in the
kit, as a limit. Its known-answer cases on generated GDS run in CI (``tests/rules/run_tests.py``).

Release
-------

``signoff run signoff/NAME.toml --release`` was run once on each configuration, outside CI, on
8 cores. Its last lines:

=================================  ============================================================
Configuration                      Last line
=================================  ============================================================
signoff/vco.toml                   SIGNOFF PASS vco: 3 passed; not applicable: logic, liberty,
                                   arcs, reference, rebuilt, goals
signoff/vco_core.toml              SIGNOFF PASS vco_core: 6 passed; not applicable: lef,
                                   rebuilt, goals
signoff/vco_varactor.toml          SIGNOFF PASS vco_varactor: 5 passed; not applicable: lef,
                                   rebuilt, goals, faults
signoff/vco_bank.toml              SIGNOFF PASS vco_bank: 5 passed; not applicable: lef,
                                   rebuilt, goals, faults
=================================  ============================================================

In the vco run every binding and project row passed at every corner (16 of 16 spec items) and
both planted circuit faults were caught: the tank routing typed ten times too large by
band_high (4.976 GHz at slow_hot, every corner outside), and B1 and B0 crossed at the bank by
model_frequency (3.06 to 3.85%, every corner outside). The run took 58 min 31 s of wall time
with seven cores, 273 core-minutes. The layout fault was caught by LVS in the core's run.

Nothing of the specification is open. The items that stay open are figures of the plan, printed
as stretch rows or recorded in the design notes, none of which is a limit of the specification:

- plan_loop_gain: the start-up loop gain in code 0 at 0.1 V is 2.09 at slow_cold and 1.30 at
  slow_hot against the plan's 2.5. Three attempts are recorded in the design notes, and 2.5 at
  slow_hot needs about twice the core current. The start-up row itself is met with 65 ns to
  spare.
- plan_core_share: the core adds 135.8 fF to the tank at typical with its drawn wiring, against
  the plan's 100 fF (96.9 fF on the schematic).
- plan_gate_settling: the core gates' common mode settles with 6.3 ns at typical and 8.1 ns at
  slow_hot through the replica node, against the plan's 5 ns.
- plan_core_current: 2.06 mA at typical against the plan's 1.8 mA budget, under the
  specification's 3.0 mA.
- plan_tank_loading: everything on the tank but the inductor and the pairs loads it with about
  1.4 kohm at slow_hot, against the plan's 3 kohm floor.

The model's current, swing and start-up delay are compared with the transistors and printed
without a limit. Their errors are in the model section above.
