Design review
=============

The plan was read before any circuit was drawn by reviewers who had only the
specification and the plan, and a second reading of the plan added two cases
later. Each finding below is one that a concrete case shows. The table keeps
the failing case, its severity, what we did about it and the row or run that
covers it. Rows named ``spec:...`` are locked rows of the specification, and
rows named in ``signoff/wurx.toml`` alone are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold with every bias gate at 0 V, a CS gate behind two 150 ns RC
       sections needs 8.5 time constants to reach 2 % of its current, which
       passes 2 us once resistors and capacitors are slow and cold.
     - serious
     - Wake-up is budgeted in current. ``wurx_bias`` makes a fast-settle
       pulse of about 0.3 us from a delayed copy of en, and its switches
       short the bias filter and gate-bias resistors of the CS device and
       both followers.
     - Row ``wakeup`` at every corner. The wakeup bench prints each watched
       branch's error at 2 us. ``bias_start`` prints the pulse width.
   * - R2
     - With vcm at 0.8 V the mixer switches keep about 0.1 V of overdrive at
       ss_cold.
     - serious
     - vcm near 0.5 V for the mixer and the TIA, with a PMOS input pair in the
       OTA.
     - Row ``gain`` at ss_cold. conv_gain prints ``vov_sw_v``.
   * - R3
     - Series trim segments of a few ohms cannot be switched by PMOS devices
       without a non-monotonic code map or large junction capacitance.
     - serious
     - Fixed Rcs with four binary-weighted legs, each a poly resistor with its
       own PMOS switch at the vdd_rf end. The procedure maps the gap through a
       per-code table and re-reads once.
     - Rows ``trim_choice``, ``trim_range``, ``balance_gain`` and
       ``balance_phase`` over 30 samples. The balance bench prints the phase
       at every code.
   * - R4
     - A MOS input sink at rf_in = 0.3 V is in triode and shunts the match
       with about 5.5 mS.
     - serious
     - rf_in near 0.5 V with a poly sink near 330 ohm. The CG gate comes from
       a one-finger replica of the CG device over 15 sink units.
     - Rows ``s11``, ``gain`` and ``nf``. The nf bench prints the sink's
       share of the noise factor.
   * - R5
     - Muting a follower at its input puts the coupling capacitor on the
       muted LNA output and moves the half-path readings by 0.5 to 1.1 dB.
     - serious
     - The mute is a series switch after the follower, so the follower keeps
       its bias and the LNA sees the same load in every mode.
     - Project row ``mute_shift`` (lna_gain.mute_shift_db at most 0.1 dB at
       every corner).
   * - R6
     - With the CMFB sense inside the TIA, a probe at fb_p and fb_n does not
       open the common-mode loop, so ``tia_pm_cm`` would measure the wrong
       path.
     - moderate
     - R2, C2 and the CMFB sense resistors hang on fb_p and fb_n, which the
       top ties to the outputs.
     - Row ``tia_pm_cm`` with the specified load and with 1 pF from each
       output to ground.
   * - R7
     - At 0.25 mA a side the OTA's noise, with a noise gain near 3.2, adds
       about 2.1 dB to the back end. ngspice holds the source at circuit
       temperature, which flatters NF at 85 C.
     - moderate
     - 0.6 mA a side in the OTA pair. The nf bench holds the source resistor
       at 290 K through its dtemp.
     - Row ``nf`` at every corner. The nf bench prints each contribution.
   * - R8
     - The CI budget left out the planted faults and the drawn core's
       configuration.
     - moderate
     - Faults aim at short benches, and the balance rows run once, in the
       models configuration.
     - The run time that ``.ci/run`` prints.
   * - TIA latch
     - With both outputs near vdd as en rises, the PMOS pair is cut off, the
       first-stage loads hold their nodes at 0 V and the output PMOS keep the
       outputs at vdd. A CMFB that steers only the loads or the tail cannot
       free it, and a wake-up figure judged against its own final value
       passes the latched state.
     - serious
     - Each first-stage node has a PMOS pull-up, and the first-stage loads
       follow the CMFB amplifier down to zero when the outputs sit high. The
       wakeup bench starts with both outputs pulled to vdd and releases them
       as en rises.
     - Row ``wakeup`` and project row ``wake_cm`` (final baseband common mode
       within 50 mV of vcm), every corner.
   * - Wake-up final value
     - A slow tail of 10 % exp(-t / 5 us) drifts by only 0.48 % over the last
       0.5 us of a 4 us run, so its mean is taken as final while it is 4.7 %
       high, and a wake-up of about 8 us reads as under 2 us.
     - serious
     - Final values come from a separate run that starts at the enabled
       operating point with the LO running. The drift rule still applies to
       that run.
     - Row ``wakeup``. The bench refuses a reference run that drifts by more
       than 0.5 % in its last 0.5 us.

Review of the first transistor-level cut
----------------------------------------

The departures listed in the design notes (follower current, TIA loads and
pull-ups, mute dummy load, CS bias multiplier, trim, noise split, supply) were
read against the specification and the plan by a reviewer who had only those
documents and the notes, and who worked by calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - If the 2 MHz noise run kept Cdc (several pF, tens of kohm at the IF),
       the noise of R1 and Ron would be scaled away and the OTA's noise gain
       would read near 1 instead of 1 + R2 / (R1 + Ron), so NF would read
       about 1 dB low.
     - serious as reported
     - No circuit change. The case does not hold for the bench as built: its
       2 MHz run bypasses Cdc with 1 uF, so the TIA sees R1 + Ron. The notes
       had left this out and now say so. The known-answer check of the OTA
       noise gain that the reviewer proposed is not added yet.
     - Row ``nf`` at every corner. The nf bench prints the back end's share
       (2.71 of the noise factor at ff_hot).
   * - C2
     - A degenerated load's noise current falls to 0.44 to 0.63 of the
       undegenerated device at gm R of 1 to 2, not to a quarter, and the
       degenerated CMFB diodes lower the pole at their node.
     - minor
     - The notes now give the back end's share from the nf bench instead of
       the quarter. The common-mode loop is measured with both loads.
     - Row ``tia_pm_cm`` at every corner (52.1 degrees at ff_hot, the
       lowest).
   * - C3
     - The CS bias multiplier's PMOS output is a single off device from
       vdd_rf in power-down, against the plan's rule of two off devices in
       series.
     - minor
     - No circuit change: the device is 1 um long, and the vdd_rf share of
       the power-down current at ff_hot stayed at 0.29 uA with it.
     - Row ``i_pd`` at ff_hot (0.38 uA in all). pd_current prints the
       vdd_rf share.

Review of the next work
-----------------------

A reviewer who had the specification, the plan, the locked limits and the
first cut read the work planned after it. The findings concern the drawn LNA,
the model and CI time.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - A trim on the model that fits every block again for each of 150
       mismatch samples costs 40 to 75 minutes of CI.
     - serious
     - One transistor run a sample and one model-only run; one sample held to
       about 30 s; no fault aimed at the balance rows.
     - Rows ``trim_choice`` and ``trim_range`` over 30 samples at every
       corner, each sample one transistor run and one run of the model
       alone. Two samples at ss_cold took 17.0 and 19.8 s.
   * - R10
     - Extracted devices are renumbered, so device probes into the LNA void
       the wakeup, lna_gain and bias_start runs, and nf finds no LNA device.
     - serious
     - Every bench reads the LNA from its nets: the drops across Rcg and Rcs,
       the LNA's own supply source, an ammeter in its supply line in
       bias_start. nf counts an extracted LNA as one noise group.
     - Every row on the extracted LNA in ``signoff run``. Tests of the noise
       grouping with schematic and renumbered device names.
   * - R11
     - With the trim's readings and the 16-code sweep from different
       ngspice runs, the CS/CG ratio of one sample differs by about 0.34 dB
       rms at ss_hot, more than a trim step.
     - serious
     - The balance bench takes the sweep and the test-mode readings of a
       sample from one ngspice run, driven in pipe mode.
     - Rows ``trim_choice`` and ``trim_range`` over 30 samples at every
       corner.
   * - R12
     - A model fault carried by the fits (an R2 slip) moves the model and the
       transistors together, so model_gain cannot catch it.
     - serious
     - A slip in something that the fits hold fixed, aimed at model_gain.
       Every fit holds the mixer in one phase, so the LO commutation is
       what they hold fixed.
     - Row ``model_gain`` at every corner. The planted fault on the length
       of the lo_sw_n pull-down in the LO buffer fails it.
   * - R13
     - ``signoff sim --corner`` takes only defined corners, and every
       configuration in ``signoff/`` runs whole in CI.
     - moderate
     - The crossing corners live in ``crossings/wurx_crossings.toml``, run by
       ``make crossings``.
     - doc/crossings.md, written by the run.

Review of the first cut at five corners
---------------------------------------

The first cut was simulated again at the new corner ff_hot_lowv and probed by
a reviewer. Each case below was simulated or computed on the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ff_hot_lowv the nf bench gave 9.07 dB against the 9 dB limit, and
       conv_gain 21.09 dB. The back end was 3.38 of the noise factor of 8.07.
     - serious
     - R1 near 215 ohm and each follower at 1.0 mA, the OTA pair bodies at
       vdd and lighter load degeneration (the note on the noise figure at
       ff_hot_lowv). A bias that tracks the poly resistors was not needed.
     - Rows ``nf`` and ``gain`` at every corner, on the extracted LNA.
   * - D2
     - Magic's MIM generator cuts a capacitor above 30 um to 30 um with only a
       warning. With XCc, XCcg and XCcas cut, a probe at ff_hot moved the best
       trim code from 10 to 15 and took 0.9 dB of LNA gain.
     - serious
     - Every capacitor above 30 um is several instances of at most 30 by 30
       um, in every block. Bottom plates go on the quieter node (the CS gate
       for XCc, the outputs for the TIA's Miller capacitors). The layout
       script checks each generated cell against its request and ``make
       layout`` stops on any line on stderr.
     - ``make layout`` in CI; LVS of the drawn LNA in
       ``signoff/wurx_lna.toml``.
   * - D3
     - The tia_loop bench fed the TIA through 10 pF where Cdc is 4.46 pF at
       ff_hot. With the real value the differential margin at ff_hot was 61.2
       degrees against the 60 degree limit.
     - serious
     - The bench drives the TIA from both followers with R1, Cdc and their
       bias, and the mixer switches held in one phase. The zero resistor is
       near 400 ohm, which puts the Miller zero near the crossover.
     - Rows ``tia_pm_dm`` and ``tia_pm_cm`` at every corner with both loads;
       the planted fault on the Miller capacitors fails ``tia_pm_dm``.
   * - D4
     - The balance bench read the trim's half-path gains from the LNA
       outputs with both followers active, which is the imbalance the rows
       judge.
     - serious
     - The trim reads the CG-only and CS-only gains with test_cg and test_cs
       asserted, at the baseband outputs of the Verilog-A model, which takes
       the sample's LNA, followers and TIA from the ngspice run of the
       16-code sweep. The per-code table is the model's same reading at tt.
     - Rows ``trim_choice`` and ``trim_range`` over 30 samples at every
       corner.
   * - D5
     - The p-well junctions of the body-tied follower devices were missing.
       A probe put 52 fF on fo and lowered the follower's loop margin at
       ss_cold from 62.7 to 56.4 degrees.
     - moderate
     - The junctions are carried as capacitors to vdd at their largest corner
       value beside the wire loads, because the kit's junction model stalled
       the transient benches (the note on the follower p-well junction).
     - Row ``fvf_pm`` at every corner; rows ``gain`` and ``wakeup``.
   * - D6
     - XMN100C of the bias block sat in triode at every corner. The TIA's
       input and CMFB pairs kept 63 and 43 mV at ff_hot_lowv.
     - moderate
     - The bias cascode's gate moved to the 11/18 tap with a matching finger
       on the reference; the OTA pair bodies at vdd and half the load
       degeneration (the note on headroom at low supply).
     - Project row ``saturation``: the least Vds - Vdsat of the signal-path
       devices over trim codes 0, 8 and 15, at least 0 mV at every corner.
   * - D7
     - At three crossing corners a wake_cm figure of 0.02 to 0.5 mV was taken
       as a value without its unit prefix.
     - minor
     - ``cm_offset_mv`` is listed in the wakeup bench's ``as_printed``.
     - Project row ``wake_cm`` at every corner.
   * - Frozen currents
     - ``reset`` clears ngspice's save list, so in the wake-up run every
       device current was written as one constant and the wakeup row judged
       the baseband common mode alone.
     - serious
     - The bench saves its vectors again after ``reset``, and the wake-up
       measurement refuses a current that never moves.
     - Row ``wakeup`` at every corner; tests of the wake-up measurement.

Review of the changed plan
--------------------------

The plan with the changes above (fifth corner, followers at 1.0 mA with R1
near 215 ohm, follower well estimate, TIA compensation, bias cascode, split
capacitors, drawn LNA, trim reading, crossings) was read by a reviewer who had
only the specification and the changed plan, and who could run the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - On the extracted LNA with 20 fixed Rcs units, the balance bench at
       ff_hot_lowv put the best code at 15 in 13 of 30 samples, so
       ``trim_range`` was 0. Over the five corners the best codes ran from 3
       (ss_hot) to 15 (ff_hot_lowv). The CS current falls with the supply,
       because the CS device's drain follows its cascode gate at vdd while
       its diode does not.
     - serious
     - The fixed part of Rcs is 19 units, which moves every code down by one
       leg unit. The best codes now run from 2 to 14.
     - Row ``trim_range`` over 30 samples at every corner.
   * - V2
     - At ff_hot_lowv the trimmed phase error climbs about 1.2 degrees a code
       near the top of the range and reaches 9.65 degrees in one sample,
       against the 10 degree limit.
     - moderate
     - No change yet. A cascode gate bias that does not follow vdd would
       remove most of the CS current's supply dependence, and with it the
       high codes at ff_hot_lowv; it changes the drawn LNA and is left for
       the next revision of the block.
     - Row ``balance_phase`` over 30 samples at every corner; the balance
       bench prints the phase at every code.
   * - V3
     - A tester cannot read the AC current into the TIA inputs. With the LO
       held, the 917 MHz reading does not reach bb_p and bb_n.
     - serious for production
     - The half-path gains are read at the baseband outputs with the LO
       running, on the Verilog-A model with each sample's figures from the
       transistor run. The current into the TIA inputs is now only the
       follower's transconductance that the model takes.
     - Rows ``trim_choice`` and ``trim_range`` over 30 samples at every
       corner; the balance bench prints ``read_gap_db``.
   * - V4
     - Measured CPU time puts the five-corner models configuration near 180
       CPU minutes (wakeup 13 minutes a corner), above the plan's 120.
     - moderate
     - The wake-up bench runs with a 50 ps step limit, which the wake-up
       figures do not notice; CI prints its time.
     - The run time that ``.ci/run`` prints.
   * - V5
     - A lower R1 raises the OTA's noise gain 1 + R2 / (R1 + Ron), from
       about 3.2 to 4.8. What falls is the OTA noise referred to the R1
       input. The back-end gain is about 7.7 dB, not 2.9 dB.
     - minor
     - The design notes give the corrected reasoning and budget.
     - Rows ``nf``, ``gain`` and ``i_active``.

Review of the model and the trim on the model
---------------------------------------------

The plan's model, the trim run on the model, the model's planted fault and the
CI budget were read by a reviewer who had only the specification and the
changed plan, and who ran the model bench at ss_cold and ff_hot, the bench at
ff_hot on a copy with the fault, and a two-tone deck of the transistor LNA at
ss_cold. The balance bench and the other corners were not run in this review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The planted fault on the lo_sw_n pull-down moves no fitted parameter
       of the model: at ff_hot model_gain_db stays 26.222 dB and iip3_dbm
       -7.475 dBm, while the transistors fall from 26.243 to 24.927 dB.
     - moderate
     - No change. The fault is aimed at what the fits hold fixed, so that
       the model's figure gain_error_db moves (0.020 to 1.295 dB at ff_hot).
       A slip that the fits carry (R1, R2) moves the model and the
       transistors together and leaves gain_error_db unmoved, so it could
       not fail model_gain.
     - The fault's rerun of ``spec:model_gain`` at five corners.
   * - W2
     - With the model bench at about 245 s a corner and the fault's reruns
       run last, CI was estimated at 1560 to 1706 s against the 1800 s aim.
     - moderate
     - The bench's gain test is one IF period of a 0.6 us record, which
       moves both gains by under 0.005 dB; the bench took 154 s at tt. The
       full run on commit 04ae704 then took 1406 s for the rows and 369 s
       for the faults, because the fault check runs the model bench in two
       waves and the wake-up bench, the longest, starts only after the 150
       balance samples. The balance bench's model readings are now one IF
       period of a 0.6 us record (the per-code table moved by 0.0008 dB),
       and the wake-up bench's records 1 and 2.5 us, which gave the same
       wake-up figures at tt, ss_cold and ss_hot. `.ci/run` on a clean clone
       of commit 58fa346 then took 1496 s (rows 1153 s, faults 309 s).
     - The run time that ``.ci/run`` prints.
   * - W3
     - The committed per-code table spans -1.82 to +1.73 dB around code 8
       with steps of 0.17 to 0.32 dB, less than the plan's +-2.6 dB. At
       ff_hot_lowv the best code reaches 14, one code from the end, and 30
       fixed-seed samples cannot show a 3 sigma margin.
     - moderate
     - No change yet. The range follows the CS current's supply dependence
       of V1 and V2; a cascode gate bias that does not follow vdd would
       bring ff_hot_lowv toward the middle of the range.
     - Row ``trim_range`` over 30 samples at every corner.
   * - W4
     - The model's only third-order term is the followers' tanh. A
       two-tone deck of the transistor LNA at ss_cold gave an LNA output
       IIP3 near +0.4 to +2.9 dBm (slope 3.8 to 1), which would lower the
       model's -5.47 dBm by about 0.6 to 1.0 dB if the products add in
       phase.
     - minor
     - The datasheet and the design notes say that iip3_dbm leaves out the
       LNA's third order.
     - Stretch row ``iip3``; not covered by a transistor two-tone in CI.

Review of the third revision of the LNA bias and trim
-----------------------------------------------------

The changed plan for the CS path (CS device and diode at the CG device's
length and current density, a wide-swing cascode referred to vss, a phase
trim of one MIM unit a leg unit, doubled PMOS mirror widths in the bias block)
was read by a reviewer who had only the specification and that plan, and who
simulated the schematic LNA with every other block as schematic. Each case
below was run with ``signoff sim crossings/wurx_crossings.toml BENCH
--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Doubling XMPREF lowers its Vsg, so pgate rises and the master
       cascode XMPREFC (gate on vcm) keeps 2.8 mV of saturation margin at
       ff_hot, against the 50 mV of the saturation row (60.6 mV before).
     - serious
     - The bias block's widths are restored. XMPCG gets its headroom from a
       lower vg_cg instead: the CG sink and the replica's 15 units are
       0.69 times shorter (about 290 ohm), so rf_in sits near 0.44 V at
       tt. This also gives the CG device more Vds.
     - Row ``saturation`` (at least 50 mV, codes 0, 8 and 12 to 15) at
       every corner.
   * - U2
     - At ss_hot, sample 8 of 30, the half-path reading and the LNA outputs
       part by 0.27 dB, and trim steps of 0.18 to 0.23 dB near codes 3 to 6
       put the chosen code 2 codes from the best (limit 1).
     - serious
     - The leg units are 0.69 by 8.04 um beside main units of 0.69 by
       10.45 um, so each conducts about 1.3 main units. With the phase-trim capacitors that come with them, the steps
       on the schematic are 0.24 to 0.33 dB from code 0 to code 8 and up to
       0.42 dB above (lna_gain at tt, ss_hot and ff_hot_lowv). The fixed Rcs is 26 units, which keeps the cascode 95 mV
       in saturation at code 15 at ss_hot on the extracted LNA. Over 30 samples at every corner
       on the extracted LNA, trim_choice is at most 1 and trim_edge at least 4.
     - Rows ``trim_choice``, ``trim_range`` and ``trim_edge`` over 30
       samples at every corner, with the table from the extracted LNA.
   * - U3
     - The noise figure at ff_hot_lowv rises from 7.80 to 8.66 dB on the
       schematic, because the CS device's gm falls from about 54 to 31 mS
       and its share of the noise factor from 0.76 to 1.82.
     - moderate
     - On the extracted LNA the 35-finger stage reached 9.27 dB. The CS
       stage is 45 fingers at 4.5 mA, with the load units resized to keep
       the balance, which gives 8.94 dB at ff_hot_lowv on the extracted
       LNA, 0.06 dB inside the limit.
     - Row ``spec:nf`` at every corner on the extracted LNA.
   * - U4
     - XMPCG keeps 58.4 mV at ss_hot against the 50 mV row.
     - moderate
     - The lower vg_cg of U1. XMPCG keeps 92.8 mV at ss_hot.
     - Row ``saturation``.
   * - U5
     - The doubled XMPDLY made the settle pulse 31 % longer.
     - moderate
     - Gone with U1's fix: XMPDLY has its former width.
     - ``bias_start`` prints settle_us.
   * - U6
     - Wake-up at ss_hot rises from 0.745 to 0.833 us, and the wakeup
       bench's CPU time by 19 %, while cas_g charges at 50 uA.
     - moderate
     - No change. The row has more than 1 us of margin, and the CI run
       time is measured by ``.ci/run``.
     - Row ``spec:wakeup``; the run time printed by ``.ci/run``.
   * - U7
     - The two new crossings were not in ``make crossings``, and the
       comment on ss at 1.89 V and 85 C named the cascode's least margin,
       which now sits at ss_hot.
     - minor
     - Both corners and the balance bench are in ``make crossings``, and
       the comment is corrected.
     - ``make crossings`` (doc/crossings.md).
   * - U8
     - Stale size comments (38 CS fingers, 29 Rcs units), and XMcas at
       30.7 against XMdc's 33.3 uA/um, which puts cs_d 20 mV above dio_d
       at tt.
     - minor
     - Comments corrected; XMcas is 18 fingers (108 um), within 3 % of
       XMdc's density.
     - Read against the netlist.
   * - U9
     - The untrimmed stretch row failed at ss_hot (1.009 dB), not at
       ff_hot_lowv as its pending reason said.
     - minor
     - The pending reason follows the last run.
     - Stretch row ``balance_gain_untrimmed``.
