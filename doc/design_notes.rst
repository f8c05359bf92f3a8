Design notes
============

These notes record how the first transistor-level cut of the VCO was sized, what it achieves
and where it falls short. Every figure is from the schematic with junction areas and the
estimated wire loads, and names the run that made it. ``sim BENCH CORNER`` below is short for
``signoff sim signoff/vco.toml BENCH --corner CORNER --samples 0``, and ``characterise`` for
``make characterise``, whose logs are ``build/characterise/CORNER/DECK.log``.

Changes from the published design
---------------------------------

The core follows the low-power VCO of the reference design (Zhou et al., "A low power low phase
noise LC voltage-controlled oscillator", section 2): a complementary cross-coupled pair with
double pseudo-resistances in series with both pairs, their gates on the centre tap of the
inductor. We changed two things.

- No adaptive body bias. The published core used it at 1.5 V to hold the thresholds across
  process. Here the bodies sit on their rails, so the headroom at slow silicon must come from the
  device lengths, the pair widths and pseudo-resistances that give up most of their drop.
- 1.2 V sg13_lv devices on a 1.08 to 1.32 V supply instead of 1.5 V. The stack of one NMOS and
  one PMOS gate-source voltage plus both pseudo-resistance drops must fit in 1.08 V at ss and
  -40 C.

Device choice and headroom
--------------------------

The sweep ``benches/characterise/mos_sweep.sp`` (``characterise``, corners typical and
slow_cold) takes each device diode-connected at 5, 10 and 20 uA/um against length. At 5 uA/um,
about the density that the pairs run at on slow silicon:

========  ============  ============  ============  ============
Length    Vgs NMOS      Vsg PMOS      Vgs NMOS      Vsg PMOS
          slow_cold     slow_cold     typical       typical
========  ============  ============  ============  ============
0.13 um   550 mV        613 mV        460 mV        516 mV
0.25 um   468 mV        619 mV        384 mV        555 mV
========  ============  ============  ============  ============

The halo implant lowers the NMOS threshold by about 90 mV from 0.13 to 0.25 um, while the PMOS
is lowest at the shortest length. The NMOS pair therefore takes 0.25 um and the PMOS pair
0.13 um. The NMOS pseudo-resistances take 0.5 um, where the NMOS threshold is lowest (340 mV at
slow_cold), so that they need little width for a small drop.

The kit's PMOS model loses current steeply once a single finger is wider than about 15 um (at
30 um a finger it carries a fifteenth of the current per micron of a 10 um finger), so every
PMOS is drawn in 5 um fingers and every NMOS in fingers of 5 to 11 um.

The headroom at slow, 1.08 V, -40 C is taken from the operating point of the whole VCO in code
0 at 0.1 V (``sim steady slow_cold``):

=============================  ============  ==========
Element                        Budget        As built
=============================  ============  ==========
Vsd of Mp3, Mp4                at most 40    30 mV
Vsg of Mp1, Mp2                from sweep    565 mV
Vgs of Mn1, Mn2                from sweep    455 mV
Vds of Mn3, Mn4                at most 40    31 mV
Sum                            1080 mV       1081 mV
=============================  ============  ==========

The pairs then run near 4 uA/um. The small-signal loop gain at start-up, printed by the
start-up bench from the operating point and an .ac run of the whole tank, is 2.31 at slow_cold
(``sim startup slow_cold``) and 1.78 at slow_hot (``sim startup slow_hot``), against the 2.5 of
the plan. Start-up still takes 6.6 and 6.8 ns there.

Pseudo-resistance drop
----------------------

The plan asks for at least 150 mV on each pseudo-resistance at typical, so that the drop holds
the typical current down. With these thresholds that drop cannot be had together with a start-up
margin at the slow corners, because the pseudo-resistances track the pairs' thresholds and keep
roughly the same share of the stack at every corner. A DC sweep of the core alone (pairs of
40 and 80 um, pseudo-resistances scaled by a ratio r of the pair width) showed the trade:

======  ==================  ========================  =====================
r       drops, typical      loop gain, slow_cold      typical current
======  ==================  ========================  =====================
0.25    132 / 175 mV        0.72                      0.39 mA
1       68 / 104 mV         1.51                      1.14 mA
3       31 / 52 mV          2.11                      1.94 mA
======  ==================  ========================  =====================

We kept the start-up margin. The drops are 78 mV on each side at typical (``sim steady
typical``), and the core draws 1.92 mA there, inside the 3.0 mA limit. The 150 mV target of the
plan is not met and is listed in signoff/pending.

Tank
----

The inductor model ``cells/vco_inductor.spice`` gives 2.02 nH and Q = 10.0 at 5 GHz and 27 C in
an .ac run of the block alone. Its series resistance follows the TopMetal2 temperature
coefficient.

The varactor and bank were characterised alone by ``benches/characterise/varactor_cv.sp`` and
``benches/characterise/bank_cap.sp`` (``characterise``, typical, slow_cold, fast_hot) with a
differential 5 GHz drive, the capacitance taken as the fundamental of the current over ten whole
cycles. The signoff bench ``varactor`` repeats the span at every corner.

- The varactor is 16 sg13_hv_svaricap pairs (0.5 x 9.74 um) behind two 3.76 pF cap_cmim. As the
  tank sees it at 1.2 Vpp it runs from 150.1 fF at 0.1 V to 98.3 fF at 1.0 V, a span of
  51.9 fF (``sim varactor typical``). The bare devices give 61 fF, so coupling and averaging
  over the swing take 15%. Its loss is above 14.9 kohm differential at every point.
- The bank LSB cell is two 78 fF cap_cmim with a 34.6 um switch between them, a 30.2 fF step at
  1.2 Vpp, 0.58 of the varactor span. The MSB is two LSB cells. The bank is 118.1 fF in code 0
  and 27.6 fF in code 3, and its loss is 12.2 kohm in code 0 (``characterise``, bank_cap,
  typical).

The whole tank, from the frequencies of ``sim bands typical`` and the 2.02 nH, is 580 fF in code
0 at 0.1 V and 452 fF in code 3 at 1.0 V:

================================================  ===========
Part of the differential tank at typical          Capacitance
================================================  ===========
Varactor, 0.1 to 1.0 V, 1.2 Vpp                   150 to 98 fF
Bank, code 0 to code 3                            118 to 28 fF
Fixed part (core, buffer, inductor, wiring)       312 to 326 fF
================================================  ===========

The fixed part is over the 270 fF of the plan and well over the 200 fF that the span check
allows for a 44 fF span, because the pair widths were chosen for start-up at slow silicon. The
larger span of the varactor and the 30 fF LSB make up for it at typical, where the bands cover
4.654 to 5.309 GHz with 41% overlap (``sim bands typical``).

Results now
-----------

The table of rows is in the README, from the CI run of ``signoff run signoff/vco.toml``.

Design failures
---------------

- **Inductor half the intended value.** The first model wrote both halves from the outer
  terminal to the centre tap, so a differential current flowed against one dot and the coupling
  subtracted: 0.67 nH instead of 2 nH, and a 8.6 GHz oscillation in the first trial. Fix: the
  second half is written from the centre-tap side.
- **Core current a tenth of the estimate.** The first core used single-finger PMOS devices of 30
  to 80 um. The kit model raises the PMOS threshold sharply for fingers wider than about 15 um,
  and the slow_cold stack carried 10 uA. Fix: 5 um PMOS fingers, 10 um NMOS fingers.
- **Buffer drew more than the core.** The buffer gates sit on ct, so the half-width pair drew
  2.4 mA against 1.7 mA in the core at typical. Fix: 140 ohm rppd source degeneration in each
  device, after which it draws 1.64 mA against 1.92 mA and still gives 1.57 Vpp at the divider.
- **Transient stops at 85 C.** The kit's sg13_hv_svaricap has a well-to-substrate diode with a
  0.1 V built-in potential. ngspice's default junction temperature update drives it below zero
  above about 50 C, and every run with VTUNE of 0.25 V or more stopped with "timestep too small".
  The card's ``cta`` is a ``tlevc=1`` parameter, so every bench sets ``tlevc=1`` on that diode in
  each pair (an ``altermod`` after the circuit is loaded). At 27 C this changes no figure; the
  diode sits between the well and substrate, outside the tank's differential path.
- **Band placement.** The first tank centred at 5.5 GHz, a second at 4.9 GHz, as the core width
  was set before the frequency of the whole circuit was known. Fix: core widths of 52.5 and 105
  um and the 30 fF LSB place typical at 4.654 to 5.309 GHz.
- **Bands move by 5% across the corners.** The tank frequency at slow_cold is 4.6% above typical
  and at fast_cold 3.8% below, against the 2% of the plan. The cause is the core's share of the
  tank (about 200 fF) and its bias and swing dependence: slow silicon runs in weak inversion at
  1.6 Vpp, fast silicon voltage-limited at 2.7 Vpp with the pairs deep in triode. The slow
  corners miss band_low and the fast corners band_high. Not fixed in this cut.
- **Supply pushing three times the limit.** Pushing at mid-band is 1002 MHz/V at typical (``sim
  pushing typical``). The small-signal resonance of the tank moves by only 272 MHz/V between 1.15
  and 1.25 V, so most of it comes from the swing, which is voltage-limited and grows with the
  supply, and from the pairs' capacitance growing with the swing. Removing the buffer changed it
  only to 982 MHz/V. See the attempts below.

Attempts on missed limits
-------------------------

Supply pushing (at most 300 MHz/V at mid-band, typical):

1. First cut, pseudo-resistances of 60 and 160 um: 1002 MHz/V.
2. Pseudo-resistances a third as wide (20 and 50 um), for a larger drop and a current-limited
   swing: 1300 MHz/V. A current-limited swing follows the supply through the pseudo-resistance
   current, so it is worse.

The row stays pending. The next attempt lowers the core's share of the tank, which both this row
and the corner spread of the bands need.
