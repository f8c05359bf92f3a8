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
no OpenROAD flow and no logic fault. A step up in band code takes effect about 12 ns after the
pins at typical and 16 ns at slow_hot (the model bench's bank_delay run, code 0 to code 3,
extracted bank). A step down, which turns cells on, takes longer, and no run of the project times
it. At power-up the bank holds code 0 for about that long, since leaving code 0 is a step up.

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
  drawn ones at typical. The mismatch sets and the model bench are not run there.
- Extracted: the core, varactor and bank from their extraction, the buffer, inductor and routing
  from their schematics, in the clean-clone CI run (``signoff run signoff/vco.toml``, SIGNOFF
  PASS).

Each figure is the worst over the row's corners, at the corner named where it varies. The margin
is the distance from the extracted figure to the limit at that worst corner. The model's own
figures at every corner are in the model section below.

.. list-table::
   :header-rows: 1
   :widths: 20 24 16 16 14 10

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Margin, extracted
     - Status
   * - oscillates_typical
     - 4.8 to 5.2 GHz at typical, code 2 at 0.55 V
     - 5.062 GHz
     - 5.056 GHz
     - 144 MHz under 5.2 GHz
     - met
   * - divider_swing
     - at least 200 mVpp
     - 528 mVpp, slow_hot
     - 515 mVpp, slow_hot
     - 315 mVpp
     - met
   * - startup
     - at most 100 ns
     - 31.9 ns, slow_hot
     - 35.5 ns, slow_hot
     - 64.5 ns
     - met
   * - startup_mismatch
     - at most 100 ns, 30 samples at slow_cold
     - not run
     - 14.2 ns, sample 17
     - 85.8 ns
     - met
   * - band_low
     - at most 4.8 GHz
     - 4.656 GHz, fast_hot
     - 4.698 GHz, fast_hot
     - 102 MHz
     - met
   * - band_high
     - at least 5.2 GHz
     - 5.372 GHz, slow_cold
     - 5.320 GHz, slow_cold
     - 120 MHz
     - met
   * - band_overlap
     - at least 20%
     - 36.9%, slow_hot
     - 39.2%, slow_hot
     - 19.2 points
     - met
   * - swing_slow
     - at least 600 mVpp at both slow corners
     - 1099 mVpp, slow_hot
     - 1076 mVpp, slow_hot
     - 476 mVpp
     - met
   * - core_current
     - at most 3.0 mA at typical
     - 2.10 mA
     - 2.08 mA
     - 0.92 mA
     - met
   * - amplitude_imbalance
     - at most 5%, 30 samples at typical
     - not run
     - 0.222%, sample 13
     - 4.78 points
     - met
   * - supply_pushing
     - at most 300 MHz/V at typical
     - 119.7 MHz/V
     - 116.1 MHz/V
     - 184 MHz/V
     - met
   * - model_frequency
     - at most 1%
     - not applicable
     - 0.198%, slow_hot
     - 0.80 points
     - met
   * - phase_noise (stretch, estimate)
     - -105 dBc/Hz at typical
     - -111.8 dBc/Hz
     - -112.0 dBc/Hz
     - 7.0 dB
     - met
   * - startup_final_swing (project)
     - at least 600 mVpp
     - 1084 mVpp, slow_hot
     - 1059 mVpp, slow_hot
     - 459 mVpp
     - met
   * - startup_final_swing_mismatch (project)
     - at least 600 mVpp, 30 samples at slow_cold
     - not run
     - 1643 mVpp, sample 30
     - 1043 mVpp
     - met
   * - model_current (project)
     - at most 5% at every point and corner
     - not applicable
     - 3.14%, slow_cold
     - 1.86 points
     - met
   * - model_amplitude (project)
     - at most 10% at every point and corner
     - not applicable
     - 6.15%, slow_hot
     - 3.85 points
     - met
   * - model_startup (project)
     - at most 20% or 3 ns, code 0 at 0.1 V and code 3 at 1.0 V
     - not applicable
     - 88% of the tolerance, slow_cold
     - 12 points
     - met
   * - oxide_peak (project)
     - at most 1.32 V at the fast corners, start-up and code changes
     - 1.318 V, fast_cold
     - 1.318 V, fast_cold
     - 2 mV
     - met
   * - oxide_peak_slow_mismatch (project)
     - at most 1.32 V, 30 samples at slow_cold and 1.32 V
     - not run
     - 1.318 V, sample 16
     - 2 mV
     - met
   * - varactor_span (project)
     - at least 44 fF
     - 61.3 fF, slow_hot
     - 57.4 fF, slow_hot
     - 13.4 fF
     - met
   * - plan_loop_gain (stretch)
     - at least 2.5 at both slow corners
     - 1.24, slow_hot
     - 1.22, slow_hot
     - 1.28 short
     - missed
   * - plan_core_share (stretch)
     - at most 100 fF at typical
     - 91.3 fF
     - 112.8 fF
     - 12.8 fF over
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

The model runs in Icarus (``iverilog -g2012``) and in Verilator (``--binary --timing``). A band
code takes effect after one delay, ``bank_delay_s``, which is the bank's delay for a step up in
code (the bank_delay run, code 0 to code 3), and at power-up the model holds code 0 for that long,
as the bank does. A step down in code takes longer in the bank, and the model's single
``bank_delay_s`` does not show that. VTUNE outside 0.1 to 1.0 V, VDD under 1.08 V and a loop
gain at or under one each give a warning. Against the extracted VCO at every corner, in the
clean-clone CI run (worst of 30 points for frequency, current and swing; start-up error over its
tolerance of 20% or 3 ns, in code 0 at 0.1 V and code 3 at 1.0 V):

==========  =========  =======  ======  ========  ===========================
Corner      Frequency  Current  Swing   Start-up  Code 3 at 1.0 V, model / VCO
==========  =========  =======  ======  ========  ===========================
typical     0.074%     0.82%    0.91%   9%        11.60 / 11.88 ns
slow_cold   0.111%     3.14%    2.08%   88%       17.07 / 14.42 ns
slow_hot    0.198%     1.34%    6.15%   60%       21.25 / 18.97 ns
fast_cold   0.128%     1.41%    0.47%   6%        8.78 / 8.97 ns
fast_hot    0.142%     0.32%    0.38%   14%       8.63 / 9.04 ns
==========  =========  =======  ======  ========  ===========================

The start-up in code 0 at 0.1 V is where the model's start-up terms are fitted, so it agrees
there by construction (34.03 against 34.02 ns at slow_hot). In the benchmark of ``tests/model``
in Icarus, in the clean-clone CI run, 10,000 VTUNE updates took 4.5 s and 50,000 output edges
0.7 s, and the tabulated C-V stays within 0.01% of the equations. The Verilator step of ``make
curves`` (``tests/model/simulators.tcl``), run on that run's model bench results, printed the
same frequency as Icarus at all 28 points of every corner.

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

The drawn core, 84 x 35 um (``make plots``, from ``make layout``).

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
vco_core      clean  match             core_swing, on the inductor and 480 fF,     1202 mVpp,      2912 um2
                                       at least 600 mVpp                           slow_hot
vco_varactor  clean  match, kit deck   varactor_span, at least 44 fF               57.4 fF,        28739 um2
                                                                                   slow_hot
vco_bank      clean  match             bank_step, 26 to 44 fF a LSB                28.0 fF,        8153 um2
                                                                                   fast_cold
============  =====  ================  ==========================================  ==============  =========

(The clean-clone CI run, ``signoff run signoff/BLOCK.toml``, each SIGNOFF PASS.) The layout fault
(one finger column of Mn1 drawn on tn, ``tests/faults/layout_finger_swap.patch``) is caught by LVS
in the core's configuration. The bank grew from 3132 to 8153 um2 with the plate bias, the hold
capacitors and the input filters of its new bias.

The project's own rule script (``make rules``, ``layout/rules.py``) measures two of the kit's
rules on the three GDS, with KLayout's region operations:

============  ====================  ========================  ==========================================
Block         LU.b, largest         Metal1 beside lines over  Metal2 to Metal5 and TopMetal2
              distance to a tie     0.3 um (M1.e), least
              (limit 20 um)         space (limit 0.22 um)
============  ====================  ========================  ==========================================
vco_core      5.750 um, 6 areas     0.345 um                  Metal3 0.400 um, Metal4 2.130 um (Mn.e),
                                                              Metal5 1.800 um (M5.e and M5.f), Metal2
                                                              no neighbour within 2.4 um; no TopMetal2
vco_varactor  no N+ outside NWell   0.290 um                  no neighbour within 2.4 um (Mn.e) or
                                                              6 um (M5.f) over the run; no TopMetal2
vco_bank      13.874 um, 9 areas    1.230 um                  Metal3 0.270 um, Metal4 0.600 um (Mn.e),
                                                              Metal5 0.620 um (M5.e and M5.f), Metal2
                                                              no neighbour within 2.4 um; no TopMetal2
============  ====================  ========================  ==========================================

(``make rules`` in the clean-clone CI run.) No block has a line wider than 10 um on Metal1 to
Metal4, so M1.f and M2.f to M4.f have nothing to judge, and no block uses TopMetal2, so its 5 um
rule has nothing to judge either. The script takes a run strictly above the threshold and a width
strictly above it, as the kit deck does, and judges a wide line against every neighbour facing it,
a wide one too, with KLayout's shielding off. The kit deck's check is shielded, so a wide line's
own edge hides a wide neighbour from it: its metaln table passes two 12 um Metal5 lines 0.595 um
apart, the script's case ``metal5_f_twin_under`` (``run_drc.py --table=metaln`` on that case's GDS,
outside CI). Where two wide lines face each other, as the bank's two hold plates do over 29.5 um,
the script's figure is the one that judges M5.f. The script measures LU.b as the true distance from
every point of each N+ area (the kit deck checks whether each area touches the ties grown by 20
um), and judges TopMetal2's rule, a recommended one in the kit, as a limit. Its known-answer cases
on generated GDS run in CI (``tests/rules/run_tests.py``).

Release
-------

The figures above come from the clean-clone run of ``.ci/run`` on 8 cores (58 min 44 s, 218
passed, 0 failed). Its sign-off lines:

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

In the vco run every binding and project row passed at every corner (20 of 20 spec items) and
both planted circuit faults were caught: the tank routing typed ten times too large by
oscillates_typical (4.742 GHz at typical), and B1 and B0 crossed at the bank by model_frequency
(2.49 to 3.18%, every corner outside). The layout fault was caught by LVS in the core's run.
``signoff run --release`` was not run on this version.

Nothing of the specification's present single-lane macro is open. The items that stay open are
figures of the plan, printed as stretch rows or recorded in the design notes, the CI time, and the
specification's later work:

- plan_loop_gain: the start-up loop gain in code 0 at 0.1 V is 1.95 at slow_cold and 1.22 at
  slow_hot against the plan's 2.5. Three attempts are recorded in the design notes, and 2.5 at
  slow_hot needs about twice the core current. The start-up row itself is met with 64.5 ns to
  spare.
- plan_core_share: the core adds 112.8 fF to the tank at typical with its drawn wiring, against
  the plan's 100 fF.
- plan_gate_settling: the core gates' common mode settles with 4.5 ns at typical and 5.7 ns at
  slow_hot through the replica node, against the plan's 5 ns.
- plan_gate_coupling: the core's coupling capacitors are 3.3 times the gate capacitance they
  drive, against the plan's five, because 340 fF put the core over the oxide limit.
- plan_core_current: 2.08 mA at typical against the plan's 1.8 mA budget, under the
  specification's 3.0 mA.
- plan_tank_loading: everything on the tank but the inductor and the pairs loads it with about
  1.4 kohm at slow_hot, against the plan's 3 kohm floor.
- ci_wall_time: 58 min 44 s against the specification's aim of 30 minutes.
- DR36, shared_bias and second_lane: the shared constant-gm bias with its enable and the second
  lane are not built yet.
