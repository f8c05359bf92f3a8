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

Start-up margin
---------------

The plan asks for a small-signal loop gain of 2.5 in code 0 at 0.1 V at both slow corners. The
bench ``loop_gain`` takes the pairs' negative conductance from each device's gm and its AC gate
and source voltages, and the rest of the tank from Re(Y) of the whole circuit:

===========  ==========  =============  =============
Corner       Loop gain   G_core         G_tank
===========  ==========  =============  =============
slow_cold    2.33        4.57 mS        1.96 mS
slow_hot     1.47        4.11 mS        2.80 mS
typical      2.38        5.86 mS        2.46 mS
===========  ==========  =============  =============

(``sim loop_gain CORNER --schematic``, at 4.8 GHz.) At slow_hot the inductor alone is 2.2 mS at
4.7 GHz and 85 C, and 2.5 would need about 7 mS from the pairs, or about twice the current.
The drawn tank runs at 4.55 GHz there, where the inductor's parallel resistance is lower, and
the loop gain falls to 2.09 at slow_cold and 1.30 at slow_hot (``sim loop_gain CORNER``). The oscillator still starts in 28 ns at
slow_hot and 15 ns at slow_cold from the supply edge (``sim startup CORNER --schematic``), and
every sample of the slow_cold set starts within 15.5 ns (``sim startup slow_cold --samples 30
--schematic``). The plan's 2.5 stays listed as unmet.

Bias time constants
-------------------

Every AC-coupled node on the tank returns to its bias through rppd. The time constants below are
computed from the element values, with rppd 1.11 and cap_cmim 1.10 times typical at slow_hot, the
effective gate capacitance from the gate swing of a typical run (67 fF behind 340 fF, a coupling
ratio of 0.835), and the replica node resistance from its gm at the operating point.

=======================================  ==============================  =========  ==========
Node                                     Devices                         typical    slow_hot
=======================================  ==============================  =========  ==========
Varactor gates                           3.39 kohm, 1.84 pF + 0.37 pF    7.5 ns     9.0 ns
Core gates, differential                 9.8 kohm, 340 fF + 67 fF        4.0 ns     4.8 ns
Core gates, common mode with replica     9.8 kohm + 2 x 2.9 kohm         6.3 ns     8.1 ns
=======================================  ==============================  =========  ==========

The varactor gates and the differential mode of the core gates meet the plan's 10 ns and 5 ns.
The common mode of the core gates sees the replica's own 2.9 kohm (3.7 kohm at slow_hot) as
well, and misses 5 ns. Lowering it would need about four times the replica current, or a
coupling ratio under the plan's five. The start-up rows, which that budget protects, pass at both
slow corners, and the miss is listed.

In the frequency benches the whole-period average across the varactor bias resistors decays with
about 11 ns, because the tank common mode itself settles at that pace as the swing grows. The
runs are 60 ns and the window opens at 52 ns, where the worst average is 0.43 mV against the 2 mV
limit (``sim bands slow_hot --schematic``).

Tank and bands
--------------

The inductor model ``cells/vco_inductor.spice`` gives 2.02 nH and Q = 10.0 at 5 GHz and 27 C. The
varactor is 26 sg13_hv_svaricap pairs (0.5 x 9.74 um) behind two 1.84 pF cap_cmim. As the tank
sees it at 1.2 Vpp it runs from 203.9 fF at 0.1 V to 139.7 fF at 1.0 V, a 64.2 fF span (``sim
varactor typical --schematic``). The bank's LSB cell is two 98 fF cap_cmim with a 43.85 um switch
between them, a 38.5 fF step at 2 Vpp, and the MSB is two LSB cells. A fixed cap_cmim across the
tank places the bands.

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
added about 75 fF: 70 fF in code 0 at 0.1 V and 82 fF in code 3 at 1.0 V, from the tank wiring
(36 fF on each tank node in the core, 9 fF in the varactor, 11 fF in the bank) and from the bank's
off state, whose switch fingers couple the plates. The fixed capacitor was cut to 55 fF, which
puts the drawn VCO's code 2 at 0.55 V at 5.054 GHz and its bands at 4.600 to 5.363 GHz at typical
(``sim output typical``). The schematic alone now runs about 7% high. The figures of record are
the drawn ones in the README.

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
source. They draw 0.75 mA at typical against the core's 2.08 mA and give at least 637 mVpp at the
divider input (slow_hot, ``sim output slow_hot --schematic``).

Real-number model
-----------------

``model/vco_model.sv`` stands in for the transistors in the PLL simulations. Its equations are
those of the plan:

- f = 1/(2 pi sqrt(L C)) with C = C_fixed + C_bank(code) + C_var(VTUNE, A).
- C_var is the small-signal C-V of the varactor as the tank sees it, averaged over the gate swing
  with the describing-function weight 2 sin^2 theta, the gate swinging s A/4 about the well, where
  s is the share of the tank swing that reaches the gates through the coupling capacitors.
- The core current is linear in the supply above a knee, the amplitude is (8/pi) I R(f) up to a
  ceiling proportional to the supply, and the start-up delay is t0 + tau ln(A / 1 mV).

f and A depend on each other through R(f), so the model iterates six times. The parameters come
from the model bench at each corner (``benches/model.tcl``), which simulates the blocks that the
other benches simulate, extracted where drawn:

- vco_varactor alone, .ac at 5 GHz with the well swept from -0.8 to 1.8 V, for C and s;
- vco_bank alone in each code, driven at the swing and common mode of the whole-VCO run below;
- the whole VCO in code 3 at 1.0 V, from a 100 ps supply edge with the 1 mV seed for 100 ns.
  Its last 8 ns give the frequency (with the settle check of the frequency benches), the swing
  and the current, which set C_fixed, the current slope and the amplitude ceiling. Its envelope
  growth between 10 mV and a tenth of the final swing gives tau, and its t90 gives t0. Before the
  transient, .ac at the operating point gives the tank resistance from 4 to 6 GHz with the pairs'
  negative conductance taken off, and a DC sweep of the supply gives the knee of the current.

The bench then runs the whole VCO in every code at 0.1, 0.25, 0.55, 0.85 and 1.0 V (60 ns from
the operating point, window 52 to 60 ns, settle check as in the frequency benches) and a second
start-up in code 0 at 0.1 V, and compares the model in Icarus and in Verilator at the same points.

The first comparison, a scratch average of the C-V over the swing without the weight against the
points of ``sim bands typical``, read up to 0.37% high at the bottom of each band. With the
describing-function weight the error was under 0.1% there.

Results of ``make curves`` (the model bench at every corner, drawn blocks):

==========  ==========  ===========  ===========  ==================  ==========
Corner      Frequency   Current      Amplitude    Start-up, code 0    C_fixed
            worst       worst        worst        model / VCO
==========  ==========  ===========  ===========  ==================  ==========
typical     0.064%      9.9%         7.5%         3.8 / 6.8 ns        167.7 fF
slow_cold   0.126%      9.5%         9.9%         7.8 / 15.6 ns       162.6 fF
slow_hot    0.203%      4.2%         5.5%         11.0 / 33.4 ns      161.4 fF
fast_cold   0.112%      9.2%         2.9%         1.9 / 2.5 ns        176.3 fF
fast_hot    0.114%      9.2%         3.4%         2.5 / 3.6 ns        171.2 fF
==========  ==========  ===========  ===========  ==================  ==========

The frequency follows the transistors within 0.21% at every point, against the 1% limit. Icarus
and Verilator print the same frequencies to nine digits. The other three figures are printed
without a limit, and the model is weaker there:

- The model's current depends on the supply alone. The transistors draw up to 10% more in
  code 0 than in code 3, where the model is calibrated.
- The amplitude is set by the rails in the calibration run at every corner, and the model then
  lowers it at lower frequencies through R(f). The transistors' swing falls less than that.
- The start-up delay takes tau from code 3, where the loop gain is highest. In code 0 at 0.1 V
  the envelope grows more slowly, so the model starts early by 0.6 to 22 ns, most at slow_hot. A PLL simulation that needs the start-up time should add the
  difference or use the startup row's 34.9 ns.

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

Crossings record
----------------

``make crossings`` on the drawn blocks, every bench run once (``build/crossings/CORNER/BENCH.log``).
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
