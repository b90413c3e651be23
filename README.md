# wurx: 915 MHz wake-up receiver front end

wurx is the analog front end of a duty-cycled 915 MHz wake-up receiver, built as a hard macro on SKY130 from the kit's 1.8 V transistors, poly resistors and MIM capacitors. It takes a single-ended 50 ohm antenna signal through a bond wire and pad, amplifies it in an inductor-less noise-cancelling balun LNA, converts it to a current in two flipped voltage followers with R1, mixes it to a 2 MHz IF in a double-balanced current-mode passive mixer and turns it into a differential baseband voltage in a TIA. The macro wakes from power-down in well under 2 us and leaks under 2 uA when off. The LNA's balance is trimmed in production through a 4-bit CS load code.

```
 rf pin   bond wire 1 nH, Q 10
 50 ohm --^^^^--+------------> wurx_lna  CG/CS noise-cancelling balun   <-- trim0..trim3
                = pad 200 fF        | out_cg              | out_cs
                          test_cs ->wurx_fvf             wurx_fvf<- test_cg
                                    | FVF, mute, R1, Cdc  |
                                    | i_p                 | i_n
 lo_p, lo_n --> wurx_lobuf ------> wurx_mixer  four NMOS switches at vcm
                                    | if_p, if_n
                                   wurx_tia  two-stage Miller OTA, R2-C2, CMFB to vcm
                                    |
                                   bb_p, bb_n --> 1 pF || 100 kohm
 iref 10 uA, en --> wurx_bias --> mirrors, CG replica gate, vcm, fast-settle pulse
```

## Results

The figures below are from `.ci/run` on a clean clone of commit a6e6f4c with an empty HOME, which ran `signoff run signoff/wurx.toml` and `signoff run signoff/wurx_lna.toml` at tt, ss_cold, ss_hot, ff_hot and ff_hot_lowv and took 1599 s. In both, the LNA is simulated from its capacitance-only extraction and every other block from its schematic with estimated wire loads, and the model's figures come from the Verilog-A model fitted at each corner. signoff labels a row schematic while any block of its bench is simulated from its schematic, so every row of the front end's configuration reads "on the schematic" until the other five blocks are drawn; the last column below says which netlist of the LNA each figure used. Balance rows run 30 mismatch samples a corner. The rows from "LNA output gains with either follower muted" on are the project's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11 from 800 to 1000 MHz, with bond wire and pad | at most -10 | -15.283 | dB | ss_hot | -18.771 | -15.283 | met, extracted LNA |
| Conversion gain, 917 MHz RF, 915 MHz LO, 50 ohm source to baseband | at least 20 | 23.995 | dB | ff_hot_lowv | 23.995 | 26.601 | met, extracted LNA |
| Conversion gain 2 us after enable, from power-down | at least 20 | 26.161 | dB | tt | 26.161 | 26.161 | met, extracted LNA |
| Double-sideband noise figure, cascade from .noise with the folding factor | at most 9 | 8.9377 | dB | ff_hot_lowv | 6.1591 | 8.9377 | met, extracted LNA |
| LNA output gain imbalance after trim, magnitude | at most 1 | 0.3851 | dB | ss_hot sample 10 | 0.0016 | 0.3851 | met, extracted LNA |
| LNA output phase error from 180 degrees after trim, magnitude | at most 10 | 5.809 | deg | ss_hot sample 17 | 2.519 | 5.809 | met, extracted LNA |
| LNA output gain imbalance at the default code | at most 1 | 0.7807 | dB | ss_hot sample 8 | 0.0394 | 0.7807 | met (stretch), extracted LNA |
| LNA output phase error at the default code | at most 10 | 5.809 | deg | ss_hot sample 17 | 3.729 | 5.809 | met (stretch), extracted LNA |
| Code chosen from the half-path gains against the best code of a 16-code sweep | at most 1 | 1 | codes | tt sample 2 | 0 | 1 | met, extracted LNA |
| Distance of the best code from either end of the trim range | at least 1 | 4 | codes | ff_hot sample 1 | 4 | 7 | met, extracted LNA |
| Enable to every bias current within 2 % and baseband common mode within 10 mV | at most 2 | 0.842 | us | ss_hot | 0.2791 | 0.842 | met, extracted LNA |
| Active supply current, bench reference excluded | at most 12 | 11.572 | mA | tt | 11.572 | 11.572 | met, extracted LNA |
| Power-down supply current, bench reference excluded | at most 2 | 0.25406 | uA | ff_hot | 0.25406 | 0.25406 | met, extracted LNA |
| TIA differential loop phase margin | at least 60 | 84.63 | deg | ff_hot_lowv | 84.63 | 104.9 | met, schematic, no LNA in the bench |
| TIA common-mode loop phase margin | at least 45 | 61.43 | deg | ff_hot | 61.43 | 77.32 | met, schematic, no LNA in the bench |
| Flipped voltage follower loop phase margin | at least 45 | 63.56 | deg | ss_cold | 63.56 | 68.09 | met, extracted LNA |
| Bias block start-up, enable or supply ramp to every output within 2 % | at most 2 | 0.36621 | us | ss_hot | 0 | 0.36621 | met, extracted LNA |
| Conversion gain of the Verilog-A model against the transistors | at most 1 | 0.4664 | dB | ss_hot | 0.009 | 0.4664 | met, model against extracted LNA |
| Input third-order intercept on the model | at least -12 | -5.82 | dBm | ff_hot | -5.82 | -3.043 | met (stretch), model |
| LNA output gains with either follower muted against both active, 917 MHz | at most 0.1 | 0.019155 | dB | ff_hot_lowv | 0.0056596 | 0.019155 | met, extracted LNA |
| Final baseband common mode against vcm after a wake-up from outputs at vdd | at most 50 | 6.323 | mV | ss_hot | 2.771 | 6.323 | met, extracted LNA |
| Least Vds - Vdsat of the signal-path devices, trim codes 0, 8 and 12 to 15 | at least 50 | 60.55 | mV | ff_hot | 60.55 | 163.22 | met, extracted LNA |
| Distance of the chosen code from either end of the trim range | at least 2 | 4 | codes | ff_hot sample 1 | 4 | 7 | met, extracted LNA |
| Conversion gain of the Verilog-A model, fitted at the corner | at least 20 | 24.155 | dB | ff_hot_lowv | 24.155 | 26.895 | met, model |

The LNA's third revision aimed at a trimmed phase error of at most 5 degrees and a trimmed imbalance of at most 0.3 dB over the samples at every corner. Neither aim is reached: the worst trimmed phase error is 5.81 degrees and the worst trimmed imbalance 0.385 dB, both at ss_hot, against the specification's 10 degrees and 1 dB. The phase error no longer follows the code (2.5 to 5.8 degrees over every sample and code), but it sits near 5 degrees, because the phase-trim capacitor units could not grow with the CS stage's larger leg conductance in the drawn array. The chosen code lies at least 4 codes from either end, the least saturation margin is 60.6 mV (the bias block's master cascode at ff_hot), and the noise figure at ff_hot_lowv is 8.94 dB, 0.06 dB inside its limit.

The drawn LNA's own configuration:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11 from 800 to 1000 MHz on the extracted LNA, with bond wire and pad | at most -10 | -15.283 | dB | ss_hot | -18.771 | -15.283 | met |

The LNA is 307.8 by 135.2 um (41,610 um2) with 2.05 pF of wiring capacitance and 160 MOS devices in its extraction, and doc/plots/wurx_lna_layout.png shows it (`$PYTHON_EXE layout/render.py` after `make layout`). `make layout` also writes its LEF, build/layout/wurx_lna.lef, which signoff's lef check judges, and the layout log prints the CS source return (0.36 ohm) and the CG gate's poly resistance (11.1 ohm). doc/design.md holds the code-8 CS/CG gain ratio over the corners and crossings. doc/crossings.md holds the crossing corners, run outside CI by `make crossings` on commit eb70ebd (the circuits of a6e6f4c, LNA extracted, other blocks schematic), with the balance bench over 30 samples at each. Every row of the benches run there is met at all eight crossings, the trimmed phase error at worst 6.53 degrees and the least saturation margin 91.8 mV (fs). `make rc` runs lna_gain and s11 at tt and ff_hot_lowv, and balance over 5 samples there, with the LNA extracted with wire resistance and with capacitance only, and writes doc/rc.md. Its run of commit eb70ebd (the circuits of a6e6f4c) keeps the CS gain within 0.12 dB and the trimmed rows met, but loses 1.46 dB of CG gain and 2.7 to 3.1 dB of S11 margin with wire resistance, against aims of 0.3 and 1 dB, and the untrimmed imbalance (stretch) reaches 1.26 dB at tt. The cause is the CG stage's source wiring: the rc netlist puts 11.3 ohm between the rf_in port and the 15 CG sources in parallel and 12.0 ohm to the sink, against the CG stage's 1/gm near 59 ohm. `make rc` does not run nf. The same wiring takes the noise figure with wire resistance over its limit at ff_hot_lowv, 10.29 dB against 8.94 dB with capacitance only (8.78 against 7.28 dB at tt) (nf on a copy of signoff/wurx.toml whose LNA has parasitics = "rc", commit eb70ebd). Both misses stay listed in signoff/pending. The conversion gain against RF frequency, with the LO 2 MHz below the RF, is run outside CI by `make curves`. At tt on commit 68b80a1 (`signoff sim curves/wurx_curves.toml gain_sweep --corner tt`, LNA extracted, other blocks schematic) it is 26.47 dB at 800 MHz, 26.16 dB at 917 MHz and 25.92 dB at 1000 MHz, so it falls by 0.56 dB across the band.

The plots in doc/plots come from the same run (LNA extracted) and from the run of `make curves` on commit 68b80a1 (LNA extracted), whose circuits are those of the sign-off run: S11 at every corner (s11.png), the conversion gain against RF frequency at a 2 MHz IF at tt (gain_sweep.png), the baseband output at -50 dBm (conv_gain.png), the shares of the noise factor at every corner (nf_shares.png), the LNA output imbalance at the default code and after trim over the mismatch samples (balance.png), the bias currents and the baseband common mode waking from power-down (wakeup_bias.png, wakeup.png), the TIA and both followers' loop gains (tia_loop.png, fvf_loop.png) and the model's two-tone response with its IIP3 at tt (two_tone.png). doc/datasheet.md shows them with the electrical characteristics. `python3 doc/plots.py RUN LABEL SWEEP SWEEP_LABEL` writes them again after a run, from the spec folder of `signoff run signoff/wurx.toml` (build/signoff/wurx/spec) and the run folder of `make curves` (build/curves/gain_sweep/tt/spec/gain_sweep/tt), and `--out FOLDER` writes them elsewhere. Each label must say whether its run simulated the schematic or the extracted layout. A plot whose data is missing stops the script before any file is written. `python3 doc/characteristics.py RUN LABEL` writes the datasheet's characteristics table from the same spec folder.

Design notes, with the places where the circuit departs from its plan, are in doc/design.md. The design review table is doc/design_review.rst, and doc/failures holds a short note for each design failure met on the way.

## Blocks

| Block | File | Function |
|---|---|---|
| wurx_bias | ip/wurx_bias.spice | Mirrors the 10 uA reference into every branch, sets the CG gate from a one-finger replica over 15 sink units, makes vcm near 0.5 V, gates everything off when en is low, and makes a fast-settle pulse of about 0.3 us after en rises |
| wurx_lna | ip/wurx_lna.spice, layout/wurx_lna.tcl | CG stage at 1.5 mA with a 290 ohm poly sink at rf_in near 0.44 V, CS stage of the CG device's finger at its current density (3.5 mA) with a wide-swing cascode referred to vss, Rcg and the CS load (26 fixed units and four binary-weighted switched legs) from one array of poly units, and one switched MIM unit a leg unit that holds the pole at out_cs at every code. Drawn, and simulated from its extraction |
| wurx_fvf | ip/wurx_fvf.spice | Flipped voltage follower at 1.0 mA with AC-coupled input, series mute switch after the follower, a dummy load that holds its load while muted, R1 near 215 ohm and a DC-blocking capacitor |
| wurx_lobuf | ip/wurx_lobuf.spice | Gated inverter chains that drive the switch gates rail to rail, held low in power-down |
| wurx_mixer | ip/wurx_mixer.spice | Four lvt NMOS switches with source and drain at vcm |
| wurx_tia | ip/wurx_tia.spice | Fully differential two-stage Miller OTA with a PMOS input pair, Miller capacitors with a 400 ohm zero resistor, R2 near 1.1 kohm, C2 14.5 pF, C1 1.8 pF, resistive CMFB to vcm, and pull-ups that free the first stage when the outputs start at vdd |

ip/wurx_fe.spice is the top level. It wires the blocks and is included by the testbenches.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf_in | in | RF input after bond wire and pad, DC near 0.5 V set inside, source AC coupled |
| lo_p, lo_n | in | 915 MHz LO, complementary 0 to vdd square waves |
| bb_p, bb_n | out | Baseband outputs at vcm |
| iref | in | Bench reference, sinks 10 uA |
| en | in | 1 = active, 0 = power-down |
| trim0 to trim3 | in | CS load code, trim0 is the LSB, default code 8, a higher code gives more CS gain |
| test_cg | in | 1 = CG path only (the follower on out_cs is muted) |
| test_cs | in | 1 = CS path only (the follower on out_cg is muted) |
| vdd_rf, vdd_bb, vdd_lo | supply | LNA; followers, TIA and bias; LO buffers |
| vss | ground | Common ground and substrate |

## Testbenches

Every bench is listed in signoff/wurx.toml and runs at tt, ss_cold, ss_hot, ff_hot and ff_hot_lowv unless its row names fewer corners. The LNA in every bench is its capacitance-only extraction, and the benches read it by its nets, never by device names.

| Bench | What it runs |
|---|---|
| s11 | AC of the whole macro at its operating point, 800 to 1000 MHz, S11 at the source side of the bond wire |
| conv_gain | 1.5 us transient of the whole macro at -50 dBm, 917 MHz RF, 915 MHz LO, gain from a 1 us Fourier window; also the switch overdrive |
| receive | 3.2 us transient from power-down, gain 2 us after en rises (tt) |
| nf | .noise of the whole macro at fLO and its odd harmonics up to 7 fLO, folded by 1/n^2, and a static .noise of R1, the mixer and the TIA at 2 MHz |
| balance | two ngspice runs a mismatch sample: the transistors at the 16 trim codes with both followers active, with the figures that the model takes, then the model alone for the trim procedure's readings at the baseband outputs; imbalance after trim and at the default code, phase at every code, and the chosen and best codes' distances from the ends of the range |
| wakeup | a 1 us reference run from the enabled operating point, then a 2.5 us run from power-down with both outputs pulled to vdd, en rising at 0.1 us |
| supply, pd_current | short transients of the active and the power-down current |
| tia_loop, fvf_loop | loop gain by Tian's two injections, with both loads; the TIA is driven by both followers with R1 and Cdc and the mixer held in one phase; each follower's loop is broken in turn, active and muted, and the least margin is judged |
| bias_start | enable step and slow supply ramp of the bias block, loaded by the real blocks with an ammeter in each bias line |
| lna_gain | LNA output gains, mute shift and CS gain per code at 917 MHz |
| saturation | least Vds - Vdsat of every signal-path device at trim codes 0, 8 and 12 to 15; the LNA's devices are found by their nets in the netlist |
| model | block runs of the transistors that fit the Verilog-A model at the corner (LNA per-code gains and input admittance, follower transconductance and compression, TIA transimpedance), the model and the transistors on the gain test, and a two-tone IIP3 on the model |
| trim_table | no row: the model's CS-only reading of the trim at every code at tt, run by `make table` |
| gain_sweep | no row: conversion gain at 800, 850, 875, 900, 917, 950 and 1000 MHz with the LO 2 MHz below, each from a 1.5 us transient as in conv_gain, at tt, run by `make curves` from curves/wurx_curves.toml |

The noise figure is a cascade estimate from .noise, because ngspice has no periodic noise analysis. The source resistor is held at 290 K through its dtemp at every corner.

The trim procedure reads the CG-only gain with test_cg asserted and the CS-only gain with test_cs asserted, at the baseband outputs with the LO running, as a tester would. The balance bench runs it on the Verilog-A model. Each mismatch sample first has one transistor run, which gives the LNA outputs and v(rf_in) at all 16 codes with both followers active, the input admittance at rf_in, each follower's transconductance through its mute switch and R1 (the current into the TIA input that the held mixer connects, over the follower's input), the TIA's transimpedance at 2 MHz and vcm. A second run, of the model alone on that sample's figures, reads each half-path gain as the 2 MHz amplitude at the baseband outputs after a 1.2 us transient at -50 dBm, 917 MHz RF and 915 MHz LO, for each code that the procedure asks for. The rows judge the extracted LNA's outputs in the transistor run at the chosen and default codes. The model's follower compression current is held at the follower's 1 mA bias, because a -50 dBm reading does not depend on it. The per-code table (wurx/data/cs_gain_table.csv, written by `make table`) is the model's CS-only reading at every code at tt, on the figures of a transistor run without mismatch.

## Not applicable

The macro has no clocked logic. Its control pins are static levels buffered inside the blocks, and the fast-settle pulse is a transistor-level delay in wurx_bias. The specification's logic checks (a self-checking logic bench, the reset test, the OpenROAD flow and a logic fault) therefore have nothing to judge.

## Setting up and running

Two commands do all set-up on a fresh machine with the tools below. The first runs the main job, the conversion gain of the whole macro at the typical corner, and the second passes the tests of the measurement code:

```
make typical
make test
```

`make layout` draws the LNA into build/layout and `make model` compiles the Verilog-A model into build/model (every simulation target does both first). `make sim BENCH=s11 CORNER=ss_cold` runs one bench at one corner, `make signoff` runs the whole sign-off of signoff/wurx.toml (`make signoff CONFIG=signoff/wurx_lna.toml` that of the drawn LNA), `make crossings` runs the crossing corners outside CI and writes doc/crossings.md, `make curves` runs the gain sweep into build/curves/gain_sweep (about 20 minutes, two ngspice runs at a time), and `.ci/run` is what CI runs.

The project needs ngspice 45, OpenVAF, Magic, Netgen and KLayout, the SKY130 kit under $PDK_ROOT, Python 3 with the packages of requirements.txt, and `signoff`, the sign-off tool that judges every row of the specification. `signoff run signoff/wurx.toml` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is on the pending list, signoff/pending, which CI prints.
