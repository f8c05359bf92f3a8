# bosun-tap

bosun-tap is a 5 GHz LC VCO hard macro on IHP SG13G2 for the CDR PLL of an optical-link
transceiver. A complementary cross-coupled core runs its current through pseudo-resistances
whose gates sit on the centre tap of the tank inductor, so an amplitude imbalance lowers the
core current. The pairs are AC-coupled: each gate is driven from the opposite tank node through a
MIM capacitor and biased from a diode-connected replica of its pair, which gives slow silicon the
gate drive that the supply alone cannot. The tank holds a lumped 2 nH centre-tapped inductor, a
back-to-back accumulation varactor tuned from 0.1 to 1.0 V and a 2-bit MIM bank. Two open-drain
NMOS devices with rppd pull-ups drive the divider input. Supply is 1.08 to 1.32 V, temperature
-40 to 85 C.

The core, varactor and bank are drawn in Magic and every whole-VCO bench simulates their
extraction. The buffer, the inductor and the wiring to it stay schematic with estimated loads
(15 fF on tp and on tn). The real-number model is not written yet.

## Block diagram

```
   VDD ────┬──────────────────────┐                  VDDO ──┬──────────┐
           Mp3 ‖ Mp4  gates on ct  │                         rppd       rppd
           │ sp                    │                          │          │
       Mp1 ╳ Mp2  gates via C to   │                         OUTN       OUTP ──► divider
           │      tn/tp, on bias_p │                          │          │
   tp ─────┼────── tn ─────────────┤                         Mb2 (tp)   Mb1 (tn)
           │                       │                          │          │
       Mn1 ╳ Mn2  gates via C to   │                         rppd       rppd
           │      tn/tp, on bias_n │                          └────┬─────┘
           │ sn                    │                              VSS
           Mn3 ‖ Mn4  gates on ct ─┘
   VSS ────┘

   bias_n: diode NMOS, a thirtieth of Mn1, fed from VDD through 13 kohm; gates through 10 kohm
   bias_p: diode PMOS, a thirtieth of Mp1, fed from VSS through 10 kohm; gates through 10 kohm

   tp ─┤├─ gate_p ═ 26 svaricap pairs, well on VTUNE ═ gate_n ─┤├─ tn   gates to VSS through 3.4 kohm
   tp ─┤├─ switch ─┤├─ tn  (one LSB cell on B0, two on B1, on when the bit is 0), 55 fF fixed
   tp ── L/2 ── ct ── L/2 ── tn                                  lumped inductor model
```

| Block | File | Contents | View |
|---|---|---|---|
| vco_core | cells/vco_core.spice, layout/vco_core.tcl | Mn1, Mn2 (26/0.2 um) and Mp1, Mp2 (40/0.13 um) coupled through 340 fF, their replica bias, pseudo-resistances 2 x 180/0.5 um and 2 x 210/0.25 um | drawn |
| vco_varactor | cells/vco_varactor.spice, layout/vco_varactor.tcl | 26 sg13_hv_svaricap pairs behind two 1.84 pF cap_cmim, gates biased from VSS through 3.4 kohm rppd | drawn |
| vco_bank | cells/vco_bank.spice, layout/vco_bank.tcl | three cap_cmim, switch, cap_cmim cells of 38.5 fF, bias resistors, two inverters, 55 fF fixed | drawn |
| vco_buffer | cells/vco_buffer.spice | open-drain 13/0.2 um NMOS, one square of rppd source degeneration, rppd pull-ups | schematic |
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

The drawn figures are the signed-off ones. They come from the CI run of `signoff run
signoff/vco.toml` in `.ci/run`, with the core, varactor and bank extracted. The schematic figures
come from `signoff sim signoff/vco.toml BENCH --corner CORNER --samples 0 --schematic` (30-sample
sets with `--samples 30`) with a 123 fF fixed capacitor. That capacitor was then cut to 55 fF,
because the drawn blocks add about 75 fF to the tank, so the schematic of the present netlists
runs about 7% higher than the column below.

Signoff words the whole-VCO rows "met on the schematic", because the top level, the buffer and
the inductor stay schematic; the core, varactor and bank in those runs are their extraction (the
run folders' cells.spice show it).

| Row | Limit | Schematic, worst | Drawn, worst | Where (drawn) | Status |
|---|---|---|---|---|---|
| oscillates_typical | 4.8 to 5.2 GHz | 5.086 GHz | 5.054 GHz | typical | met |
| divider_swing | at least 200 mVpp | 637 mVpp | 616 mVpp | slow_hot | met |
| startup | at most 100 ns | 28.3 ns | 34.9 ns | slow_hot | met |
| startup_mismatch | at most 100 ns, 30 samples | 15.5 ns | 16.2 ns | slow_cold, sample 3 | met |
| band_low | at most 4.8 GHz | 4.669 GHz | 4.675 GHz | fast_hot | met |
| band_high | at least 5.2 GHz | 5.394 GHz | 5.340 GHz | slow_cold | met |
| band_overlap | at least 20% | 31.5% | 38.0% | slow_hot | met |
| swing_slow | at least 600 mVpp | 1219 mVpp | 1186 mVpp | slow_hot | met |
| core_current | at most 3.0 mA | 2.08 mA | 2.06 mA | typical | met |
| amplitude_imbalance | at most 5%, 30 samples | 0.276% | 0.267% | typical, sample 13 | met |
| supply_pushing | at most 300 MHz/V | 129.5 MHz/V | 128.7 MHz/V | typical | met |
| model_frequency | at most 1% | not built | not built | | pending |
| phase_noise (stretch, estimate) | -105 dBc/Hz | -113.9 dBc/Hz | -114.0 dBc/Hz | typical | met |
| startup_final_swing (project) | at least 600 mVpp | 1210 mVpp | 1175 mVpp | slow_hot | met |
| startup_final_swing_mismatch (project) | at least 600 mVpp, 30 samples | 1682 mVpp | 1680 mVpp | slow_cold, sample 8 | met |
| oxide_peak (project) | at most 1.32 V | 1.248 V | 1.218 V | fast_cold | met |
| varactor_span (project) | at least 44 fF | 64.2 fF (typical) | 58.9 fF | slow_hot | met |

The schematic amplitude_imbalance set was run with the 55 fF capacitor, the rest of the schematic
column with 123 fF.

The project adds rows of its own: the final swing of every start-up run is at least 600 mVpp,
the varactor span seen by the tank is at least 44 fF, and the largest Vgs, Vgd or gate-to-body
voltage of any core device (oxide_peak) is at most 1.32 V at the fast corners in code 3 at 1.0 V.
Each drawn block also has a configuration of its own (signoff/vco_core.toml, vco_varactor.toml,
vco_bank.toml): zero DRC errors, an LVS match and one row on the extracted block alone at
typical, slow_hot and fast_cold.

| Configuration | DRC | LVS | Row | Worst | Area |
|---|---|---|---|---|---|
| vco_core | clean | match | core_swing, the core on the inductor and 480 fF, at least 600 mVpp | 1223 mVpp at slow_hot | 3190 um2 |
| vco_varactor | clean | match (kit deck) | varactor_span, at least 44 fF | 58.9 fF at slow_hot | 28739 um2 |
| vco_bank | clean | match | bank_step, 26 to 44 fF a LSB | 28.6 fF at fast_cold | 3132 um2 |

Two faults are planted, each a patch applied to a copy: one finger column of Mn1 drawn on tn
(tests/faults/layout_finger_swap.patch, caught by LVS in signoff/vco_core.toml), and the tank
routing typed as 150 fF instead of 15 fF (tests/faults/wire_load_tenfold.patch, caught by
band_high in signoff/vco.toml).

Figures printed beside the rows, without limits of their own:

| Figure | Plan | Schematic | Drawn | Run |
|---|---|---|---|---|
| loop gain, code 0 at 0.1 V | at least 2.5 | 2.33 slow_cold, 1.47 slow_hot (55 fF) | 2.09 slow_cold, 1.30 slow_hot | sim loop_gain CORNER |
| core share of the tank | at most 100 fF | 97 fF | 136 fF | sim core_share typical |
| pseudo-resistance drops, slow_cold | at most 60 mV | 53 and 47 mV | 53 and 47 mV | sim steady slow_cold |
| pseudo-resistance drops, typical | | 39 and 46 mV | 39 and 46 mV | sim steady typical |
| gate bias beyond ct, slow_cold | | 242 and 110 mV | 242 and 110 mV | sim steady slow_cold |
| buffer current, typical | at most half the core's | 0.75 mA | 0.74 mA | sim output typical |
| swing at 1.15 and 1.25 V | | 2007 and 2267 mVpp | 1985 and 2245 mVpp | sim pushing typical |

`sim BENCH CORNER` is `signoff sim signoff/vco.toml BENCH --corner CORNER --samples 0`, with
`--schematic` for the schematic column. The operating-point figures are the same in both views,
because only capacitance is extracted.

Every row that is missed or not built stands in `signoff/pending` with its reason, and so does
every part of the specification that is not built yet (the model and its fault, the rule
script, the datasheet) and every figure of the plan that is not reached. The design notes in
`doc/design_notes.rst` give the sizing, the budgets as built, the attempts on missed figures
and each design failure, and `doc/design_review.rst` the review findings with the run that
covers each.

## Plots

The plots are made by `make plots`, which reruns the benches that feed them on the drawn blocks.

![Core layout](doc/plots/core_layout.png)

`doc/plots/core_layout.png`: the drawn core, 89 x 36 um, from `make layout`. The coupling
capacitors sit in the four corners, the ABBA rows of the pairs in the middle with the
pseudo-resistances on either side, the NMOS below and the PMOS above.

![Start-up](doc/plots/startup.png)

`doc/plots/startup.png`: the tank differential voltage from the supply edge and the 1 mV seed
at code 0 and 0.1 V (`signoff sim signoff/vco.toml startup --corner typical` and `--corner
slow_cold`, drawn blocks).

![Bands](doc/plots/bands.png)

`doc/plots/bands.png`: each band from 0.1 to 1.0 V at typical, slow_cold and fast_cold
(`signoff sim signoff/vco.toml bands --corner CORNER`, drawn blocks), against the 4.8 and
5.2 GHz limits.

## Tools

The sign-off command `signoff` must be on the PATH, with ngspice, Magic, netgen, KLayout and
the IHP SG13G2 kit under `$PDK_ROOT`, and a Python with the klayout module at `$PYTHON_EXE`. It
judges every row at every corner and prints a verdict on its last line. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
Tcl 8.6 with tcllib runs the measurement scripts.

## Commands

On a fresh machine, each of these first installs any Debian package that is missing:

```
make layout     # GDS and the project's own extraction of the core, varactor and bank
make typical    # the VCO at typical: mid-band frequency and the swing at the divider
make test       # layout, measurement tests, then signoff run on every configuration in signoff/
```

`make test` ends with one line `N passed, N failed`, counting the known-answer tests and one
item for each sign-off configuration. A known-answer case that fails but is listed in
`tests/known_misses.txt` is counted as failed and does not fail the run. `make crossings` runs the
short benches at the crossings of the ranges and `make characterise` the device and block sweeps
under `benches/characterise/`, both outside CI. CI runs `bash .ci/run`, which calls `make test`
and prints its own wall time: 18 min 5 s on 8 cores in the last clean-clone run of `.ci/run`
(83 passed, 7 failed of which 7 are listed known misses, SIGNOFF OPEN for vco with model_frequency
pending, SIGNOFF PASS for the three drawn blocks). The drawn figures above are from that run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, and the top level |
| layout/ | one Magic script for each drawn block, and the shared flat extraction |
| benches/ | ngspice decks for signoff, the loop gain and phase-noise estimates, the crossings and the characterisation sweeps |
| meas/ | Tcl measurement scripts that read what the decks write |
| tests/ | known-answer tests (tests/cases is written by tests/gen_cases.tcl) and the planted faults |
| signoff/ | configurations, the locked limits and corners, and the pending list |
| doc/ | design notes, design review and plots |
