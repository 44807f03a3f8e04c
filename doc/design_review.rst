Design review
=============

The channel plan was reviewed twice before the circuits were drawn up, once
after the first landing, before the core was drawn, and again before the
sleep mode and before the channel macro. Those reviews worked concrete cases
through the plan by calculation, with nothing simulated. The last review
reran a testbench of the drawn channel. Each finding below either changed the
design or is carried as an open item in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The switch resistance sits in series with the 17.5 pF transducer and
       was lumped away. With 200 ohm at ss_hot the bandwidth falls to about
       10 MHz, under its row.
     - high
     - Ron(s1) + Ron(s2) at most 100 ohm at 4.5 V gate drive, Cf between 2.6
       and 3.0 pF, and Ron carried in series with C0 in the budget and the
       model. ff_hot with the lowest Ron is the phase-margin corner.
     - bandwidth and phase_margin rows (ac and loop testbenches), row
       switch_ron
   * - R2
     - A dynamic shifter sees no edge from power-up through calibration, so
       its cells settle by mismatch. Settled in receive, the search sees the
       transducer and the first 5 V burst reaches tia_in.
     - high
     - hold is high from reset, so the shifter is static and written to
       transmit. Weak high-voltage pull-downs keep the switch open while vdd
       is absent.
     - startup testbench in both supply orders with rx_en low, then a burst
       (g_s1_max_v, vin_max_v)
   * - R3
     - A resistive vpre cannot lift 17.5 pF from 0 V to vcm in 10 ns. s2 then
       closes onto 5 to 7 pC and vout clips for 100 to 150 ns.
     - medium
     - vpre comes from a source follower that sources 10.5 pC in 10 ns, and
       the residual step is budgeted.
     - recovery, input_low and input_high rows (burst testbench, which also
       prints vpre_droop_mv, step_pc and clip_ns)
   * - R4
     - The DAC dumped its unused current into vcm, whose source resistance
       turned an 8 uA code span into up to 160 mV and a decision error that
       the search cannot undo.
     - medium
     - Unused current goes to vdd or vss through matched dummies, so the load
       on vcm does not depend on the code.
     - cal_residual row and row dac_vcm_load; the cal testbench prints the
       largest vcm shift
   * - R5
     - The CPU budget counted only the mismatch samples. Start-up, echo and
       faults that rerun sampled rows take CI past 30 minutes.
     - medium
     - The budget is kept in simulated microseconds of the whole channel.
       Supply ramps are 1 us, one echo transient holds both frames, and faults
       sit on short rows without samples.
     - CI prints the wall time of the signoff run; the CPU budget of the
       Verification document holds the measured rate

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - vdd comes up first and calibration ends before vdd5 rises. With hold
       already low and no rx_en edge, nothing writes the shifter, and the
       first burst can pass a switch that powered up closed.
     - high
     - hold stays high after calibration until the first rising edge of
       rx_en has been sampled, so the shifter is static whenever vdd5 arrives.
     - startup testbench, supply order 1 with vdd5 after cal_done, then a
       burst with rx_en low; the logic testbench checks hold
   * - S2
     - With hold low the shifter keeps its state as charge. At ff_hot the
       junction and subthreshold leakage of the 5 V devices can drift a
       stored node within the 10 ms idle time of the reference design.
     - high
     - Weak keepers hold the stored nodes of the shifter, so retention no
       longer rests on charge alone. Retention is measured on the shifter at
       every corner, and the idle timer of the logic raises hold after
       IDLE_CYCLES (10 ms), which must stay under half the worst retention.
     - shifter testbench (retain_ms, row shifter_retention); the logic
       testbench checks the idle timer
   * - S3
     - The first receive after a long idle arrives while hold is still high,
       so the edge goes through the static path, whose speed and order were
       not specified. A late s1 leaves xdcr at 0 V when s2 closes.
     - medium
     - The delay, td and break-before-make limits apply with hold high as
       well, and recovery is simulated with hold high at the rx_en rise.
     - shifter testbench (delay_hold_ns, td_hold_ns, bbm_hold_ns); burst
       testbench with idle = 1 (rows recovery_after_idle, input_high_after_idle,
       input_low_after_idle)
   * - S4
     - The start-up row judges only ready_us, so a burst coupling into a
       weakly held switch gate would pass.
     - medium
     - Start-up rows of the project bound g_s1_max_v, vin_max_v (at most
       1.98 V) and vin_min_v (at least -0.3 V) in both supply orders at every
       corner.
     - startup testbench rows startup_gate_s1, startup_gate_s2,
       startup_input_high and startup_input_low

Review of the first landing and of the drawn core
-------------------------------------------------

The third review read the first landing's circuits and results, and the plan
for drawing the core, against the specification. It fitted a closed-form loop
model to the landing's figures and checked each finding against the kit and
the flow. The figures in the last column come from the sign-off run that the
README's results table records, with tia and trsw extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The bandwidth is the Rf Cf pole with a much faster amplifier behind
       it, so it falls with the passives. It was 10.83 MHz at ss_hot and
       10.24 MHz at ff, 1.89 V, 85 C with the passives high.
     - high
     - Cf down from 2.6 to 2.0 pF with the compensation kept. Extracted, the
       bandwidth is 13.7 MHz at ss_hot and 13.4 MHz at the high-passive
       crossing. Nothing but the bottom-plate net runs under Cf or Cc.
     - bandwidth and peaking rows at every corner, extracted;
       ``make crossings`` (ff_hot_high)
   * - B2
     - Fast and hot at low supply, the mirror load's gate sat at 0.82 V and
       left the input pair 0.12 V of drain-source voltage. Noise rose to
       10.6 pA/rtHz and the offset before trim to 11 mV.
     - medium
     - Mirror load widened from 20 to 40 um, so its gate sits at 0.69 V and
       the pair keeps 0.23 V. Stage 2 widened from 8 to 20 um to keep its
       gate at d1.
     - rows noise_low_supply, phase_margin_low_supply and
       phase_margin_open_low_supply (ff_hot at 1.71 V and 4.5 V)
   * - B3
     - The bias block closes a replica loop and a vpre follower and boost
       loop whose stability no testbench showed. The boost loop had 38.7
       degrees at ss_hot while it carried 3 mA of precharge.
     - medium
     - 0.1 pF MIM from the boost gate (dm) to vpre. A capacitor from dm to
       vdd also mends the margin but holds the boost on after the precharge.
     - bias_loop testbench, rows bias_loop_phase_margin and
       bias_boost_phase_margin at every corner
   * - B4
     - The burst testbench opened its input-range window at the burst, while
       the switch opens 100 ns earlier and pulls tia_in down.
     - low
     - The window opens at 50 ns, before the rx_gate and hold edges. The
       startup testbench already takes its extremes over the whole record,
       and the echo testbench takes none.
     - rows input_low, input_high, input_low_after_idle and
       input_high_after_idle
   * - B5
     - step_pc was Cf times the peak output step and read 0.21 pC where about
       0.8 pC flows into the 17.5 pF.
     - low
     - step_pc integrates the current of a zero-volt source in series with C0
       of the testbench's transducer from s2 closing; Cf times the step is
       kept as kick_cf_pc.
     - row precharge_step (reported)
   * - B6
     - The precharge leaves xdcr 40 to 80 mV short of vcm when s2 closes and
       vpre droops 0.23 to 0.28 V, against the 50 mV of the plan's budget.
     - low
     - The budget is brought to the measured figure. vpre feeds only the
       switch, so its droop reaches the TIA only as the residual step, and
       the recovery rows hold at every corner with that step. The reasoning
       is in the design notes, Precharge budget.
     - rows recovery and recovery_after_idle; precharge_droop and
       precharge_step (reported)
   * - B7
     - Several comments written during the first landing were capitalised
       full sentences.
     - low
     - Brought to short lower-case labels and plain notes.
     - not testable; the files were read once
   * - D1
     - The kit's MIM generator stops at 30 x 30 um and res_high_po comes in
       fixed widths, so the first-cut Cf, pbias filter and 1 um resistors
       could not be drawn as written.
     - high
     - The TIA is written in generator units: Cf and the pbias filter as two
       MIM units each, Rf and Rz at 1.41 um and the pbias resistor at 0.35 um,
       under the names that Magic extracts. The other leaves followed before
       they were drawn: the 20 pF vcm filter as 16 units of 25 um, the 5 pF
       gate reservoir as 4, the vpre reservoir and the DAC's ng filter as 2
       each, the vcm divider at 1.41 um and the follower's drain resistors
       at 0.69 um with their lengths recomputed.
     - lvs of every drawn leaf in its own configuration; every channel row
       with all six leaves extracted
   * - D2
     - A pair and tail drawn as many unit devices would multiply the
       extracted devices and slow every transient.
     - medium
     - Measured first: 0.15 CPU-minutes a microsecond on the schematic and
       0.20 with the core extracted. The pair, tail and stage-2 source are
       wide fingers, 83 extracted devices in the core. With every leaf
       extracted the rate rose to 0.47, the trim DAC's 257 devices the
       largest share, and the long transients now cap their steps at 2 ns,
       which brings it to 0.22 with no figure moved by more than 0.1 %.
       ``signoff run signoff/cicrx.toml`` then takes 111 CPU-minutes.
     - CPU budget in the verification document; ``.ci/run`` prints the wall
       time and the CPU time of each sign-off run
   * - D3
     - Cf near 2 pF could leave 55 degrees or less at ff_hot and at ss, 85 C
       with the passives low once extracted.
     - medium
     - Cf of 2.0 pF kept 62.3 degrees at ff_hot and 62.8 at ss_hot_low,
       extracted, and missed the 14 MHz stretch at ss_hot (13.7 MHz),
       because Magic extracts about 45 fF across each MIM unit besides the
       device. A 50-unit tail and Cf units of 21.65 um now give 63.4 degrees
       at ff_hot, 64.2 at ss_hot_low and 14.4 MHz at ss_hot with every leaf
       extracted.
     - phase_margin and peaking rows at every corner, extracted, with
       ss_hot_low kept as a corner
   * - D4
     - The flow's platform sets only its typical Liberty and applies no
       derate.
     - medium
     - ``flow/config.mk`` gives the kit's ss, 100 C, 1.60 V Liberty as the
       slow corner and ff, -40 C, 1.95 V as the fast one, with a hold margin
       of 0.1 ns. ``flow/cal_sar.sdc`` sets the 5 % early and late derate,
       which the flow carries into every stage. In the flow testbench of the
       sign-off run the routed logic keeps 27.5 ns of setup slack (slow
       corner, strobe output) and 0.15 ns of hold slack (fast corner,
       between two flops of the hold release), with no routing or antenna
       violations.
     - rows logic_setup_slack, logic_hold_slack and logic_violations from
       the flow testbench; ``tests/test_flow_report.py``
   * - D5
     - The extracted switch is one flat subcircuit of renumbered fingers, so
       a figure that names its devices stops resolving.
     - low
     - The noise testbench sums every contribution under the switch
       instance. The burst charge comes from a source inside the
       testbench's transducer. No ammeter sits between blocks.
     - noise and burst testbenches on the extracted switch;
       ``tests/test_noise_switch.py``

Review of the sleep mode and the seven channels
-----------------------------------------------

The fourth review read the plan for the sleep mode, the drawing of the four
remaining leaves and the seven matched channels against the specification
and the netlists, logic and results of the channel as built, by
calculation with nothing simulated. The figures in the last column of E1 to
E3 come from the sign-off run that the README's results table records, with
every leaf extracted. E4 and E5 belong to the seven-channel array, which is
not built yet and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - In power-down, pbias pulled to vdd while iref still flows: xnpb keeps
       sinking 10 uA, now from vdd through the pull-up, so the channel draws
       about 10 uA asleep at tt against 1 uA.
     - high
     - pd opens xnpb's drain through an NMOS switch. No branch from vdd
       carries current in power-down: 0.12 uA at tt and at most 1.60 uA
       (ff_hot) asleep with iref still flowing.
     - rows sleep_current (tt) and sleep_current_corners; planted fault
       bias_pd_npb_drain_kept, caught by sleep_current
   * - E2
     - Held nodes do not survive a long sleep. 1 nA on the 20 pF vcm filter
       is 50 mV a ms, so a wake planned from a small droop fails, and a full
       recharge of vcm takes about 2.1 us at ss_hot.
     - high
     - vcm and the follower's vg are recharged at every wake. The wake
       testbench starts from the operating point of the channel asleep with
       iref off, and WAKE_CYCLES is 30. The vcm divider was brought to
       6.5 kohm segments once the first runs gave 2.72 us at ss_hot and
       2.83 us at the high-passive crossing. The wake now takes 1.39 to
       1.76 us (ss_cold), and the first frame after it recovers within
       0.44 mV.
     - rows wake_time, recovery_after_wake, input_high_after_wake and
       input_low_after_wake at every corner
   * - E3
     - sleep sampled on a running clock: the logic's flops at 10 MHz draw
       more than the whole sleep budget, and the plan counted only analog
       currents.
     - high
     - The clock may stop once pd is high. The logic testbench stops it,
       checks that no output moves and that the wake count starts when it
       runs again. The logic's leakage and its power at 10 MHz come from the
       flow's power report and are added to the analog average in the
       datasheet.
     - row logic_bench; row average_power (analog, 8.39 uW at tt); the flow
       testbench's power_leakage_uw and power_total_uw
   * - E4
     - irefdist keeps feeding every channel's iref from vdd in sleep, and
       the array's power limit of seven channels leaves out irefdist's own
       current.
     - medium
     - irefdist switches its outputs off in sleep, and the array's power
       limit adds irefdist's measured current.
     - not built yet: the seven-channel array is open in
       ``signoff/pending``
   * - E5
     - Spread rows of seven nominal channels are zero and cannot fail, and
       the array's calibration at every corner would take CI past its time.
     - medium
     - Phase and gain spread from AC runs with mismatch samples, and the
       array's calibration once at tt with one mismatch seed.
     - not built yet: the seven-channel array is open in
       ``signoff/pending``

Review of the channel macro
---------------------------

The fifth review read the plan of the channel macro against the
specification, the leaves' layout scripts and the extracted netlists of the
last sign-off run, by calculation with nothing simulated. The last column
names the rows and runs that cover each finding on the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - On the flat macro signoff renumbers the devices, so no device name
       holds the switch's instance path. The noise post-processing that
       takes out the switch's share by path exits 1 and every noise row
       fails, or without the correction the kit's negative switch noise
       reads about 6 % low.
     - high
     - The switch's devices are those on its mid net (xsw_mid) in the run's
       netlist, and the path rule stays for hierarchical runs. Tests cover
       flat names, both name orders, two candidate nets and a netlist
       without the mid net, which must fail.
     - rows noise, noise_stretch and noise_low_supply at every corner on
       the extracted macro
   * - F2
     - xdcr on the west edge and vout on the east edge, with rails abutting
       east to west: in a row of seven, channel k's output would meet
       channel k+1's transducer pin.
     - high
     - The east and west edges carry only the rails. xdcr leaves on the
       north edge, vout with the digital group on the south edge, and the
       LEF pins follow.
     - lef check of ``signoff/channel.toml``; the pin table of the
       datasheet's Layout section
   * - F3
     - The loop testbench kept a schematic wrapper with ideal wires once
       the channel is drawn, a flat macro with fb tied to vout has no node
       for the loop probe, and a leaf's layout fault would rebuild only its
       leaf.
     - high
     - The macro script also draws cicrx_open, with fb and the bias block's
       three loop cuts as ports. Both are listed with their layouts and
       rebuilt by ``make layout`` whenever a leaf's GDS changes.
     - rows phase_margin and phase_margin_open at every corner on the
       extracted cicrx_open; planted fault tia_rz_shorted, rebuilt through
       the macro and caught by phase_margin_open
   * - F4
     - A 2 mV rail budget set for one macro: abutted in a row of seven fed
       at both ends, each macro's rail carries its neighbours' current, and
       no extraction shows the drop.
     - medium
     - vdd and vss are 24 um wide on metal5, 1.83 mV at the middle channel
       at ff_hot by calculation.
     - rail-width calculation in the design notes (Channel macro); the
       array testbenches with rail resistance are not built yet
   * - F5
     - The natural column of four leaves beside the bias block needs more
       than 0.1 mm^2.
     - medium
     - Area budget 0.12 mm^2. The macro places tia, trsw and lsdyn above
       the rails and bias and idac below them, 0.101 mm^2.
     - goal on cicrx.area_um2 in ``signoff/channel.toml``

Review of the drawn channel
---------------------------

The sixth review reran the burst testbench of the channel with every leaf
drawn, with the terminal voltages of every MOSFET and the level shifter's
nodes saved.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At the rx_gate edges at ff_hot (vdd5 5.5 V) the shifter's cell nodes
       rang below ground for about 0.4 ns (a_tx -0.60 V, a_rx -0.57 V,
       hv_hold_n -0.42 V), b_rx stayed 0.19 V above vdd5 for 9 ns and
       sh_low reached 5.73 V. 5 V devices saw up to 6.1 V against the
       kit's 5.5 V (5.64 V at tt) and 1.8 V devices up to 2.02 V against
       1.95 V. Nothing judged the voltage across a device.
     - medium
     - The burst and startup testbenches save every node on a MOSFET of
       the channel, and ``benches/device_stress.py`` gives the largest
       |vgs|, |vgd| or |vds| of any MOSFET over its rating. The shifter's
       keepers are 0.42/4 um, its pairs and buffer stacks are held low by
       NMOS, and its coupled tracks are apart (design notes, Switch and
       level shifter), its sense nodes have keepers gated by the other
       sense, and the trim DAC's inputs are shielded and loaded (design
       notes, Trim DAC). In the sign-off run stress_burst, stress_burst_idle
       and stress_startup hold at tt and the ss corners and miss only at
       ff_hot (1.031, 1.025 and 1.027), where vdd5 is the rating.
       stress_burst_wake misses at tt (1.124), ss_hot and ss_hot_low
       through the bias block's replica drain, and at ff_hot through the
       trim DAC. The four rows are open in ``signoff/pending``.
     - rows stress_burst, stress_burst_idle, stress_burst_wake and
       stress_startup at every corner; ``tests/test_device_stress.py``
