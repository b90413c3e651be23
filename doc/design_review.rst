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
