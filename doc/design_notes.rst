Design notes
============

These notes record how the VCO was sized, what it reaches and where it falls short. Figures name
the run that made them. ``sim BENCH CORNER`` is ``signoff sim signoff/vco.toml BENCH --corner
CORNER --samples 0``, which simulates the drawn core, varactor and bank from their extraction, and
``sim BENCH CORNER --schematic`` simulates every block from its schematic. ``sim ... --samples 30``
is the mismatch set of that corner.

Changes from the published design
---------------------------------

The core follows the low-power VCO of the reference design (Zhou et al., "A low power low phase
noise LC voltage-controlled oscillator", section 2): a complementary cross-coupled pair with
double pseudo-resistances in series with both pairs, their gates on the centre tap of the
inductor. We changed three things.

- No adaptive body bias. The published core used it at 1.5 V to hold the thresholds across
  process. Here the bodies sit on their rails.
- 1.2 V sg13_lv devices on a 1.08 to 1.32 V supply.
- The pairs are AC-coupled. Each gate is driven from the opposite tank node through a
  cap_cmim and biased through rppd from a diode-connected replica of its pair. This gives the
  pairs the gate drive that the body bias gave in the published design. The pseudo-resistance
  gates stay on the centre tap.

Why the pairs are AC-coupled
----------------------------

The first cut coupled the pairs at DC, so one NMOS and one PMOS gate-source voltage had to fit
in the supply together with both pseudo-resistance drops. At ss, 1.08 V, -40 C the pairs then ran
below threshold and needed 52.5 and 105 um to start. The core was about 300 fF of the 500 fF
tank, the bands moved by +4.6% and -3.8% across the corners and the supply pushing was
1002 MHz/V. The first cut's record of that is in the git history of these notes.

With AC coupling the pairs' gate bias no longer shares the stack. The pairs are 26 um (NMOS,
0.2 um) and 40 um (PMOS, 0.13 um), and the core adds 97 fF to the tank on the schematic (``sim
core_share typical --schematic``). Drawn, its tank wiring (36 fF on each node) and the coupling
capacitors' plates raise that to about 137 fF, over the plan's 100 fF (``make crossings``).

Core bias
---------

Each pair mirrors a diode-connected replica a thirtieth of its width. The replica is fed
through rppd from the other rail, so its gate voltage sits one threshold and a small overdrive
from its rail. The pair gate bias therefore tracks the threshold across process and temperature.
It lies well beyond ct on slow silicon, where start-up needs the drive, and close to ct at the
fast corners, where the oxide limit binds. It has no loop of its own, so it needs no start-up
circuit. The start-up rows at the slow corners run it from the supply edge with every coupling
capacitor uncharged.

Gate drive beyond ct at the operating point, code 0 at 0.1 V (``sim steady CORNER --schematic``):

==========  ==============  ==============
Corner      NMOS gates      PMOS gates
==========  ==============  ==============
slow_cold   242 mV          110 mV
slow_hot    220 mV          72 mV
typical     172 mV          8 mV
fast_cold   118 mV          -57 mV
fast_hot    61 mV           -50 mV
==========  ==============  ==============

Headroom at slow, 1.08 V, -40 C
-------------------------------

From the operating point of the whole VCO in code 0 at 0.1 V (``sim steady slow_cold
--schematic``):

=============================  ============  ==========
Element                        Budget        As built
=============================  ============  ==========
Vsd of Mp3, Mp4                at most 60    47 mV
Vsd of Mp1, Mp2                              592 mV
Vds of Mn1, Mn2                              387 mV
Vds of Mn3, Mn4                at most 60    53 mV
Sum                            1080 mV       1080 mV
=============================  ============  ==========

The NMOS pair's gates sit 242 mV above ct with 168 mV of overdrive, the PMOS pair's 110 mV below
it with 176 mV, both read from the operating point of the scratch run behind these sizes (Vth
461 and 526 mV). Both pairs are saturated at the swing's centre.

The pseudo-resistances are 2 x 180 um at 0.5 um (NMOS) and 2 x 210 um at 0.25 um (PMOS). Each is
drawn as two equal devices so that one sits on each side of its pair in the layout. Their drops
are 39 and 46 mV at typical.

The pseudo-resistances' action on an imbalance was compared at typical, 30 samples each, with
their gates on ct and with their gates on a fixed 0.4825 V, ct's DC value (the second run on a
scratch copy of the core with an ideal source, outside the project):

===========================  ===========================  ===========================
Figure, 30 samples           Gates on ct                  Gates on a fixed 0.4825 V
===========================  ===========================  ===========================
Worst amplitude imbalance    0.276% (sample 18)           0.175% (sample 20)
Spread of Vds of Mn1, Mn2    405 to 481 mV                297 to 587 mV
===========================  ===========================  ===========================

The imbalance is far inside the 5% limit either way, and the sample-to-sample differences come
from the coupling and bank capacitors rather than from the bias. What the centre tap does here
is hold the tank common mode: with the gates on a fixed voltage the pairs' drain voltages spread
three times as far across the samples. The runs were ``sim steady typical --samples 30
--schematic`` on the project and on the scratch copy.

Device stress
-------------

Every sg13_lv device keeps its gate-to-drain, gate-to-source and gate-to-body voltage at or under
1.32 V. The stress bench powers the VCO from a 100 ps supply edge in code 3 at 1.0 V, changes to
code 0 at 40 ns and back to code 3 at 55 ns, and ``meas/stress.tcl`` takes the largest of the
three voltages over the 70 ns for every device of the macro: the pairs, replicas and
pseudo-resistances of the core, the bank's switches, pass gates, pull-downs and inverters, and
the buffer pair. Row oxide_peak reads it at the fast corners, where the swing is largest, and row
oxide_peak_slow_mismatch over 30 samples at slow silicon, 1.32 V and -40 C, where the replicas
hold the pair gates furthest beyond ct.

==========  =========================  =========================  =========================
Group       fast_cold                  fast_hot                   slow_cold, 1.32 V, 30 samples
==========  =========================  =========================  =========================
Core        1.169 V                    1.096 V                    1.262 to 1.281 V
Bank        1.318 V                    1.317 V                    1.318 V
Buffer      1.247 V                    1.171 V                    1.216 to 1.224 V
==========  =========================  =========================  =========================

(The clean-clone CI run, rows oxide_peak and oxide_peak_slow_mismatch.) In every run the worst
device is the pass PMOS of the MSB cells, from gate to body, just after the change to code 0.
Three changes brought every group under the limit.

- The bank's off plates sat at VDD through 51 kohm and followed 76% of the tank swing against a
  gate at 0 V, so the off switches carried 1.85 V from gate to drain at fast_cold. Their plates
  now sit on ct, the middle of their swing (see Band bank), and the off switches carry 1.07 to
  1.13 V. The bank's figure is now set by devices whose gate sits on one rail with the body on
  the other: the pass PMOS of an off cell and the inverters. 1.318 V is the supply less the 2 mV
  by which the trim holds each switch gate inside the rail, the same stress as any sg13_lv
  inverter on a 1.32 V rail.
- At slow silicon, 1.32 V and -40 C the core read 1.334 to 1.351 V over 30 samples with 340 fF of
  coupling, where the replica bias is largest. The coupling was cut to 220 fF, so the gates take
  0.77 of the swing instead of 0.835 (1.342, 1.309 and 1.293 V at 340, 250 and 220 fF in the first
  sample, scratch runs of the stress bench at slow_cold and 1.32 V).
- The buffer's gates sat on tp and tn, so Mb1 reached 1.333 V from gate to drain once the bank
  was fixed: its drain rises to VDDO while its gate is at the tank's trough. Its gates are now
  AC-coupled from the tank through 250 fF and biased on ct through 10 kohm, which gives 0.88 of the
  swing and keeps the gate's mean at ct.

Start-up margin
---------------

The plan asks for a small-signal loop gain of 2.5 in code 0 at 0.1 V at both slow corners. The
bench ``loop_gain`` takes the pairs' negative conductance from each device's gm and its AC gate
and source voltages, and the rest of the tank from Re(Y) of the whole circuit, at the tank's
resonance:

===========  ==========  ==========  =============  =============
Corner       View        Loop gain   G_core         G_tank
===========  ==========  ==========  =============  =============
slow_cold    schematic   1.98        4.22 mS        2.13 mS
slow_hot     schematic   1.24        3.80 mS        3.06 mS
slow_cold    drawn       1.95        4.11 mS        2.11 mS
slow_hot     drawn       1.22        3.70 mS        3.03 mS
===========  ==========  ==========  =============  =============

(``make schematic`` and the clean-clone CI run, both at about 4.5 GHz.) At slow_hot the inductor
alone is about 2.3 mS there at 85 C, and 2.5 would need about 7.5 mS from the pairs, or about
twice the current. The loop gain fell from 2.33 and 1.47 on the first AC-coupled schematic, whose
tank sat at 4.8 GHz, as the drawn blocks' capacitance moved the bands down and the coupling was
cut from 340 to 220 fF for the oxide. The oscillator still starts in 35.5 ns at slow_hot from the
supply edge, and every sample of the slow_cold set within 14.2 ns (clean-clone CI run). The
plan's 2.5 stays listed as unmet.

Bias time constants
-------------------

Every AC-coupled node on the tank returns to its bias through rppd. The time constants below are
computed from the element values, with rppd 1.11 and cap_cmim 1.10 times typical at slow_hot, the
effective gate capacitance from the gate swing of a typical run (67 fF behind 220 fF, a coupling
ratio of 0.77), and the replica node resistance from its gm at the operating point.

=======================================  ==============================  =========  ==========
Node                                     Devices                         typical    slow_hot
=======================================  ==============================  =========  ==========
Varactor gates                           3.39 kohm, 1.84 pF + 0.37 pF    7.5 ns     9.0 ns
Core gates, differential                 9.8 kohm, 220 fF + 67 fF        2.8 ns     3.4 ns
Core gates, common mode with replica     9.8 kohm + 2 x 2.9 kohm         4.5 ns     5.7 ns
Buffer gates                             10 kohm, 250 fF + 34 fF         2.8 ns     3.4 ns
Bank plates, off, through ct             39 kohm, about 200 fF           8 ns       9.8 ns
=======================================  ==============================  =========  ==========

The bank plates' figure at typical is read from their rise after a change to code 3 (the model
bench's bank_delay run at typical), and scaled for slow_hot. The varactor gates, the bank plates,
the buffer gates and the differential mode of the core gates meet the plan's 10 ns and 5 ns.
The common mode of the core gates sees the replica's own 2.9 kohm (3.7 kohm at slow_hot) as
well, and misses 5 ns at slow_hot. The coupling was cut from 340 to 220 fF for the
oxide (see Device stress), which shortened every core-gate constant by a third but left the
common mode 0.7 ns over. The start-up rows, which that budget protects, pass at both slow
corners, and the miss is listed.

In the frequency benches the whole-period average across the varactor bias resistors decays with
about 11 ns, because the tank common mode itself settles at that pace as the swing grows. The
runs are 60 ns and the window opens at 52 ns, where the worst average is 0.43 mV against the 2 mV
limit (``sim bands slow_hot --schematic``).

Tank and bands
--------------

The inductor model ``cells/vco_inductor.spice`` gives 2.02 nH and Q = 10.0 at 5 GHz and 27 C. The
varactor is 26 sg13_hv_svaricap pairs (0.5 x 9.74 um) behind two 1.84 pF cap_cmim. As the tank
sees it at 1.2 Vpp it runs from 203.9 fF at 0.1 V to 139.7 fF at 1.0 V, a 64.2 fF span (``sim
varactor typical --schematic``). The bank's LSB cell is two cap_cmim in series through a switch,
and the MSB is two LSB cells (see Band bank). A fixed cap_cmim across the tank places the bands.

We sized the varactor and the bank from the plan's two equations. The span and three LSB steps
must reach the 166 fF between 585 and 419 fF, and the LSB stays at 0.6 of the span, so the
overlap is about 40% at typical. On the schematic with a 123 fF fixed capacitor the bands met
every corner:

===========  =======================  =========
Corner       Bands                    Overlap
===========  =======================  =========
typical      4.575 to 5.448 GHz       40.4%
slow_cold    4.496 to 5.394 GHz       35.4%
slow_hot     4.498 to 5.403 GHz       31.5%
fast_cold    4.644 to 5.483 GHz       49.2%
fast_hot     4.669 to 5.515 GHz       46.0%
===========  =======================  =========

(``sim bands CORNER --schematic`` with that capacitor.) The drawn core, varactor and bank then
added about 75 fF, from the tank wiring (36 fF on each tank node in the core, 9 fF in the
varactor, 11 fF in the bank) and from the bank's off state, whose switch fingers couple the
plates. With the bank rebuilt (see Band bank) the fixed capacitor is 73 fF, which puts the drawn
VCO's bands at 4.612 to 5.359 GHz at typical with 47.3% least overlap (``sim bands typical``).

The schematic alone then runs high, 4.840 to 5.842 GHz at typical (``sim bands typical
--schematic`` with no wiring). Its tank is smaller than the drawn one by 54 fF across the tank in
code 0 at 0.1 V and by 69 fF in code 3 at 1.0 V, the difference being the bank's off state.
``make schematic`` therefore adds 126 fF to each tank node through the parameter tank_wiring
(``benches/tank_wiring_schematic.spice``), 63 fF across the tank, which splits the error in
frequency between the two ends. The drawn runs take tank_wiring from
``benches/tank_wiring_drawn.spice``, where it is zero, because their extraction holds the wiring.
With it the schematic's bands land at 4.578 to 5.401 GHz (``sim bands typical --schematic -D
tank_wiring=benches/tank_wiring_schematic.spice``), from 0.72% below the drawn frequency in code 0
at 0.1 V to 0.78% above it in code 3 at 1.0 V.

The varactor's gate buses were first drawn on Metal2, 0.8 um wide and about 156 um on each half,
which put 17.2 ohm in series with each half's gates, 5.7 ohm in effect since the gates are
spread along the bus. No run saw it, since the varactor's own extraction keeps capacitance only,
and at slow_hot it added about 4% to the tank loss. The buses are now 1.6 um on Metal2 and
Metal3 strapped through a via2 strip, 4.3 ohm a half and 1.43 ohm in effect, about 1% of the tank
loss. The straps add gate capacitance (16.5 to 31.3 fF to VSS, 10.1 to 18.8 fF to VTUNE), which
the extraction does hold. At slow_hot the drawn loop gain went from 1.252 to 1.239, t90 from 30.5
to 31.9 ns and the final swing from 1116 to 1093 mVpp (``sim loop_gain slow_hot`` and ``sim
startup slow_hot`` before and after), because the runs see the added capacitance and not the
resistance that the strap removed. The remaining 1.43 ohm is left out of the extraction.

Band bank
---------

Each unit cell is two 93 fF cap_cmim (9.5 x 6.5 um), one from each tank node, in series through an
NMOS switch of five 8.27 um fingers, about 15 ohm on. The LSB is one cell and the MSB two, each
on its own switch gate. The cell's two plates return to a plate_bias node through 39 kohm each,
and that node is what sets the switch's stress.

- An on cell's plate_bias sits at 30 to 45 mV, set by 51 kohm from ct against a 1 um pull-down
  whose gate is the switch gate. The plates then stay above VSS at the ripple's troughs, so the
  switch's junctions stay reverse-biased and its gate-to-channel voltage stays under the limit.
- An off cell's plate_bias is on ct through an 8 um transmission gate, which conducts at
  mid-supply on either half. The plates swing about ct, the middle of their swing, so the off
  switch keeps its gate-to-drain voltage near 1.1 V at fast_cold.
- The switch gates are driven by an inverter four times sg13g2_inv_1 and held by 1.2 pF to VSS
  and 51 kohm to ct. An on switch couples the tank's second harmonic onto its gate through the
  channel, and the capacitor shunts it, while the resistor holds the gate 2 to 6 mV inside the
  rails, so that the gate never passes the rail on a ripple.
- Each band-code pin is filtered by 51 kohm and 150 fF before its inverter. The kit inverter that
  drives the pin kicks it about 3.4 mV past its rail at each edge, which the bank's inverter would
  otherwise see across its oxide at 1.32 V.

The filter and the hold capacitor make the bank slow. On a step up in code, from code 0 to code 3
with every cell turning off, the MSB switch gate crosses half the supply 11.6 ns after the pin
does at typical (model bench, bank_delay run on the extracted bank), and the plates reach their
new level later still. A step down, which turns cells on, takes longer, and no run of the project
times it. At power-up every cell is on (code 0) until the filters charge, so the
VCO starts in code 0 and moves to its code when the bank does. The band code is a static setting
of the PLL's calibration, and the model holds the step-up delay for a change in either direction.

The bank draws about 24 uA from VDD through the two trim resistors in every code, and 12 and
25 uA more through the lift resistors of an on LSB and MSB (from the element values).

The step is set against the varactor's span. It must stay at about 0.6 of the least span, so
that neighbouring bands overlap by about 40%, and the drawn cell adds junction and wiring
capacitance on the plates, so the cell was sized on its drawn step at fast_cold. The drawn step
is 28.0, 32.0 and 36.0 fF at fast_cold, typical and slow_hot (``signoff run
signoff/vco_bank.toml``), 0.63 of the drawn varactor's 57.4 fF span at slow_hot. In code 3 the
bank with the fixed capacitor adds 125.5 fF to the tank at typical, and in code 0 221.5 fF.

Supply pushing
--------------

Pushing at mid-band is 129.5 MHz/V on the schematic (``sim pushing typical --schematic``), with a
differential swing of 2007 mVpp at 1.15 V and 2267 mVpp at 1.25 V. The swing is set by the rails
at typical. We broke it down by replacing one block at a time with a fixed ideal capacitor of
about its mid-band value (scratch runs of the same deck, 60 ns, from the operating point):

================================  =============  ===============
Block replaced                    Frequency      Pushing
================================  =============  ===============
none                              5.086 GHz      130 MHz/V
varactor, by 118 fF               5.348 GHz      94 MHz/V
bank, by 185 fF                   5.139 GHz      144 MHz/V
buffer, by 25 fF on each side     5.068 GHz      115 MHz/V
================================  =============  ===============

The core gives about 95 MHz/V, the varactor about 35 MHz/V and the buffer about 15 MHz/V. The
bank's fixed stand-in moved the frequency, and the 14 MHz/V rise there is within the spread of
such runs. This is within the plan's 200, 60 and 15 MHz/V. The varactor gates stay on VSS,
because no bias that holds against the supply was tried.

Buffer
------

The buffer devices are 13 um at 0.2 um, half the core NMOS, with one square of rppd in each
source. Their gates are AC-coupled from the tank through 250 fF and biased on ct through
10 kohm (see Device stress). They draw 0.69 mA at typical against the core's 2.08 mA and give at
least 515 mVpp at the divider input (slow_hot), both from the clean-clone CI run.

Real-number model
-----------------

``model/vco_model.sv`` stands in for the transistors in the PLL simulations. Its equations:

- f = 1/(2 pi sqrt(L C)) with C = C_fixed + C_bank(code) + C_var(VTUNE, A), moved by the supply
  through a pushing term about the corner supply.
- C_var is the small-signal C-V of the varactor as the tank sees it, averaged over the gate swing
  with the describing-function weight 2 sin^2 theta, the gate swinging s A/4 about the well, where
  s is the share of the tank swing that reaches the gates.
- Running, the core draws I = k (VDD - V_knee) + a A, and the swing is A = g (8/pi) I R(f, code),
  solved together, up to 2.2 VDD. Before it starts the core draws its DC current, a line of its own.
  R(f, code) comes from two tables, code 3 and code 0, with the bank's loss scaled by the number
  of cells that are on, and so does g, which is fitted at a point in each of the two codes. With
  one g, fitted in code 3, the swing read 10.3% high in code 0 at 0.1 V at slow_hot (``sim model
  slow_hot``), where the tank's large-signal loss exceeds its small-signal table.
- The envelope grows at 1/tau = (G R - 1)/(2 R C), with R and C the tank's at the setting and G the
  pairs' conductance, which moves with the supply. The pairs' bias settles with tau_b, so the
  swing reaches 90% after (2 R C (ln(A/1 mV) + 0.725) + G R tau_b)/(G R - 1).

f and A depend on each other through R(f), so the model iterates until the frequency moves by less
than 1e-10. The swing-averaged C-V is tabulated on a grid of 10 mV in VTUNE and 20 mVpp in swing,
each node worked out the first time it is needed, so that a VTUNE update costs a look-up. In
the benchmark of ``tests/model`` in Icarus an update evaluates the C-V 2.3 times with the table
and 307 times without it. In the clean-clone CI run 10,000 updates took 4.5 s, about 67 s without
the table, and 50,000 output edges 0.7 s. The table stays within 0.01% of the equations over the
tuning range.

Start-up is timed from the later of the supply passing the level where the loop gain reaches one
and the band code becoming known. An unknown code holds READY low and the clocks unknown, and a
supply that falls under the level arms the start-up again. The bank takes a new code only after
its own delay, and at power-up it holds code 0, so a start-up in another code grows in code 0
until the bank changes and in its own code after it, and READY rises no sooner than the bank.
The model warns below 1.08 V, with VTUNE outside 0.1 to 1.0 V, and where the loop gain is at or
under one.

The parameters come from the model bench at each corner (``benches/model.tcl``), which simulates
the blocks that the other benches simulate, extracted where drawn:

- vco_inductor alone, .ac at 100 MHz, for L;
- vco_varactor alone, .ac at 5 GHz with the well swept from -0.8 to 1.8 V, for C and s;
- vco_bank alone in each code at 2 Vpp, for C_bank, and from code 0 to code 3 for its delay;
- the whole VCO's loop gain in code 0 at 0.1 V at two supplies, for the start level, the code-0
  tank table and G's supply term;
- start-ups from the 100 ps supply edge with the 1 mV seed in code 0 at 0.1 V (G from the
  growth, tau_b from t90) and code 3 at 1.0 V (the code-3 tank table and the DC current);
- the whole VCO from its operating point in every code at 0.1, 0.25, 0.4, 0.55, 0.7, 0.85 and
  1.0 V, two of which fix C_fixed, k, V_knee, a and g, and code 2 at 0.55 V 50 mV either side of
  the corner supply for the pushing.

The model is then run in Icarus at the same points and start-ups, and rows model_frequency,
model_current, model_amplitude and model_startup hold it within 1%, 5% and 10% of the transistors
and within 20% or 3 ns, whichever is larger, on the start-up delay. The code-1 points run first,
since a crossed band code moves them furthest, and the bench stops at the first point over the
frequency limit. The Verilator comparison runs in ``make curves``.

The fits are held by known answers in ``tests/model``: ``fit_test.tcl`` gives the bench's own
fitting steps synthetic envelopes of known tau and delay and closed-form points, and the
testbench runs the model on a hand-written parameter file with flat tables, where frequency,
current, swing and start-up delay have closed forms. On a scratch copy a doubled slope or
time constant fails in each place where it could be doubled: doubling the running-current slope
that the bench fits fails ``running_slope`` in ``fit_test.tcl``, doubling the fitted envelope time
constant fails ``envelope_fast`` and ``envelope_slow``, and doubling the model's own current slope
or its start-up time constant (2 R C written as 4 R C) fails 5 and 6 known-answer checks of the
testbench with ``flat.params``.

Results of the model bench at every corner, in the clean-clone CI run (worst point of 30 for
frequency, current and swing, and the start-up error over its tolerance, 20% or 3 ns):

==========  =========  =======  ======  ========  ===============  ===============  ==========
Corner      Frequency  Current  Swing   Start-up  Code 0 at 0.1 V  Code 3 at 1.0 V  Bank delay
                                                  model / VCO      model / VCO
==========  =========  =======  ======  ========  ===============  ===============  ==========
typical     0.074%     0.82%    0.91%   9%        7.50 / 7.50 ns   11.60 / 11.88    11.6 ns
slow_cold   0.111%     3.14%    2.08%   88%       13.39 / 13.39    17.07 / 14.42    17.1 ns
slow_hot    0.198%     1.34%    6.15%   60%       34.03 / 34.02    21.25 / 18.97    15.8 ns
fast_cold   0.128%     1.41%    0.47%   6%        2.93 / 2.93      8.78 / 8.97      8.8 ns
fast_hot    0.142%     0.32%    0.38%   14%       4.48 / 4.48      8.63 / 9.04      8.6 ns
==========  =========  =======  ======  ========  ===============  ===============  ==========

The code-0 start-up is where G and tau_b are fitted, so it agrees by construction, and the code-3
start-up is the prediction that the row checks. At slow_cold the model's code-3 start-up is the
bank delay itself, 17.07 ns, because the VCO has grown in code 0 by then, while the transistors
reach 90% at 14.42 ns. The delay is timed in the bank-alone run from a pin edge with the supply
up, and in the power-up run the bank changes about 2.65 ns sooner. That is the largest start-up
error, 88% of its tolerance.

Extraction and mismatch
-----------------------

The project's own extraction merges each device's fingers, and first wrote them as the finger's
width with M=8, so that the eight copies shared one mismatch draw while the schematic's w=26u ng=8
draws once for the whole width. It now writes the total width and the finger count (w=26u ng=8),
with the junction areas and perimeters summed, so that the drawn 30-sample sets draw as the
schematic does. The three 30-sample rows moved between the clean-clone CI runs before and after:
startup_mismatch from 16.2 ns (sample 3) to 14.2 ns (sample 17), startup_final_swing_mismatch from
1680 to 1643 mVpp (sample 8 to sample 30) and amplitude_imbalance from 0.267% to 0.222% (sample 13
in both). The same runs also carry the new bank, the 220 fF coupling and the AC-coupled buffer, so
the moves are not the extraction's alone.

Crossings
---------

``make crossings`` runs the varactor, core_share, startup, steady, output and bands benches on
the drawn VCO at five crossings of the ranges, each corner added to the sign-off configuration by
``benches/crossings.toml``: ss at 1.08 V and -40 C, ff at 1.08 V and 85 C, ss transistors with the
fast passives at 1.08 V and 85 C, ff transistors with the slow passives at 1.32 V and -40 C, and
ss at 1.32 V and -40 C.
Its record is below, at the end of these notes.

Design failures
---------------

- **Inductor half the intended value.** The first model wrote both halves from the outer
  terminal to the centre tap, so a differential current flowed against one dot and the coupling
  subtracted. Fix: the second half is written from the centre-tap side. This slip was first
  planted as the circuit fault, but with 0.67 nH the tank oscillates only at the fast corners,
  and signoff counts the runs that give no figure as a crash, not a catch. The planted fault is
  now the tank routing typed ten times too large, which moves every band by 7% and still
  oscillates.
- **Core current a tenth of the estimate.** Single-finger PMOS devices of 30 to 80 um lose most
  of their current in the kit model. Fix: 5 um PMOS fingers.
- **Transient stops at 85 C.** The kit's sg13_hv_svaricap has a well-to-substrate diode with a
  0.1 V built-in potential, which ngspice's default temperature update drives below zero above
  about 50 C. Every bench sets ``tlevc=1`` on that diode in each pair by ``altermod``.
- **Bands and pushing of the DC-coupled core.** The first cut's core was 60% of the tank, so its
  bias and swing moved the bands by 5% across the corners and pushed 1002 MHz/V. Fix: the
  AC-coupled core described above.
- **Start-up weak at slow_hot.** The first AC-coupled sizes (13 and 25 um pairs, replicas fed
  through 52 kohm) did not start at slow_hot, with a loop gain of 0.8 in a scratch AC run. Fix:
  26 and 40 um pairs and replicas fed through 10 to 13 kohm. The NMOS went to 0.2 um for the
  oxide at fast_cold (1.22 V against 1.32 V at 0.13 um), at a small cost in loop gain.
- **Pseudo-resistance drop of 79 mV at slow_cold.** With the replica current raised, the NMOS
  pseudo-resistances dropped 79 mV against the 60 mV budget, and widening them alone pulled ct
  down with the current. Fix: 2 x 180 um, and the NMOS replica fed through 13 kohm instead of
  10 kohm, which raises ct. The drops are 53 and 47 mV.
- **Mid-band at the upper limit.** The first tank placed code 2 at 0.55 V at 5.197 GHz, because
  with 40% overlap code 2 sits high in the range. Fix: 21 fF more fixed capacitance, which put it
  at 5.086 GHz on the schematic.
- **Varactor gates held for 0.2 us.** The first cut's varactor bias (51 kohm, 3.76 pF) had not
  settled within a frequency run. Fix: 3.39 kohm and 1.84 pF, and the settle check in every
  frequency script.
- **Extracted tank 75 fF larger.** See the tank section. The varactor's own extraction at first
  also kept what Magic found inside each varicap cell, which the kit model already holds, and
  added another 26 fF. Fix: the layout script leaves out the capacitance inside the varicap cells
  and keeps the 186 fF of wiring around them, two thirds of Magic's total.
- **Extracted whole-VCO runs three times slower.** The extraction that signoff writes keeps every
  finger as a device, about a hundred in the core and seventy in the bank. Fix: the core and bank
  layout scripts write their own flat extraction with merged fingers and joined resistor
  segments, which signoff checks against the schematic as it checks Magic's. Even so the bank
  ran twice as slow as its schematic, from 450 capacitors under 0.1 fF (8 fF in all) on its
  resistor bodies and bit lines. The own extraction leaves out capacitors under 0.1 fF, after
  which the drawn VCO runs as fast as the schematic.

- **Bank switches over the oxide limit.** The off plates sat at VDD through 51 kohm and followed
  76% of the tank swing, 1.85 V from gate to drain at fast_cold, and the oxide row listed core
  devices only. Fix: off plates on ct, on plates lifted off VSS, and every sg13_lv device in the
  stress bench's table (see Device stress and Band bank).
- **On plates below VSS.** With an on cell's plates pulled to exactly VSS the ripple took them
  below it, forward-biasing the switch junctions. Fix: 51 kohm from ct against a 1 um pull-down,
  which holds them at 30 to 45 mV.
- **Ripple on an on switch gate.** The on switch couples the tank's second harmonic through its
  channel onto its gate, which then passed the rail. Fix: 1.2 pF hold capacitor and 51 kohm to ct
  on each switch gate.
- **Kicks past the rail at the bank's inputs.** The kit inverter that drives a band-code pin kicks
  it about 3.4 mV past its rail at each edge, and the bank's own inverter, four times
  sg13g2_inv_1, kicked its output through its Miller capacitance. Either is enough to pass 1.32 V
  with the supply at 1.32 V. Fix: 51 kohm and 150 fF before each inverter, and the hold capacitor
  on its output. The stress bench drives the band code, a static setting, with 1 ns edges, since
  a 100 ps edge kicks a kit inverter's output about 30 mV past its rail.
- **Slow off plates.** 2 um pass devices were too resistive for the off plates to settle within a
  frequency run. Fix: 8 um transmission gates.
- **Core oxide at slow silicon and 1.32 V.** The core read 1.334 to 1.351 V over 30 samples at
  slow_cold with the supplies at 1.32 V. Fix: coupling cut from 340 to 220 fF.
- **Buffer gate-to-drain at 1.333 V.** Once the bank was fixed, Mb1, its gate on tn, was the worst
  device. Fix: buffer gates AC-coupled through 250 fF and biased on ct.
- **Start-up script assumed the supply edge at 0.** Fix: the script finds the edge in the
  record's supply column, and a record whose supply is up from its first sample fails.
- **Model start-up four times early in code 3.** With the growth rate taken from the tank, the
  model started in 4.6 ns in code 3 at 1.0 V against the transistors' 11.9 ns at typical, because
  the bank holds every cell on until its input filters charge, and the VCO starts in code 0 and
  then moves. Fix: the model bench measures the bank's delay and the model holds code 0 for that
  long from power-up.

- **Model swing high in code 0 at slow_hot.** With one swing gain, fitted in code 3, the model read
  10.28% high in code 0 at 0.1 V at slow_hot, over the 10% of its row. Fix: a second gain fitted
  at the code-0 calibration point, moved with the number of cells on as the loss is. Rerunning the
  model alone on that run's parameters with the second gain put the worst point at 5.7%.

- **Model current high in code 3 at fast_cold.** The model's swing ceiling of 2 VDD clipped the
  code-3 swing at 1.32 V, which the transistors pass by 1.4%, and the swing term of the current
  line turned that into a current 4.1% high (``sim model fast_cold``). Fix: the ceiling at 2.2 VDD,
  where it only holds a fit whose swing term has turned positive. Rerunning the model alone on
  that run's parameters put the worst current error at 0.4%.

- **Operating points far outside the rails.** With the new bank, a run that followed another in
  the same deck solved its operating point from the last transient's state and came out with ct
  at -1.03 V (steady, code 3, slow_cold), 2.10 V (output, code 0, slow_cold) or -0.89 V (steady,
  code 3, slow_hot), with tp 2.5 V away from ct, which the inductor cannot hold at DC. The
  varactor and core gates were then still recovering at the end of the run and the settle check
  failed (``make schematic``, ``sim output slow_cold`` and the clean-clone CI run at slow_hot). A
  fresh operating point of the same circuit found ct at 0.43 to 0.44 V. A first guess for ct by
  ``.nodeset`` cured slow_cold but not slow_hot. Fix: every later run of a deck starts with
  ``reset``, which solves its operating point from scratch, and sets its save list and the
  varicap fix again.

- **Hold plates under M5.f.** The two bits' hold capacitors face each other across the centre
  line with Metal5 bottom plates 29.48 um wide, and stood 0.52 um apart over a 29.48 um run,
  under M5.f's 0.6 um. The kit deck's check is shielded, as the rule script's was, and a shielded
  check does not judge two wide lines facing each other. Fix: the hold capacitors 15.05 um off the
  centre line, 0.62 um apart (``make rules``), and the rule script's spacing check unshielded,
  with known-answer cases of two wide lines on Metal1 to Metal5 and TopMetal2.
- **Model build over 15 minutes in Verilator.** The swing average looped over a fixed array of
  64 angles. Verilator unrolled that loop, and the eight iterations of the operating point, inside
  every inlined call, and wrote 154 MB of C++ for the testbench and 70 MB for the comparison top.
  The testbench took 578 s to build alone (the build command of ``tests/model`` run by hand), and
  over 900 s beside the sign-off runs in CI, where ``tests/model`` stops a build. Fix: the angle
  tables are sized at time 0 and the average loops to their size, which leaves 8.0 and 4.1 MB of
  C++, built alone in 57 and 38 s.

Attempts on missed limits
-------------------------

Supply pushing (at most 300 MHz/V at mid-band, typical), now met:

1. First cut, pseudo-resistances of 60 and 160 um: 1002 MHz/V.
2. Pseudo-resistances a third as wide: 1300 MHz/V.
3. AC-coupled core with replica bias: 130 MHz/V on the schematic.

Band coverage (band_low, band_high), now met on the schematic at every corner with the third
attempt, the AC-coupled core. The first two were the first cut's sizing and its 30 fF LSB.

Loop gain of 2.5 at slow_hot (a plan figure without a row):

1. First cut: 1.78.
2. AC-coupled core, 13 and 25 um pairs: 0.8 to 1.1 with 52 and 15 kohm replica feeds.
3. 26 and 40 um pairs, wider pseudo-resistances, more replica current: 1.47 on the schematic.

The figure now stands at 1.24 on the schematic and 1.22 drawn, after the coupling was cut for the
oxide and the drawn blocks moved the bands down.

Crossings record
----------------

``make crossings`` on the drawn blocks, every bench run once (``build/crossings/CORNER/BENCH.log``).
This record predates the new bank, the 220 fF coupling and the AC-coupled buffer, and was not
rerun for this version; the stress bench has joined the target since.
No block stopped working and no row was missed. The closest figures are band_low at ss with the
fast passives (4.749 GHz, 1% inside the limit), band_high at ff with the slow passives
(5.240 GHz, 0.8% inside), and the oxide peak at ss, 1.32 V and -40 C (1.308 V, 12 mV inside),
so those three crossings stay in the make target. The fifth crossing was added after the swing
plot's steady runs at 1.32 V showed that slow silicon at the top of the supply stresses the
oxide more than the fast corners do. There the replica bias holds the NMOS gates 204 mV beyond
ct, against 118 mV at fast_cold.

==============================  ============  ============  ============  ================  ============
Figure                          ss, 1.08 V,   ff, 1.08 V,   ss, fast      ff, slow          ss, 1.32 V,
                                -40 C         85 C          passives,     passives,         -40 C
                                                            1.08 V, 85 C  1.32 V, -40 C
==============================  ============  ============  ============  ================  ============
Bands, GHz                      4.538-5.341   4.687-5.423   4.749-5.484   4.453-5.240       4.513-5.299
Least overlap                   41.6%         53.5%         48.7%         45.6%             39.4%
Mid-band (code 2, 0.55 V), GHz  5.020         5.129         5.191         4.914             4.975
Divider swing, mVpp             824           1124          646           1905              1653
Start-up t90, ns                15.5          9.0           21.7          2.8               5.4
Tank swing (steady), mVpp       1697          1593          1308          2566              2445
Core current, mA                1.30          1.99          1.53          2.44              2.12
Oxide peak, V                   1.117         0.973         1.043         1.217             1.308
Varactor span, fF               63.1          60.1          54.4          69.9              63.1
Core share, fF                  137           138           134           138               133
==============================  ============  ============  ============  ================  ============
