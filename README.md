# bosun-tap

bosun-tap is a 5 GHz LC VCO hard macro on IHP SG13G2 for the CDR PLL of an optical-link
transceiver. A complementary cross-coupled core runs its current through pseudo-resistances
whose gates sit on the centre tap of the tank inductor, so an amplitude imbalance lowers the
core current. The tank holds a lumped 2 nH centre-tapped inductor, a back-to-back accumulation
varactor tuned from 0.1 to 1.0 V and a 2-bit MIM bank. Two open-drain NMOS devices with rppd
pull-ups drive the divider input. Supply is 1.08 to 1.32 V, temperature -40 to 85 C.

This is a first cut on transistors. Every block is hand-written SPICE on the kit's devices and is
simulated as a schematic with junction areas and estimated wire loads. Nothing is drawn yet, and
the real-number model is not written yet.

## Block diagram

```
   VDD ──┬─────────────┐                          VDDO ──┬──────────┐
         Mp3 ‖ Mp4      │ gates on ct                    rppd       rppd
         │ sp           │                                 │          │
     Mp1 ╳ Mp2          │                                OUTN       OUTP ──► divider
   tp ───┼─── tn ───────┤                                 │          │
     Mn1 ╳ Mn2          │                                Mb2 (tp)   Mb1 (tn)
         │ sn           │                                 │          │
         Mn3 ‖ Mn4 ─────┘                               rppd       rppd
         │                                                └────┬─────┘
   VSS ──┘                                                    VSS

   tp ─┤├─ G1 ═ svaricap pairs, well on VTUNE ═ G2 ─┤├─ tn   gates to VSS through rppd
   tp ─┤├─ switch ─┤├─ tn  (one LSB cell on B0, two on B1, on when the bit is 0)
   tp ── L/2 ── ct ── L/2 ── tn                            lumped inductor model
```

| Block | File | Contents |
|---|---|---|
| vco_core | cells/vco_core.spice | Mn1, Mn2 (52.5/0.25 um), Mp1, Mp2 (105/0.13 um), pseudo-resistances Mn3, Mn4 (60/0.5 um) and Mp3, Mp4 (160/0.25 um) |
| vco_varactor | cells/vco_varactor.spice | 16 sg13_hv_svaricap pairs behind two 3.76 pF cap_cmim, gates biased from VSS through 51 kohm rppd |
| vco_bank | cells/vco_bank.spice | three cap_cmim, switch, cap_cmim cells of 30 fF, bias resistors, two inverters |
| vco_buffer | cells/vco_buffer.spice | open-drain NMOS at half the core NMOS width, rppd pull-ups and source degeneration |
| vco_inductor | cells/vco_inductor.spice | two coupled halves, 2 nH differential, Q = 10 at 5 GHz and 27 C |
| vco | cells/vco.spice | top level with 15 fF of routing on tp and tn |

| Pin | Direction | Use |
|---|---|---|
| VDD | supply | core and bank inverters, 1.08 to 1.32 V |
| VDDO | supply | buffer pull-ups, same rail on its own pin |
| VSS | ground | substrate and ground |
| VTUNE | analog input | 0.1 to 1.0 V from the loop filter; frequency rises with it |
| B1, B0 | digital inputs | band code; frequency rises with the code |
| OUTP, OUTN | outputs | open drain with on-chip pull-ups; OUTP is in phase with tp |

## Results

All figures are from the schematic. The run that made each is named beside it: `sim BENCH
CORNER` is `signoff sim signoff/vco.toml BENCH --corner CORNER --samples 0`, and "CI" is
`signoff run signoff/vco.toml` in `.ci/run`.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| oscillates_typical | 4.8 to 5.2 GHz | 5.046 GHz | typical | sim output typical | met |
| divider_swing | at least 200 mVpp | 920 mVpp | slow_hot | sim output slow_hot | met |
| startup | at most 100 ns | 6.82 ns | slow_hot | sim startup slow_hot | met |
| startup_mismatch | at most 100 ns, 30 samples | 7.26 ns | slow_cold, sample 3 | signoff sim signoff/vco.toml startup --corner slow_cold | met |
| band_low | at most 4.8 GHz | 4.868 GHz | slow_cold | sim bands slow_cold | missed |
| band_high | at least 5.2 GHz | 5.033 GHz | fast_cold | sim bands fast_cold | missed |
| band_overlap | at least 20% | 31.5% | slow_hot | sim bands slow_hot | met |
| swing_slow | at least 600 mVpp | 1360 mVpp | slow_hot | sim steady slow_hot | met |
| core_current | at most 3.0 mA | 1.92 mA | typical | sim steady typical | met |
| amplitude_imbalance | at most 5%, 30 samples | 0.57% | typical, sample 10 | signoff sim signoff/vco.toml steady --corner typical | met |
| supply_pushing | at most 300 MHz/V | 1002 MHz/V | typical | sim pushing typical | missed |
| model_frequency | at most 1% | not built | | | pending |
| phase_noise (stretch, estimate) | -105 dBc/Hz | -113 dBc/Hz | typical | sim phase_noise typical | met |

The project adds three rows of its own: the final swing of every start-up run must be at least
600 mVpp (1563 mVpp in the worst slow_cold sample), and the varactor span seen by the tank must be
at least 44 fF (51.9 fF at typical, `sim varactor typical`).

The review asked for four more figures, printed beside the rows without limits:

| Figure | Plan | Now | Run |
|---|---|---|---|
| small-signal loop gain at start-up | at least 2.5 | 2.31 slow_cold, 1.78 slow_hot | sim startup slow_cold, slow_hot |
| pseudo-resistance drops at typical | at least 150 mV | 78 and 78 mV | sim steady typical |
| pseudo-resistance drops at slow_cold | at most 40 mV | 31 and 30 mV | sim steady slow_cold |
| buffer current at typical | at most the core's 1.92 mA | 1.64 mA | sim output typical |

Every row that is missed or not built stands in `signoff/pending` with its reason, and so does
every part of the specification that is not built yet (the drawn core, varactor and bank, the
model, the planted faults and the datasheet). The design notes in `doc/design_notes.rst` give the
sizing, the budgets as built and each design failure, and `doc/design_review.rst` the review
findings with the run that covers each.

## Plots

Both plots are generated by `make plots` from `doc/plots/*.gp`, which reruns the benches that
feed them; they are from the schematic.

![Start-up](doc/plots/startup.png)

`doc/plots/startup.png`: the tank differential voltage from the 1 mV seed at code 0 and 0.1 V
(`sim startup typical`, `sim startup slow_cold`).

![Bands](doc/plots/bands.png)

`doc/plots/bands.png`: each band from 0.1 to 1.0 V at typical, slow_cold and fast_cold
(`sim bands CORNER`), against the 4.8 and 5.2 GHz limits. The bands move together with the
corner; that spread is why band_low and band_high are missed.

## Tools

The sign-off command `signoff` must be on the PATH, with ngspice and the IHP SG13G2 kit under
`$PDK_ROOT`. It judges every row at every corner and prints a verdict on its last line. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which is the state of this first cut. Tcl 8.6 with tcllib runs the
measurement scripts.

## Commands

On a fresh machine, each of these first installs any Debian package that is missing:

```
make typical    # the VCO at typical: mid-band frequency and the swing at the divider
make test       # measurement tests, then signoff run on every configuration in signoff/
```

`make test` ends with one line `N passed, N failed`, counting the known-answer tests and one
item for each sign-off configuration. `make characterise` runs the device and block sweeps under
`benches/characterise/` at every corner, outside CI. CI runs `bash .ci/run`, which calls
`make test` and prints its own wall time: 8 min 46 s on 8 cores in the last clean-clone run of `.ci/run`
(72 passed, 0 failed, SIGNOFF OPEN).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, and the top level |
| benches/ | ngspice decks for signoff, the phase-noise estimate, and the characterisation sweeps |
| meas/ | Tcl measurement scripts that read what the decks write |
| tests/ | known-answer tests; tests/cases is written by tests/gen_cases.tcl |
| signoff/ | configuration, the locked limits and corners, and the pending list |
| doc/ | design notes and design review |
