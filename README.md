# bosun-tap

bosun-tap is a 5 GHz LC VCO hard macro on IHP SG13G2 for the CDR PLL of an optical-link
transceiver. A complementary cross-coupled core runs its current through pseudo-resistances
whose gates sit on the centre tap of the tank inductor, so an amplitude imbalance lowers the
core current. The pairs are AC-coupled: each gate is driven from the opposite tank node through a
MIM capacitor and biased from a diode-connected replica of its pair, which gives slow silicon the
gate drive that the supply alone cannot. The tank holds a lumped 2 nH centre-tapped inductor, a
back-to-back accumulation varactor tuned from 0.1 to 1.0 V and a 2-bit MIM bank whose off plates
are biased from ct. Two open-drain NMOS devices, AC-coupled to the tank and biased at ct, with
rppd pull-ups drive the divider input. Every thin-oxide device keeps its gate within 1.32 V of its
other terminals. Supply is 1.08 to 1.32 V, temperature -40 to 85 C.

The core, varactor and bank are drawn in Magic and every whole-VCO bench simulates their
extraction. The buffer, the inductor and the wiring to it stay schematic with estimated loads
(15 fF on tp and on tn). A real-number SystemVerilog model (`model/vco_model.sv`) stands in for
the transistors in PLL simulations, with its parameters taken from block runs at each corner.
The datasheet is `doc/datasheet.rst`.

## Block diagram

```
   VDD ────┬──────────────────────┐                  VDDO ──┬──────────┐
           Mp3 ‖ Mp4  gates on ct  │                         rppd       rppd
           │ sp                    │                          │          │
       Mp1 ╳ Mp2  gates via C to   │                         OUTN       OUTP ──► divider
           │      tn/tp, on bias_p │                          │          │
   tp ─────┼────── tn ─────────────┤                     Mb2 (C to tp) Mb1 (C to tn), gates on ct
           │                       │                          │          │
       Mn1 ╳ Mn2  gates via C to   │                         rppd       rppd
           │      tn/tp, on bias_n │                          └────┬─────┘
           │ sn                    │                              VSS
           Mn3 ‖ Mn4  gates on ct ─┘
   VSS ────┘

   bias_n: diode NMOS, a thirtieth of Mn1, fed from VDD through 13 kohm; gates through 10 kohm
   bias_p: diode PMOS, a thirtieth of Mp1, fed from VSS through 10 kohm; gates through 10 kohm

   tp ─┤├─ gate_p ═ 26 svaricap pairs, well on VTUNE ═ gate_n ─┤├─ tn   gates to VSS through 3.4 kohm
   tp ─┤├─ switch ─┤├─ tn  (one LSB cell on B0, two on B1, on when the bit is 0), fixed cap_cmim
            plates on ct through rppd when off, near VSS when on
   tp ── L/2 ── ct ── L/2 ── tn                                  lumped inductor model
```

| Block | File | Contents | View |
|---|---|---|---|
| vco_core | cells/vco_core.spice, layout/vco_core.tcl | Mn1, Mn2 (26/0.2 um) and Mp1, Mp2 (40/0.13 um) coupled through 220 fF, their replica bias, pseudo-resistances 2 x 180/0.5 um and 2 x 210/0.25 um | drawn |
| vco_varactor | cells/vco_varactor.spice, layout/vco_varactor.tcl | 26 sg13_hv_svaricap pairs behind two 1.84 pF cap_cmim, gates biased from VSS through 3.4 kohm rppd, gate buses on Metal2 and Metal3 | drawn |
| vco_bank | cells/vco_bank.spice, layout/vco_bank.tcl | three cells of two 93 fF cap_cmim in series through a 41 um switch (a 32 fF step at typical), plates on ct through a transmission gate when off and near VSS when on, filtered band-code inputs and inverters, 73 fF fixed | drawn |
| vco_buffer | cells/vco_buffer.spice | open-drain 13/0.2 um NMOS coupled through 250 fF and biased at ct through 10 kohm, one square of rppd source degeneration, rppd pull-ups | schematic |
| vco_inductor | cells/vco_inductor.spice | two coupled halves, 2 nH differential, Q = 10 at 5 GHz and 27 C | model |
| vco | cells/vco.spice | top level with 15 fF of routing on tp and tn | schematic |

| Pin | Direction | Use |
|---|---|---|
| VDD | supply | core and bank inverters, 1.08 to 1.32 V |
| VDDO | supply | buffer pull-ups, same rail on its own pin |
| VSS | ground | substrate and ground |
| VTUNE | analog input | 0.1 to 1.0 V from the loop filter; frequency rises with it |
| B1, B0 | digital inputs | band code; frequency rises with the code |
| OUTP, OUTN | outputs | open drain with on-chip pull-ups; OUTP is in phase with tp |

## Results

The drawn figures are the signed-off ones. They come from the clean-clone CI run of `.ci/run`
(`signoff run signoff/vco.toml`, SIGNOFF PASS), with the core, varactor and bank extracted.
Signoff words the whole-VCO rows "met on the schematic", because the top level, the buffer and
the inductor stay schematic; the core, varactor and bank in those runs are their extraction (the
run folders' cells.spice show it). The schematic column is `make schematic`, every block from its
schematic with 126 fF on each tank node for the drawn blocks' tank wiring
(`benches/tank_wiring_schematic.spice`), without the mismatch sets. The datasheet gives the
margins and the runs behind each figure, and the design notes the model's figures at every corner.

| Row | Limit | Schematic | Drawn | Where (drawn) | Status |
|---|---|---|---|---|---|
| oscillates_typical | 4.8 to 5.2 GHz | 5.062 GHz | 5.056 GHz | typical | met |
| divider_swing | at least 200 mVpp | 528 mVpp, slow_hot | 515 mVpp | slow_hot | met |
| startup | at most 100 ns | 31.9 ns, slow_hot | 35.5 ns | slow_hot | met |
| startup_mismatch | at most 100 ns, 30 samples | not run | 14.2 ns | slow_cold, sample 17 | met |
| band_low | at most 4.8 GHz | 4.656 GHz, fast_hot | 4.698 GHz | fast_hot | met |
| band_high | at least 5.2 GHz | 5.372 GHz, slow_cold | 5.320 GHz | slow_cold | met |
| band_overlap | at least 20% | 36.9%, slow_hot | 39.2% | slow_hot | met |
| swing_slow | at least 600 mVpp | 1099 mVpp, slow_hot | 1076 mVpp | slow_hot | met |
| core_current | at most 3.0 mA | 2.10 mA | 2.08 mA | typical | met |
| amplitude_imbalance | at most 5%, 30 samples | not run | 0.222% | typical, sample 13 | met |
| supply_pushing | at most 300 MHz/V | 119.7 MHz/V | 116.1 MHz/V | typical | met |
| model_frequency | at most 1% | | 0.198% | slow_hot | met |
| phase_noise (stretch, estimate) | -105 dBc/Hz | -111.8 dBc/Hz | -112.0 dBc/Hz | typical | met |
| startup_final_swing (project) | at least 600 mVpp | 1084 mVpp, slow_hot | 1059 mVpp | slow_hot | met |
| startup_final_swing_mismatch (project) | at least 600 mVpp, 30 samples | not run | 1643 mVpp | slow_cold, sample 30 | met |
| model_current (project) | at most 5% | | 3.14% | slow_cold | met |
| model_amplitude (project) | at most 10% | | 6.15% | slow_hot | met |
| model_startup (project) | at most 100% of 20% or 3 ns | | 88% | slow_cold | met |
| oxide_peak (project) | at most 1.32 V | 1.318 V, fast_cold | 1.318 V | fast_cold | met |
| oxide_peak_slow_mismatch (project) | at most 1.32 V, 30 samples | not run | 1.318 V | slow_cold at 1.32 V, sample 16 | met |
| varactor_span (project) | at least 44 fF | 61.3 fF, slow_hot | 57.4 fF | slow_hot | met |

The project adds rows of its own: the final swing of every start-up run is at least 600 mVpp, the
varactor span seen by the tank is at least 44 fF, the model's current, swing and start-up delay
follow the transistors, and the largest Vgs, Vgd or gate-to-body voltage of any sg13_lv device of
the macro is at most 1.32 V, from the supply edge through two band-code changes in code 3 at
1.0 V, at the fast corners and over 30 samples at slow silicon, 1.32 V and -40 C. The oxide rows
sit 2 mV inside the limit, where the worst device is a bank pass PMOS with its gate on VSS and its
body on VDD, the supply itself. Each drawn block also has a configuration of its own
(signoff/vco_core.toml, vco_varactor.toml, vco_bank.toml): zero DRC errors, an LVS match and one
row on the extracted block alone at typical, slow_hot and fast_cold.

| Configuration | DRC | LVS | Row | Worst | Area |
|---|---|---|---|---|---|
| vco_core | clean | match | core_swing, the core on the inductor and 480 fF, at least 600 mVpp | 1202 mVpp at slow_hot | 2912 um2 |
| vco_varactor | clean | match (kit deck) | varactor_span, at least 44 fF | 57.4 fF at slow_hot | 28739 um2 |
| vco_bank | clean | match | bank_step, 26 to 44 fF a LSB | 28.0 fF at fast_cold | 8153 um2 |

Three faults are planted, each a patch applied to a copy: one finger column of Mn1 drawn on tn
(tests/faults/layout_finger_swap.patch, caught by LVS in signoff/vco_core.toml), the tank
routing typed as 150 fF instead of 15 fF (tests/faults/wire_load_tenfold.patch, caught by
oscillates_typical in signoff/vco.toml, the shortest row that sees it, at 4.742 GHz), and B1 and
B0 crossed at the bank's instance (tests/faults/band_code_swap.patch, caught by model_frequency in
signoff/vco.toml, 2.49 to 3.18% at the five corners).

The project's rule script (`make rules`, run in CI) measures LU.b and the wide-line spacing on the
three GDS: the farthest N+ point from a substrate tie is 5.75 um in the core and 13.87 um in the
bank (limit 20 um), and the varactor has no N+ outside its well. The least space beside a wide
Metal1 line is 0.345 um in the core and 0.290 um in the varactor (limit 0.22 um), and beside a
wide Metal3 line 0.270 um in the bank (limit 0.24 um). Beside a Metal5 line wider than 10 um
(M5.f, limit 0.6 um) the least space is 1.800 um in the core and 0.620 um in the bank, between its
two hold plates; the script judges two wide lines facing each other, which the kit deck's shielded
check does not judge. No block has a line wider than 10 um on Metal1 to Metal4, and none uses
TopMetal2.

Figures printed beside the rows, without limits of their own:

| Figure | Plan | Schematic | Drawn | Run |
|---|---|---|---|---|
| loop gain, code 0 at 0.1 V | at least 2.5 | 1.98 slow_cold, 1.24 slow_hot | 1.95 slow_cold, 1.22 slow_hot | loop_gain at slow_cold and slow_hot |
| core share of the tank | at most 100 fF | 91.3 fF | 112.8 fF | core_share at typical |
| pseudo-resistance drops, slow_cold | at most 60 mV each | | 53 and 47 mV | steady at slow_cold |
| pseudo-resistance drops, typical | | | 39 and 46 mV | steady at typical |
| gate bias beyond ct, slow_cold | | | 242 and 110 mV | steady at slow_cold |
| buffer current, typical | at most half the core's | | 0.69 mA | output at typical |
| swing at 1.15 and 1.25 V | | | 1949 and 2211 mVpp | pushing at typical |

The drawn column of this table is from the same clean-clone CI run. The operating-point figures
are the same in both views, because only capacitance is extracted.

Every row that is missed stands in `signoff/pending` with its reason, and so does every figure
of the plan that is not reached. The specification's later work, a bias shared by lanes with an
enable and a second lane with the lane coupling checks, is listed there too and not built yet.
The design notes in `doc/design_notes.rst` give the sizing, the budgets as built, the attempts on
missed figures and each design failure, and `doc/design_review.rst` the review findings with the
run that covers each.

## Plots

The plots are made by `make curves` (the tuning curves) and `make plots` (the rest), which rerun
the benches that feed them on the drawn blocks. The datasheet shows them with their captions.

![Tuning curves](doc/plots/curves.png)

`doc/plots/curves.png`: every band from the model at the five corners, with the transistor points
of the same model bench run over them, and the model's error at each point (`make curves`,
which runs `signoff sim signoff/vco.toml model` at every corner on the drawn blocks).

![Start-up](doc/plots/startup.png)

`doc/plots/startup.png`: the envelope of the tank differential voltage from the supply edge at
slow_cold, code 0 at 0.1 V, for the nominal run and the spread of the 30 mismatch samples, with
their 90% points (`signoff sim signoff/vco.toml startup --corner slow_cold --samples 30`, drawn
blocks).

![Swing](doc/plots/swing.png)

`doc/plots/swing.png`: the differential tank swing in code 0 at 0.1 V and in code 3 at 1.0 V
against the supply from 1.08 to 1.32 V, with VDDO moved with VDD, at every corner, against the
600 mVpp floor of swing_slow (`signoff sim signoff/vco.toml steady --corner CORNERS --samples 0
--at vdd=V --at vddo=V` for each supply, drawn blocks).

![Core layout](doc/plots/core_layout.png)

`doc/plots/core_layout.png`: the drawn core, 84 x 35 um, from `make layout`. The coupling
capacitors sit in the four corners, the ABBA rows of the pairs in the middle with the
pseudo-resistances on either side, the NMOS below and the PMOS above.

## Tools

The sign-off command `signoff` must be on the PATH, with ngspice, Magic, netgen, KLayout and
the IHP SG13G2 kit under `$PDK_ROOT`, and a Python with the klayout module at `$PYTHON_EXE`. It
judges every row at every corner and prints a verdict on its last line. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
Tcl 8.6 with tcllib runs the measurement scripts, Icarus Verilog and Verilator run the model, and
gnuplot draws the plots (installed by the plot targets, not by CI).

## Commands

On a fresh machine, each of these first installs any Debian package that is missing:

```
make layout     # GDS and the project's own extraction of the core, varactor and bank
make typical    # the VCO at typical: mid-band frequency and the swing at the divider
make rules      # the project's own LU.b and wide-line spacing figures on the three drawn blocks
make test       # layout, measurement, model and rule-script tests, make rules, then signoff run
                # on every configuration in signoff/
```

`make test` ends with one line `N passed, N failed`, counting the known-answer tests of the
measurement scripts, the model testbench with its bad parameter files, the rule script's cases on
generated GDS, `make rules` and one item for each sign-off configuration. A known-answer case
that fails but is listed in `tests/known_misses.txt` is counted as failed and does not fail the
run. Outside CI, `make crossings` runs the short benches at the crossings of the ranges, `make
schematic` every bench with every block from its schematic, `make curves` the model bench at every
corner and its plot, `make plots` the other plots, and `make characterise` the device and block
sweeps under `benches/characterise/`.

CI runs `bash .ci/run`, which calls `make test` and prints its own wall time: 58 min 44 s on 8
cores in the last clean-clone run (218 passed, 0 failed, SIGNOFF PASS for all four
configurations). The sign-off runs start first and the test scripts run beside them. In that run
the whole-VCO rows took 52 minutes of simulation on every core (the model bench at five corners,
the three 30-sample sets and the oxide mismatch set) and its two fault runs 7 minutes. That is over
the 30-minute aim, and the miss is listed in `signoff/pending`. On a 2-core machine CI would take
over two hours.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, and the top level |
| layout/ | one Magic script for each drawn block, the shared flat extraction and the rule script |
| benches/ | ngspice decks for signoff, the model bench and its comparison top, the loop gain and phase-noise estimates, the crossings and the characterisation sweeps |
| model/ | the real-number SystemVerilog model |
| meas/ | Tcl measurement scripts that read what the decks write |
| tests/ | known-answer tests (tests/cases is written by tests/gen_cases.tcl, but for tests/cases/model), the model testbench, the rule script's tests with their GDS generator, and the planted faults |
| signoff/ | configurations, the locked limits and corners, and the pending list |
| doc/ | datasheet, design notes, design review and plots |
