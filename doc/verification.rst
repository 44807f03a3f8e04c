Verification
============

The channel is verified by plain ngspice testbenches in ``benches/``, which
``signoff run signoff/cicrx.toml`` runs at the corners of the configuration
and, where matching matters, over fixed-seed mismatch samples at tt. Every
leaf of the channel (the TIA core with Rf, Cf and Cc, the switch, the level
shifter, the trim DAC, the comparator and the bias block) is drawn, so
the channel is drawn as one macro with its own top-level wiring. Every
testbench of the channel simulates the flat netlist that Magic extracts
from the built macro (cicrx, or cicrx_open for the loop testbench), with
capacitance only, and every testbench of one leaf simulates that leaf as
extracted.

The corners are tt (1.8 V, 5.0 V, 27 C), ss_cold (1.71 V, 4.5 V, -20 C,
passives high), ss_hot (1.71 V, 4.5 V, 85 C, passives high), ff_hot (1.89 V,
5.5 V, 85 C, passives low) and ss_hot_low (1.71 V, 4.5 V, 85 C, passives
low). The last is the least damped loop once Cf came down, and a passives
crossing can only be kept as a corner, so every row runs there too.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Testbench
     - What it runs
     - Figures
   * - ac
     - channel in receive, C0 only, 1 pF load, AC
     - tz_1mhz_dbohm, bw_mhz, peaking_db
   * - loop
     - Tian's method at the TIA output, switch closed and open
     - pm_deg, pm_open_deg
   * - noise
     - ``.noise`` to vout, referred to the xdcr current. The switch's own
       contributions are taken out and replaced by 4kT Ron in series with C0
       (``benches/noise_switch.py``). On the flat macro the switch's devices
       are those on its mid net (xsw_mid) in the run's netlist, in a
       hierarchical run every device under xchan.xsw
     - in_8mhz_pa, switch_pa, noise_raw_pa
   * - burst
     - two-cycle burst with the motional branch removed; ``idle = 1`` starts
       from a long idle with hold still high at the rx_en rise, and
       ``wake = 1`` starts asleep with iref off, lets sleep fall at 0.1 us and
       pd 300 ns later, and raises rx_gate exactly 3 us after sleep falls,
       with hold still high as after a long idle. The input window opens at
       50 ns, ahead of the rx_gate, hold and pd edges
     - settle_err_mv, vin_min_v, vin_max_v, vpre_droop_mv, xdcr_at_s2_v,
       step_pc (charge through C0 from s2 closing), kick_cf_pc (Cf times the
       output step), clip_ns, stress_ratio (``benches/device_stress.py``:
       the largest of abs(vgs), abs(vgd) and abs(vds) of every MOSFET over
       the run, divided by 1.95 V for 1.8 V devices and 5.5 V for 5 V
       devices, from the nodes that ``benches/channel_nodes.spice`` saves)
   * - cal
     - reset and SAR search, cal_sar in d_cosim
     - cycles, residual_mv, offset_before_mv, vcm_shift_decision_mv
   * - comp
     - comparator alone, slow ramp, one decision a strobe, stopped at the
       first high decision
     - offset_mv
   * - power
     - one frame at mid-code, averaged over 2 us
     - total_mw
   * - startup
     - both supplies from 0 V in either order (vdd5 after calibration in
       order 1), rx_en low, then a burst
     - ready_us, g_s1_max_v, g_s2_max_v, vin_max_v, vin_min_v,
       stress_ratio as in the burst testbench
   * - coupling
     - command testbench (``benches/coupling.py``) on the macro's extracted
       netlist, at no corner because the capacitance is the same at every
       corner
     - the capacitance from each of g_s1, g_s2, g_sh, rx_gate, hold,
       strobe, pd and the largest trim line into tia_in, less what the trsw
       cell alone holds between the same nets, and tia_in_ground_ff, the
       whole capacitance from tia_in to vss, vdd and vdd5
   * - echo
     - calibration, an echo frame and a reference frame in one transient
     - tz_dbohm
   * - sleep
     - trim held at code 37 while receiving with the shifter static, then pd
       high and rx_gate low at 1 us, as when sleep arrives during a frame, and
       20 us asleep with iref still flowing. No clock reaches the channel,
       because the logic stops it in sleep
     - sleep_current_ua (both rails, averaged over the last 10 us),
       g_s1_max_v, g_s2_max_v, vin_min_v, vin_max_v (from 100 ns after pd
       rises)
   * - wake
     - starts from the operating point of the channel asleep with iref off.
       sleep falls at 0.2 us, pd and iref return 300 ns later, the latest
       the logic's synchroniser allows, trim at code 37
     - wake_us (sleep falling to the last time vout is 10 mV from its awake
       value, the mean over 6.7 to 7.2 us), vout_drift_mv, vcm_wake_us
   * - avg_power
     - at tt only: asleep from the operating point, 3 us of waking and the
       first 1.5 us of a frame in one transient. The frame's other 28.5 us
       are taken at the receive power of its last 0.5 us
     - sleep_power_uw, wake_energy_nj, frame_energy_nj, receive_power_mw,
       avg_power_uw at 200 frames a second
   * - ron
     - switch alone at the corner's vdd5 gate drive
     - ron_ohm, cin_closed_ff, cin_open_ff
   * - shifter
     - level shifter alone loaded by the switch, hold low and high. The
       edges are timed in a 0.9 us run with a 50 ps step, the static current
       and retention in a 40 us run that leaves each state alone for 20 us
     - delay_ns, td_ns, bbm_ns, q_vdd5_pc, istatic_ua, retain_ms
   * - dac
     - trim DAC alone, every code
     - lsb_na, dnl_max_lsb, monotonic, cout_ff, vcm_load_delta_na
   * - bias_loop
     - bias block with the switch precharging C0. Tian's method on the
       replica loop, cut at the pair's gate, and on the vpre follower and
       boost loop, cut at the boost gate while the boost carries 0.5 to 5 mA
     - pm_deg, ugf_mhz, pm_boost_deg (the lowest), ugf_boost_mhz
   * - block (signoff/tia.toml)
     - TIA core alone, fb tied to out, 17.5 pF source, 1 pF load
     - tz_1mhz_dbohm, bw_mhz, peaking_db
   * - model
     - command testbench (``model/bench.py``): the amplifier, DAC, switch
       and comparator alone, then the channel's ac and noise testbenches,
       all at the corner, and the Python model built from the blocks'
       figures. The noise run is read as the noise testbench reads it, with
       the switch's share replaced by 4kT Ron
     - bw_error_pct, noise_error_pct, boundary_error_mm, and the parameters
       it read
   * - logic
     - Icarus testbench around a model of the channel: every code from its
       offset, reset at every cycle of the search, rx_en raised, pulsed or
       dropped at every cycle, the idle timer, random rx_en and reset with
       seed 1, and a reset test. For the sleep mode: sleep at every cycle of
       the search, reset during sleep, sleep and rx_en in every order around
       a frame, rx_en while waking, a long idle against a long sleep, the
       clock stopped in sleep and restarted as sleep falls, and random sleep,
       rx_en and reset
     - failures, unknown_outputs
   * - flow
     - command testbench (``flow/run.sh``): cal_sar through the stock
       OpenROAD flow on sky130hd, timed at its slow and fast Liberty corners
       with a 5 % derate. ``flow/corners.tcl`` appends the worst paths of
       each corner to the final report, and the power comes from that
       report's report_power of each corner
     - setup_slack_ns, hold_slack_ns, violations (these gate); the slack of
       each corner, power_leakage_uw and power_total_uw at 10 MHz, the
       higher of the two corners

The average power against frame rate in the datasheet is drawn by
``scripts/plot_modes.py`` from the avg_power and flow figures of one
sign-off run; the script checks that its curve gives the testbench's own
figure at 200 frames a second.

The echo, start-up and noise figures are taken from the records by
``benches/echo_tz.py``, ``benches/startup_ready.py`` and
``benches/noise_switch.py``, which have their own tests in ``tests/``.

Drawn cells
-----------

Each drawn cell has a configuration of kind analog of its own, which requires
zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS
match with Magic and Netgen, and its rows on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Cell
     - Configuration
     - Rows on the cell alone
   * - tia
     - ``signoff/tia.toml``
     - block_transimpedance, block_bandwidth, block_peaking (block testbench)
   * - trsw
     - ``signoff/trsw.toml``
     - switch_ron, switch_capacitance (ron testbench)
   * - comp
     - ``signoff/comp.toml``
     - decision_1mv (comp_block testbench): inn held at 0.6 V, inp 1 mV
       above and then 1 mV below, strobed at 10 MHz, both decisions right
   * - idac
     - ``signoff/idac.toml``
     - idac_monotonic (idac_block testbench): every code step positive with
       the output held at 0.6 V
   * - bias
     - ``signoff/bias.toml``
     - vcm_accuracy (bias_block testbench): vcm within 10 mV of vdd/3, 5 us
       after power-up with the channel's loads
   * - lsdyn
     - ``signoff/lsdyn.toml``
     - block_td (lsdyn_block testbench): g_s1 rise to g_s2 rise into the
       switch between 8 and 15 ns
   * - cicrx, cicrx_open
     - ``signoff/channel.toml``
     - macro_bandwidth (ac testbench on the macro alone) at every corner of
       the channel, the LEF check of cicrx, and the goal of at most
       0.12 mm^2 on the area of LVS

Netlists simulated
------------------

In the sign-off run behind the README's results table, the netlist file
(cells.spice) and the deck (run.sp) of every testbench's run folder were
read. Each deck includes only the kit's model files and its cells.spice,
and holds no subcircuit of the channel's own (the calibration, echo and
startup decks hold only cal_logic, the logic's d_cosim wrapper). The cells that each testbench
simulated, all as Magic extracted them:

.. list-table::
   :header-rows: 1

   * - Testbenches
     - Cells simulated
   * - ac, burst, cal, echo, power, startup, sleep, wake, avg_power
     - cicrx, the flat macro
   * - noise
     - cicrx, and trsw alone for the bench's Ron reference
   * - coupling
     - cicrx, and trsw alone for the coupling it holds by itself
   * - loop
     - cicrx_open, the flat macro with its loops cut
   * - ron
     - trsw
   * - shifter
     - lsdyn and trsw
   * - dac
     - idac and bias
   * - comp
     - comp
   * - bias_loop
     - bias and trsw
   * - model
     - the six leaves, each alone

CPU budget
----------

The budget is kept in simulated microseconds of the whole channel. One ngspice
run uses one thread. The rate below was measured on one startup run at tt in
supply order 0 (9.5 us simulated), the deck that ``signoff sim`` wrote, run
again outside signoff under ``/usr/bin/time`` with OMP_NUM_THREADS=1 while other
simulations shared the machine. User time is about twice the wall time
because Icarus runs beside ngspice through d_cosim.

.. list-table::
   :header-rows: 1

   * - Netlists
     - MOSFETs in the deck
     - User time
     - Wall time
     - CPU-minutes a microsecond
   * - every block schematic
     - 331
     - 88 s
     - 47 s
     - 0.15
   * - tia and trsw extracted
     - 399
     - 112 s
     - 60 s
     - 0.20
   * - every leaf extracted
     - 489
     - 265 s
     - 141 s
     - 0.47
   * - every leaf extracted, steps capped at 2 ns
     - 489
     - 123 s
     - 70 s
     - 0.22

The extracted core costs about 27 % more than the schematic. The input pair,
tail and stage-2 source are drawn as wide fingers (83 extracted devices in the
core, 6 of them shorted dummies) rather than as dozens of unit devices.

With every leaf extracted the same startup run cost 2.4 times as much again.
The trim DAC is the largest share: 257 extracted MOSFETs (46 of them shorted
dummies of its ring) against 215 in the schematic, and its drawn wiring adds
379 capacitors. Runs of the same deck with one leaf at a time put back as a
schematic, five at once on an otherwise quiet machine, gave about 15 % of
the user time for the DAC and no more than the scatter of those runs for
each of the other three. Every transient of the channel had run with the
0.5 ns step cap that its 0.5 ns print step implies. Capping the steps at
2 ns halves the run (the last row) and moved no printed figure of the
startup, calibration and echo testbenches at tt by more than 0.1 %
(ready_us 4.852 both ways, tz_dbohm 73.841 both ways, the same trim code), so
the calibration, echo, startup and power testbenches now cap their steps at
2 ns. The burst testbench keeps 0.2 ns because it resolves the recovery, and
the shifter testbench times its edges in a short run with a 50 ps step.
These three rows were run outside signoff on the deck that ``signoff sim``
wrote for startup at tt in supply order 0, with every leaf extracted.

``.ci/run`` prints the wall time and the CPU time (user and system, with
every process that the run started) of each ``signoff run``, the CPU time of
all of them together and the wall time of the whole run. The sign-off run
that the README's results table comes from is the one that ``.ci/run`` made
on a clean clone of commit 346510d with eight cores and an empty HOME. It
took 1098 s after the package installation. ``signoff run
signoff/cicrx.toml`` took 840 s of wall time and 100 CPU-minutes there (the
model testbench, the OpenROAD flow of the logic and the planted faults
included), and the eight configurations together 107 CPU-minutes, of which
``signoff/channel.toml`` took 2.8. At that CPU time a machine with two
cores needs about 50 minutes for the channel's configuration. The sign-off
run of the sleep mode had taken 132 CPU-minutes. The comparator testbench
saves about 12 of them (below). With the macro extracted flat the rest of
the run took 100 CPU-minutes against about 120 before, though the two runs
shared the machine with different loads, and the device-stress saves of
the burst and startup testbenches cost about 5 and 10 % of those
testbenches at tt in single runs.

The comparator testbench once ran to the end of its ramp at the default
reltol of 1e-3, with the 0.2 ns step cap that its print step implies. Its
30 samples took 15.1 CPU-minutes in one ``signoff sim`` run at tt. At that
tolerance a single decision moved by up to 0.75 mV when only the step cap
changed, because the pair's imbalance at a decision lies far below the
tolerance on the latch nodes. The testbench now runs at a reltol of 1e-4
with steps of up to 10 ns and stops at the first high decision. The same
samples then took 2.8 CPU-minutes, and the offset sigma moved from 1.958 to
1.971 mV. The new testbench's decks for the same samples, run outside
signoff with a reltol of 1e-5, gave 1.975 mV, with the same offset in 29 of
the 30 samples and the other one strobe step (0.15 mV) away.

Crossings
---------

``make crossings`` runs each block's shortest testbench once at the crossings
of the ranges that the corners leave out, with the drawn cells extracted, and
writes the tables below from signoff's own tables of each run. Slow and cold
with the passives low, slow and hot with the passives low, and fast and hot
with the passives high are corners of ``signoff/crossings/cicrx.toml``, which
includes the channel's configuration. Fast and hot at low supply and fast and
cold are ff_hot with its supply or temperature changed. The switch and DAC
testbenches have only one of the two supplies, so each takes its low supply
in a run of its own. The sleep and wake testbenches run at every crossing
with both supplies, and the burst testbench runs there in every form that a
row asks for, the first frame after waking included. Each table gives, for
every row, the worst value over that run and whether it was met, as signoff
wrote it. Every leaf is extracted in every one of these runs.

A crossing run judges every row of its testbenches at its own corner, the
rows that the configuration keeps to tt included. sleep_current is such a
row, the 1 uA budget at typical, so the tables print it as missed at fast
and hot with the passives high (1.60 uA) and at fast and hot at low supply
(1.15 uA). The row that the specification's corners are held to there is
sleep_current_corners, at most 10 uA, which is met at every crossing. For
these two misses ``make crossings`` exits non-zero after it has written the
tables.

.. begin crossings

Slow and cold, passives low (ss, 1.71 V, 4.5 V, -20 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/cicrx.toml ac loop noise burst ron shifter dac cal bias_loop sleep wake --corner ss_cold_low --samples 0 -j 6 --out build/crossings/ss_cold_low``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - transimpedance at 1 MHz from xdcr current to vout
     - at least 71, at most 77
     - 72.343
     - dBohm
     - ss_cold_low
     - met
   * - -3 dB bandwidth with the 17.5 pF source
     - at least 10
     - 24.972
     - MHz
     - ss_cold_low
     - met
   * - -3 dB bandwidth, stretch goal
     - at least 14
     - 24.972
     - MHz
     - ss_cold_low
     - met (stretch)
   * - closed-loop peaking above the 1 MHz transimpedance
     - at most 1
     - 0.19073
     - dB
     - ss_cold_low
     - met
   * - TIA loop phase margin with the transducer and switch at its input
     - at least 55
     - 66.27
     - deg
     - ss_cold_low
     - met
   * - input-referred current noise at 8 MHz, from .noise
     - at most 12
     - 5.4933
     - pA/rtHz
     - ss_cold_low
     - met
   * - input-referred current noise at 8 MHz, stretch goal
     - at most 8
     - 5.4933
     - pA/rtHz
     - ss_cold_low
     - met (stretch)
   * - largest \|vout - baseline\| from 300 ns after the last burst cycle, motional branch removed
     - at most 10
     - 0.022024
     - mV
     - ss_cold_low
     - met
   * - lowest TIA input voltage through the burst and recovery
     - at least -0.3
     - 0.25177
     - V
     - ss_cold_low
     - met
   * - highest TIA input voltage through the burst and recovery
     - at most 1.98
     - 0.78948
     - V
     - ss_cold_low
     - met
   * - clock cycles from reset release to cal_done
     - at most 80
     - 43
     - cycles
     - ss_cold_low
     - met
   * - \|vout - vcm\| after calibration at every corner, nominal devices
     - at most 10
     - 0.1525
     - mV
     - ss_cold_low
     - met
   * - TIA loop phase margin with the switch open, as in transmit and calibration
     - at least 45
     - 68.351
     - deg
     - ss_cold_low
     - met
   * - input-referred current noise at 8 MHz, ff at 1.71 V, 4.5 V and 85 C
     - at most 12
     - 5.4933
     - pA/rtHz
     - ss_cold_low vdd=1.71 vdd5=4.5
     - met
   * - TIA loop phase margin, ff at 1.71 V, 4.5 V and 85 C
     - at least 55
     - 66.27
     - deg
     - ss_cold_low vdd=1.71 vdd5=4.5
     - met
   * - TIA loop phase margin with the switch open, ff at 1.71 V, 4.5 V and 85 C
     - at least 45
     - 68.351
     - deg
     - ss_cold_low vdd=1.71 vdd5=4.5
     - met
   * - Ron(s1) + Ron(s2) with the corner's vdd5 on the gates, channel at 0.6 V
     - at most 100
     - 53.825
     - ohm
     - ss_cold_low
     - met
   * - capacitance that the closed switch adds at tia_in
     - at most 500
     - 335.13
     - fF
     - ss_cold_low
     - met
   * - rx_gate rise to g_s1 at half of vdd5, hold low
     - at most 5
     - 2.2984
     - ns
     - ss_cold_low
     - met
   * - rx_gate rise to g_s1 at half of vdd5, hold high
     - at most 5
     - 3.5269
     - ns
     - ss_cold_low
     - met
   * - g_s1 rise to g_s2 rise, hold low
     - at least 8, at most 15
     - 11.598
     - ns
     - ss_cold_low
     - met
   * - g_s1 fall to g_s2 fall, hold low
     - at least 8, at most 15
     - 10.128
     - ns
     - ss_cold_low
     - met
   * - g_s1 rise to g_s2 rise, hold high
     - at least 8, at most 15
     - 10.888
     - ns
     - ss_cold_low
     - met
   * - g_s1 rise to g_s2 rise, hold low, ff at -20 C
     - at least 8, at most 15
     - 11.598
     - ns
     - ss_cold_low temp=-20
     - met
   * - g_s1 fall to g_s2 fall, hold low, ff at -20 C
     - at least 8, at most 15
     - 10.128
     - ns
     - ss_cold_low temp=-20
     - met
   * - g_s1 rise to g_s2 rise, hold high, ff at -20 C
     - at least 8, at most 15
     - 10.888
     - ns
     - ss_cold_low temp=-20
     - met
   * - sh open before s2 closes, hold low
     - at least 0.5
     - 2.6521
     - ns
     - ss_cold_low
     - met
   * - s2 open before sh closes, hold low
     - at least 0.5
     - 2.7114
     - ns
     - ss_cold_low
     - met
   * - sh open before s2 closes, hold high
     - at least 0.5
     - 2.6293
     - ns
     - ss_cold_low
     - met
   * - vdd5 charge for one transition, the larger of rise and fall
     - at most 10
     - 3.0156
     - pC
     - ss_cold_low
     - met
   * - settled vdd5 current with hold low, the larger of the two states
     - at most 0.1
     - 0.00043202
     - uA
     - ss_cold_low
     - met
   * - retention of the stored state with hold low, at least twice the 10 ms idle time of the logic
     - at least 20
     - 9990
     - ms
     - ss_cold_low
     - met
   * - recovery with hold still high at the rx_en rise and falling 100 ns later
     - at most 10
     - 0.00091495
     - mV
     - ss_cold_low idle=1
     - met
   * - highest TIA input voltage, first receive after a long idle
     - at most 1.98
     - 0.60214
     - V
     - ss_cold_low idle=1
     - met
   * - lowest TIA input voltage, first receive after a long idle
     - at least -0.3
     - 0.53534
     - V
     - ss_cold_low idle=1
     - met
   * - vdd and vdd5 current together, averaged over the last 10 of 20 us asleep
     - at most 1
     - 0.097238
     - uA
     - ss_cold_low
     - met
   * - vdd and vdd5 current together, averaged over the last 10 of 20 us asleep
     - at most 10
     - 0.097238
     - uA
     - ss_cold_low
     - met
   * - highest g_s1 asleep
     - at most 0.4
     - 0.00010187
     - V
     - ss_cold_low
     - met
   * - highest g_s2 asleep
     - at most 0.4
     - 0.00016098
     - V
     - ss_cold_low
     - met
   * - highest TIA input voltage asleep
     - at most 1.98
     - 0.45217
     - V
     - ss_cold_low
     - met
   * - lowest TIA input voltage asleep
     - at least -0.3
     - 0.021534
     - V
     - ss_cold_low
     - met
   * - sleep falling to vout staying within 10 mV of its awake value, from the channel asleep with iref off
     - at most 3
     - 1.4779
     - us
     - ss_cold_low
     - met
   * - recovery of the first frame, rx_gate rising 3 us after sleep falls
     - at most 10
     - 0.026892
     - mV
     - ss_cold_low wake=1
     - met
   * - highest TIA input voltage through waking and the first frame
     - at most 1.98
     - 0.80496
     - V
     - ss_cold_low wake=1
     - met
   * - lowest TIA input voltage through waking and the first frame
     - at least -0.3
     - 0.0026713
     - V
     - ss_cold_low wake=1
     - met
   * - every code step of the trim DAC is positive
     - at least 1
     - 1
     - flag
     - ss_cold_low
     - met
   * - capacitance that the trim DAC adds at tia_in
     - at most 300
     - 32.576
     - fF
     - ss_cold_low
     - met
   * - change of the vcm load current over all codes
     - at most 1
     - 0
     - nA
     - ss_cold_low
     - met
   * - from vdd at 90% until codes 0 and 63 are within one LSB of their final current
     - at most 2
     - 0.99136
     - us
     - ss_cold_low
     - met
   * - phase margin of the bias block's replica loop (pair, follower and vr), cut at the pair's gate
     - at least 45
     - 80.184
     - deg
     - ss_cold_low
     - met
   * - lowest phase margin of the vpre follower and boost loop while the boost carries 0.5 to 5 mA of precharge
     - at least 45
     - 70.427
     - deg
     - ss_cold_low
     - met
   * - largest vcm shift at a comparator decision during the search
     - at most 1
     - 0.3174
     - mV
     - ss_cold_low
     - met (stretch)
   * - largest droop of vpre while it precharges the transducer
     - no limit
     - 271.87
     - mV
     - ss_cold_low
     - measured (stretch)
   * - charge into Cf when s2 closes
     - no limit
     - 0.98704
     - pC
     - ss_cold_low
     - measured (stretch)

Slow and hot, passives low (ss, 1.71 V, 4.5 V, 85 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/cicrx.toml ac loop noise burst ron shifter dac cal bias_loop sleep wake --corner ss_hot_low --samples 0 -j 6 --out build/crossings/ss_hot_low``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - transimpedance at 1 MHz from xdcr current to vout
     - at least 71, at most 77
     - 72.703
     - dBohm
     - ss_hot_low
     - met
   * - -3 dB bandwidth with the 17.5 pF source
     - at least 10
     - 22.269
     - MHz
     - ss_hot_low
     - met
   * - -3 dB bandwidth, stretch goal
     - at least 14
     - 22.269
     - MHz
     - ss_hot_low
     - met (stretch)
   * - closed-loop peaking above the 1 MHz transimpedance
     - at most 1
     - 0.37351
     - dB
     - ss_hot_low
     - met
   * - TIA loop phase margin with the transducer and switch at its input
     - at least 55
     - 64.185
     - deg
     - ss_hot_low
     - met
   * - input-referred current noise at 8 MHz, from .noise
     - at most 12
     - 7.1752
     - pA/rtHz
     - ss_hot_low
     - met
   * - input-referred current noise at 8 MHz, stretch goal
     - at most 8
     - 7.1752
     - pA/rtHz
     - ss_hot_low
     - met (stretch)
   * - largest \|vout - baseline\| from 300 ns after the last burst cycle, motional branch removed
     - at most 10
     - 0.046471
     - mV
     - ss_hot_low
     - met
   * - lowest TIA input voltage through the burst and recovery
     - at least -0.3
     - 0.27002
     - V
     - ss_hot_low
     - met
   * - highest TIA input voltage through the burst and recovery
     - at most 1.98
     - 0.74398
     - V
     - ss_hot_low
     - met
   * - clock cycles from reset release to cal_done
     - at most 80
     - 43
     - cycles
     - ss_hot_low
     - met
   * - \|vout - vcm\| after calibration at every corner, nominal devices
     - at most 10
     - 0.3245
     - mV
     - ss_hot_low
     - met
   * - TIA loop phase margin with the switch open, as in transmit and calibration
     - at least 45
     - 67.296
     - deg
     - ss_hot_low
     - met
   * - input-referred current noise at 8 MHz, ff at 1.71 V, 4.5 V and 85 C
     - at most 12
     - 7.1752
     - pA/rtHz
     - ss_hot_low vdd=1.71 vdd5=4.5
     - met
   * - TIA loop phase margin, ff at 1.71 V, 4.5 V and 85 C
     - at least 55
     - 64.185
     - deg
     - ss_hot_low vdd=1.71 vdd5=4.5
     - met
   * - TIA loop phase margin with the switch open, ff at 1.71 V, 4.5 V and 85 C
     - at least 45
     - 67.296
     - deg
     - ss_hot_low vdd=1.71 vdd5=4.5
     - met
   * - Ron(s1) + Ron(s2) with the corner's vdd5 on the gates, channel at 0.6 V
     - at most 100
     - 74.716
     - ohm
     - ss_hot_low
     - met
   * - capacitance that the closed switch adds at tia_in
     - at most 500
     - 337.19
     - fF
     - ss_hot_low
     - met
   * - rx_gate rise to g_s1 at half of vdd5, hold low
     - at most 5
     - 2.6835
     - ns
     - ss_hot_low
     - met
   * - rx_gate rise to g_s1 at half of vdd5, hold high
     - at most 5
     - 4.1765
     - ns
     - ss_hot_low
     - met
   * - g_s1 rise to g_s2 rise, hold low
     - at least 8, at most 15
     - 11.743
     - ns
     - ss_hot_low
     - met
   * - g_s1 fall to g_s2 fall, hold low
     - at least 8, at most 15
     - 9.9736
     - ns
     - ss_hot_low
     - met
   * - g_s1 rise to g_s2 rise, hold high
     - at least 8, at most 15
     - 10.726
     - ns
     - ss_hot_low
     - met
   * - g_s1 rise to g_s2 rise, hold low, ff at -20 C
     - at least 8, at most 15
     - 11.598
     - ns
     - ss_hot_low temp=-20
     - met
   * - g_s1 fall to g_s2 fall, hold low, ff at -20 C
     - at least 8, at most 15
     - 10.128
     - ns
     - ss_hot_low temp=-20
     - met
   * - g_s1 rise to g_s2 rise, hold high, ff at -20 C
     - at least 8, at most 15
     - 10.888
     - ns
     - ss_hot_low temp=-20
     - met
   * - sh open before s2 closes, hold low
     - at least 0.5
     - 3.4955
     - ns
     - ss_hot_low
     - met
   * - s2 open before sh closes, hold low
     - at least 0.5
     - 3.583
     - ns
     - ss_hot_low
     - met
   * - sh open before s2 closes, hold high
     - at least 0.5
     - 3.4555
     - ns
     - ss_hot_low
     - met
   * - vdd5 charge for one transition, the larger of rise and fall
     - at most 10
     - 3.1946
     - pC
     - ss_hot_low
     - met
   * - settled vdd5 current with hold low, the larger of the two states
     - at most 0.1
     - 0.0008068
     - uA
     - ss_hot_low
     - met
   * - retention of the stored state with hold low, at least twice the 10 ms idle time of the logic
     - at least 20
     - 908.11
     - ms
     - ss_hot_low
     - met
   * - recovery with hold still high at the rx_en rise and falling 100 ns later
     - at most 10
     - 0.00092408
     - mV
     - ss_hot_low idle=1
     - met
   * - highest TIA input voltage, first receive after a long idle
     - at most 1.98
     - 0.59022
     - V
     - ss_hot_low idle=1
     - met
   * - lowest TIA input voltage, first receive after a long idle
     - at least -0.3
     - 0.5221
     - V
     - ss_hot_low idle=1
     - met
   * - vdd and vdd5 current together, averaged over the last 10 of 20 us asleep
     - at most 1
     - 0.13918
     - uA
     - ss_hot_low
     - met
   * - vdd and vdd5 current together, averaged over the last 10 of 20 us asleep
     - at most 10
     - 0.13918
     - uA
     - ss_hot_low
     - met
   * - highest g_s1 asleep
     - at most 0.4
     - 0.00041084
     - V
     - ss_hot_low
     - met
   * - highest g_s2 asleep
     - at most 0.4
     - 0.00029268
     - V
     - ss_hot_low
     - met
   * - highest TIA input voltage asleep
     - at most 1.98
     - 0.45146
     - V
     - ss_hot_low
     - met
   * - lowest TIA input voltage asleep
     - at least -0.3
     - 0.026559
     - V
     - ss_hot_low
     - met
   * - sleep falling to vout staying within 10 mV of its awake value, from the channel asleep with iref off
     - at most 3
     - 1.496
     - us
     - ss_hot_low
     - met
   * - recovery of the first frame, rx_gate rising 3 us after sleep falls
     - at most 10
     - 0.15195
     - mV
     - ss_hot_low wake=1
     - met
   * - highest TIA input voltage through waking and the first frame
     - at most 1.98
     - 0.75443
     - V
     - ss_hot_low wake=1
     - met
   * - lowest TIA input voltage through waking and the first frame
     - at least -0.3
     - 0.046275
     - V
     - ss_hot_low wake=1
     - met
   * - every code step of the trim DAC is positive
     - at least 1
     - 1
     - flag
     - ss_hot_low
     - met
   * - capacitance that the trim DAC adds at tia_in
     - at most 300
     - 33.969
     - fF
     - ss_hot_low
     - met
   * - change of the vcm load current over all codes
     - at most 1
     - 0
     - nA
     - ss_hot_low
     - met
   * - from vdd at 90% until codes 0 and 63 are within one LSB of their final current
     - at most 2
     - 1.137
     - us
     - ss_hot_low
     - met
   * - phase margin of the bias block's replica loop (pair, follower and vr), cut at the pair's gate
     - at least 45
     - 80.512
     - deg
     - ss_hot_low
     - met
   * - lowest phase margin of the vpre follower and boost loop while the boost carries 0.5 to 5 mA of precharge
     - at least 45
     - 64.438
     - deg
     - ss_hot_low
     - met
   * - largest vcm shift at a comparator decision during the search
     - at most 1
     - 0.5376
     - mV
     - ss_hot_low
     - met (stretch)
   * - largest droop of vpre while it precharges the transducer
     - no limit
     - 256.95
     - mV
     - ss_hot_low
     - measured (stretch)
   * - charge into Cf when s2 closes
     - no limit
     - 1.1392
     - pC
     - ss_hot_low
     - measured (stretch)

Fast and hot, passives high (ff, 1.89 V, 5.5 V, 85 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/cicrx.toml ac loop noise burst ron shifter dac cal bias_loop sleep wake --corner ff_hot_high --samples 0 -j 6 --out build/crossings/ff_hot_high``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - transimpedance at 1 MHz from xdcr current to vout
     - at least 71, at most 77
     - 75.296
     - dBohm
     - ff_hot_high
     - met
   * - -3 dB bandwidth with the 17.5 pF source
     - at least 10
     - 14.097
     - MHz
     - ff_hot_high
     - met
   * - -3 dB bandwidth, stretch goal
     - at least 14
     - 14.097
     - MHz
     - ff_hot_high
     - met (stretch)
   * - closed-loop peaking above the 1 MHz transimpedance
     - at most 1
     - 0
     - dB
     - ff_hot_high
     - met
   * - TIA loop phase margin with the transducer and switch at its input
     - at least 55
     - 74.81
     - deg
     - ff_hot_high
     - met
   * - input-referred current noise at 8 MHz, from .noise
     - at most 12
     - 7.2811
     - pA/rtHz
     - ff_hot_high
     - met
   * - input-referred current noise at 8 MHz, stretch goal
     - at most 8
     - 7.2811
     - pA/rtHz
     - ff_hot_high
     - met (stretch)
   * - largest \|vout - baseline\| from 300 ns after the last burst cycle, motional branch removed
     - at most 10
     - 0.99466
     - mV
     - ff_hot_high
     - met
   * - lowest TIA input voltage through the burst and recovery
     - at least -0.3
     - 0.24357
     - V
     - ff_hot_high
     - met
   * - highest TIA input voltage through the burst and recovery
     - at most 1.98
     - 0.74001
     - V
     - ff_hot_high
     - met
   * - clock cycles from reset release to cal_done
     - at most 80
     - 43
     - cycles
     - ff_hot_high
     - met
   * - \|vout - vcm\| after calibration at every corner, nominal devices
     - at most 10
     - 0.39
     - mV
     - ff_hot_high
     - met
   * - TIA loop phase margin with the switch open, as in transmit and calibration
     - at least 45
     - 79.983
     - deg
     - ff_hot_high
     - met
   * - input-referred current noise at 8 MHz, ff at 1.71 V, 4.5 V and 85 C
     - at most 12
     - 7.564
     - pA/rtHz
     - ff_hot_high vdd=1.71 vdd5=4.5
     - met
   * - TIA loop phase margin, ff at 1.71 V, 4.5 V and 85 C
     - at least 55
     - 74.013
     - deg
     - ff_hot_high vdd=1.71 vdd5=4.5
     - met
   * - TIA loop phase margin with the switch open, ff at 1.71 V, 4.5 V and 85 C
     - at least 45
     - 84.113
     - deg
     - ff_hot_high vdd=1.71 vdd5=4.5
     - met
   * - Ron(s1) + Ron(s2) with the corner's vdd5 on the gates, channel at 0.6 V
     - at most 100
     - 61.655
     - ohm
     - ff_hot_high
     - met
   * - capacitance that the closed switch adds at tia_in
     - at most 500
     - 329
     - fF
     - ff_hot_high
     - met
   * - rx_gate rise to g_s1 at half of vdd5, hold low
     - at most 5
     - 1.9304
     - ns
     - ff_hot_high
     - met
   * - rx_gate rise to g_s1 at half of vdd5, hold high
     - at most 5
     - 2.9566
     - ns
     - ff_hot_high
     - met
   * - g_s1 rise to g_s2 rise, hold low
     - at least 8, at most 15
     - 12.857
     - ns
     - ff_hot_high
     - met
   * - g_s1 fall to g_s2 fall, hold low
     - at least 8, at most 15
     - 13.389
     - ns
     - ff_hot_high
     - met
   * - g_s1 rise to g_s2 rise, hold high
     - at least 8, at most 15
     - 12.229
     - ns
     - ff_hot_high
     - met
   * - g_s1 rise to g_s2 rise, hold low, ff at -20 C
     - at least 8, at most 15
     - 12.099
     - ns
     - ff_hot_high temp=-20
     - met
   * - g_s1 fall to g_s2 fall, hold low, ff at -20 C
     - at least 8, at most 15
     - 12.035
     - ns
     - ff_hot_high temp=-20
     - met
   * - g_s1 rise to g_s2 rise, hold high, ff at -20 C
     - at least 8, at most 15
     - 11.644
     - ns
     - ff_hot_high temp=-20
     - met
   * - sh open before s2 closes, hold low
     - at least 0.5
     - 2.2236
     - ns
     - ff_hot_high
     - met
   * - s2 open before sh closes, hold low
     - at least 0.5
     - 2.1635
     - ns
     - ff_hot_high
     - met
   * - sh open before s2 closes, hold high
     - at least 0.5
     - 2.195
     - ns
     - ff_hot_high
     - met
   * - vdd5 charge for one transition, the larger of rise and fall
     - at most 10
     - 4.3035
     - pC
     - ff_hot_high
     - met
   * - settled vdd5 current with hold low, the larger of the two states
     - at most 0.1
     - 0.0059072
     - uA
     - ff_hot_high
     - met
   * - retention of the stored state with hold low, at least twice the 10 ms idle time of the logic
     - at least 20
     - 9985.5
     - ms
     - ff_hot_high
     - met
   * - recovery with hold still high at the rx_en rise and falling 100 ns later
     - at most 10
     - 0.0033575
     - mV
     - ff_hot_high idle=1
     - met
   * - highest TIA input voltage, first receive after a long idle
     - at most 1.98
     - 0.68588
     - V
     - ff_hot_high idle=1
     - met
   * - lowest TIA input voltage, first receive after a long idle
     - at least -0.3
     - 0.61808
     - V
     - ff_hot_high idle=1
     - met
   * - vdd and vdd5 current together, averaged over the last 10 of 20 us asleep
     - at most 1
     - 1.5998
     - uA
     - ff_hot_high
     - missed
   * - vdd and vdd5 current together, averaged over the last 10 of 20 us asleep
     - at most 10
     - 1.5998
     - uA
     - ff_hot_high
     - met
   * - highest g_s1 asleep
     - at most 0.4
     - 0.00056749
     - V
     - ff_hot_high
     - met
   * - highest g_s2 asleep
     - at most 0.4
     - 0.00063036
     - V
     - ff_hot_high
     - met
   * - highest TIA input voltage asleep
     - at most 1.98
     - 0.54241
     - V
     - ff_hot_high
     - met
   * - lowest TIA input voltage asleep
     - at least -0.3
     - 0.029671
     - V
     - ff_hot_high
     - met
   * - sleep falling to vout staying within 10 mV of its awake value, from the channel asleep with iref off
     - at most 3
     - 1.7785
     - us
     - ff_hot_high
     - met
   * - recovery of the first frame, rx_gate rising 3 us after sleep falls
     - at most 10
     - 0.73419
     - mV
     - ff_hot_high wake=1
     - met
   * - highest TIA input voltage through waking and the first frame
     - at most 1.98
     - 0.7609
     - V
     - ff_hot_high wake=1
     - met
   * - lowest TIA input voltage through waking and the first frame
     - at least -0.3
     - 0.07684
     - V
     - ff_hot_high wake=1
     - met
   * - every code step of the trim DAC is positive
     - at least 1
     - 1
     - flag
     - ff_hot_high
     - met
   * - capacitance that the trim DAC adds at tia_in
     - at most 300
     - 34.452
     - fF
     - ff_hot_high
     - met
   * - change of the vcm load current over all codes
     - at most 1
     - 0
     - nA
     - ff_hot_high
     - met
   * - from vdd at 90% until codes 0 and 63 are within one LSB of their final current
     - at most 2
     - 1.1948
     - us
     - ff_hot_high
     - met
   * - phase margin of the bias block's replica loop (pair, follower and vr), cut at the pair's gate
     - at least 45
     - 82.994
     - deg
     - ff_hot_high
     - met
   * - lowest phase margin of the vpre follower and boost loop while the boost carries 0.5 to 5 mA of precharge
     - at least 45
     - 72.865
     - deg
     - ff_hot_high
     - met
   * - largest vcm shift at a comparator decision during the search
     - at most 1
     - 0.6129
     - mV
     - ff_hot_high
     - met (stretch)
   * - largest droop of vpre while it precharges the transducer
     - no limit
     - 267.74
     - mV
     - ff_hot_high
     - measured (stretch)
   * - charge into Cf when s2 closes
     - no limit
     - -0.17556
     - pC
     - ff_hot_high
     - measured (stretch)

Fast and hot at low supply, passives low (ff, 1.71 V, 4.5 V, 85 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/cicrx.toml ac loop noise burst shifter cal bias_loop sleep wake --corner ff_hot --at vdd=1.71 --at vdd5=4.5 --samples 0 -j 6 --out build/crossings/ff_low_supply``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - transimpedance at 1 MHz from xdcr current to vout
     - at least 71, at most 77
     - 72.795
     - dBohm
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - -3 dB bandwidth with the 17.5 pF source
     - at least 10
     - 20.563
     - MHz
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - -3 dB bandwidth, stretch goal
     - at least 14
     - 20.563
     - MHz
     - ff_hot vdd=1.71 vdd5=4.5
     - met (stretch)
   * - closed-loop peaking above the 1 MHz transimpedance
     - at most 1
     - 0.47889
     - dB
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - TIA loop phase margin with the transducer and switch at its input
     - at least 55
     - 63.229
     - deg
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - input-referred current noise at 8 MHz, from .noise
     - at most 12
     - 7.7297
     - pA/rtHz
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - input-referred current noise at 8 MHz, stretch goal
     - at most 8
     - 7.7297
     - pA/rtHz
     - ff_hot vdd=1.71 vdd5=4.5
     - met (stretch)
   * - largest \|vout - baseline\| from 300 ns after the last burst cycle, motional branch removed
     - at most 10
     - 0.022534
     - mV
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - lowest TIA input voltage through the burst and recovery
     - at least -0.3
     - 0.25349
     - V
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - highest TIA input voltage through the burst and recovery
     - at most 1.98
     - 0.68278
     - V
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - clock cycles from reset release to cal_done
     - at most 80
     - 43
     - cycles
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - \|vout - vcm\| after calibration at every corner, nominal devices
     - at most 10
     - 0.0443
     - mV
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - TIA loop phase margin with the switch open, as in transmit and calibration
     - at least 45
     - 73.899
     - deg
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - input-referred current noise at 8 MHz, ff at 1.71 V, 4.5 V and 85 C
     - at most 12
     - 7.7297
     - pA/rtHz
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - TIA loop phase margin, ff at 1.71 V, 4.5 V and 85 C
     - at least 55
     - 63.229
     - deg
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - TIA loop phase margin with the switch open, ff at 1.71 V, 4.5 V and 85 C
     - at least 45
     - 73.899
     - deg
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - rx_gate rise to g_s1 at half of vdd5, hold low
     - at most 5
     - 2.1922
     - ns
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - rx_gate rise to g_s1 at half of vdd5, hold high
     - at most 5
     - 3.41
     - ns
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - g_s1 rise to g_s2 rise, hold low
     - at least 8, at most 15
     - 10.949
     - ns
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - g_s1 fall to g_s2 fall, hold low
     - at least 8, at most 15
     - 10.032
     - ns
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - g_s1 rise to g_s2 rise, hold high
     - at least 8, at most 15
     - 10.03
     - ns
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - g_s1 rise to g_s2 rise, hold low, ff at -20 C
     - at least 8, at most 15
     - 10.348
     - ns
     - ff_hot temp=-20 vdd=1.71 vdd5=4.5
     - met
   * - g_s1 fall to g_s2 fall, hold low, ff at -20 C
     - at least 8, at most 15
     - 9.2553
     - ns
     - ff_hot temp=-20 vdd=1.71 vdd5=4.5
     - met
   * - g_s1 rise to g_s2 rise, hold high, ff at -20 C
     - at least 8, at most 15
     - 9.6456
     - ns
     - ff_hot temp=-20 vdd=1.71 vdd5=4.5
     - met
   * - sh open before s2 closes, hold low
     - at least 0.5
     - 2.8044
     - ns
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - s2 open before sh closes, hold low
     - at least 0.5
     - 2.8431
     - ns
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - sh open before s2 closes, hold high
     - at least 0.5
     - 2.7618
     - ns
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - vdd5 charge for one transition, the larger of rise and fall
     - at most 10
     - 3.3025
     - pC
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - settled vdd5 current with hold low, the larger of the two states
     - at most 0.1
     - 0.0038898
     - uA
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - retention of the stored state with hold low, at least twice the 10 ms idle time of the logic
     - at least 20
     - 9986.4
     - ms
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - recovery with hold still high at the rx_en rise and falling 100 ns later
     - at most 10
     - 0.0014271
     - mV
     - ff_hot idle=1 vdd=1.71 vdd5=4.5
     - met
   * - highest TIA input voltage, first receive after a long idle
     - at most 1.98
     - 0.5884
     - V
     - ff_hot idle=1 vdd=1.71 vdd5=4.5
     - met
   * - lowest TIA input voltage, first receive after a long idle
     - at least -0.3
     - 0.53731
     - V
     - ff_hot idle=1 vdd=1.71 vdd5=4.5
     - met
   * - vdd and vdd5 current together, averaged over the last 10 of 20 us asleep
     - at most 1
     - 1.155
     - uA
     - ff_hot vdd=1.71 vdd5=4.5
     - missed
   * - vdd and vdd5 current together, averaged over the last 10 of 20 us asleep
     - at most 10
     - 1.155
     - uA
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - highest g_s1 asleep
     - at most 0.4
     - 0.00050057
     - V
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - highest g_s2 asleep
     - at most 0.4
     - 0.00082965
     - V
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - highest TIA input voltage asleep
     - at most 1.98
     - 0.44616
     - V
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - lowest TIA input voltage asleep
     - at least -0.3
     - 0.029599
     - V
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - sleep falling to vout staying within 10 mV of its awake value, from the channel asleep with iref off
     - at most 3
     - 1.3819
     - us
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - recovery of the first frame, rx_gate rising 3 us after sleep falls
     - at most 10
     - 0.18752
     - mV
     - ff_hot vdd=1.71 vdd5=4.5 wake=1
     - met
   * - highest TIA input voltage through waking and the first frame
     - at most 1.98
     - 0.71699
     - V
     - ff_hot vdd=1.71 vdd5=4.5 wake=1
     - met
   * - lowest TIA input voltage through waking and the first frame
     - at least -0.3
     - 0.073961
     - V
     - ff_hot vdd=1.71 vdd5=4.5 wake=1
     - met
   * - phase margin of the bias block's replica loop (pair, follower and vr), cut at the pair's gate
     - at least 45
     - 81.051
     - deg
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - lowest phase margin of the vpre follower and boost loop while the boost carries 0.5 to 5 mA of precharge
     - at least 45
     - 65.814
     - deg
     - ff_hot vdd=1.71 vdd5=4.5
     - met
   * - largest vcm shift at a comparator decision during the search
     - at most 1
     - 0.581
     - mV
     - ff_hot vdd=1.71 vdd5=4.5
     - met (stretch)
   * - largest droop of vpre while it precharges the transducer
     - no limit
     - 244.4
     - mV
     - ff_hot vdd=1.71 vdd5=4.5
     - measured (stretch)
   * - charge into Cf when s2 closes
     - no limit
     - 0.76181
     - pC
     - ff_hot vdd=1.71 vdd5=4.5
     - measured (stretch)

The trim DAC alone, fast and hot at low supply (ff, 1.71 V, 85 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/cicrx.toml dac --corner ff_hot --at vdd=1.71 --samples 0 -j 6 --out build/crossings/ff_low_supply_dac``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - every code step of the trim DAC is positive
     - at least 1
     - 1
     - flag
     - ff_hot vdd=1.71
     - met
   * - capacitance that the trim DAC adds at tia_in
     - at most 300
     - 35.218
     - fF
     - ff_hot vdd=1.71
     - met
   * - change of the vcm load current over all codes
     - at most 1
     - 0
     - nA
     - ff_hot vdd=1.71
     - met
   * - from vdd at 90% until codes 0 and 63 are within one LSB of their final current
     - at most 2
     - 1.0548
     - us
     - ff_hot vdd=1.71
     - met

The switch alone, fast and hot at low supply (ff, 4.5 V, 85 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/cicrx.toml ron --corner ff_hot --at vdd5=4.5 --samples 0 -j 6 --out build/crossings/ff_low_supply_switch``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - Ron(s1) + Ron(s2) with the corner's vdd5 on the gates, channel at 0.6 V
     - at most 100
     - 69.035
     - ohm
     - ff_hot vdd5=4.5
     - met
   * - capacitance that the closed switch adds at tia_in
     - at most 500
     - 328.27
     - fF
     - ff_hot vdd5=4.5
     - met

Fast and cold, passives low (ff, 1.89 V, 5.5 V, -20 C)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/crossings/cicrx.toml ac loop noise burst ron shifter dac cal bias_loop sleep wake --corner ff_hot --at temp=-20 --samples 0 -j 6 --out build/crossings/ff_cold``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - transimpedance at 1 MHz from xdcr current to vout
     - at least 71, at most 77
     - 72.47
     - dBohm
     - ff_hot temp=-20.0
     - met
   * - -3 dB bandwidth with the 17.5 pF source
     - at least 10
     - 24.556
     - MHz
     - ff_hot temp=-20.0
     - met
   * - -3 dB bandwidth, stretch goal
     - at least 14
     - 24.556
     - MHz
     - ff_hot temp=-20.0
     - met (stretch)
   * - closed-loop peaking above the 1 MHz transimpedance
     - at most 1
     - 0.18011
     - dB
     - ff_hot temp=-20.0
     - met
   * - TIA loop phase margin with the transducer and switch at its input
     - at least 55
     - 66.394
     - deg
     - ff_hot temp=-20.0
     - met
   * - input-referred current noise at 8 MHz, from .noise
     - at most 12
     - 5.6875
     - pA/rtHz
     - ff_hot temp=-20.0
     - met
   * - input-referred current noise at 8 MHz, stretch goal
     - at most 8
     - 5.6875
     - pA/rtHz
     - ff_hot temp=-20.0
     - met (stretch)
   * - largest \|vout - baseline\| from 300 ns after the last burst cycle, motional branch removed
     - at most 10
     - 0.049003
     - mV
     - ff_hot temp=-20.0
     - met
   * - lowest TIA input voltage through the burst and recovery
     - at least -0.3
     - 0.19161
     - V
     - ff_hot temp=-20.0
     - met
   * - highest TIA input voltage through the burst and recovery
     - at most 1.98
     - 0.82762
     - V
     - ff_hot temp=-20.0
     - met
   * - clock cycles from reset release to cal_done
     - at most 80
     - 43
     - cycles
     - ff_hot temp=-20.0
     - met
   * - \|vout - vcm\| after calibration at every corner, nominal devices
     - at most 10
     - 0.122
     - mV
     - ff_hot temp=-20.0
     - met
   * - TIA loop phase margin with the switch open, as in transmit and calibration
     - at least 45
     - 71.712
     - deg
     - ff_hot temp=-20.0
     - met
   * - input-referred current noise at 8 MHz, ff at 1.71 V, 4.5 V and 85 C
     - at most 12
     - 5.7606
     - pA/rtHz
     - ff_hot temp=-20.0 vdd=1.71 vdd5=4.5
     - met
   * - TIA loop phase margin, ff at 1.71 V, 4.5 V and 85 C
     - at least 55
     - 66.12
     - deg
     - ff_hot temp=-20.0 vdd=1.71 vdd5=4.5
     - met
   * - TIA loop phase margin with the switch open, ff at 1.71 V, 4.5 V and 85 C
     - at least 45
     - 72.332
     - deg
     - ff_hot temp=-20.0 vdd=1.71 vdd5=4.5
     - met
   * - Ron(s1) + Ron(s2) with the corner's vdd5 on the gates, channel at 0.6 V
     - at most 100
     - 46.063
     - ohm
     - ff_hot temp=-20.0
     - met
   * - capacitance that the closed switch adds at tia_in
     - at most 500
     - 327.29
     - fF
     - ff_hot temp=-20.0
     - met
   * - rx_gate rise to g_s1 at half of vdd5, hold low
     - at most 5
     - 1.6474
     - ns
     - ff_hot temp=-20.0
     - met
   * - rx_gate rise to g_s1 at half of vdd5, hold high
     - at most 5
     - 2.5036
     - ns
     - ff_hot temp=-20.0
     - met
   * - g_s1 rise to g_s2 rise, hold low
     - at least 8, at most 15
     - 9.6499
     - ns
     - ff_hot temp=-20.0
     - met
   * - g_s1 fall to g_s2 fall, hold low
     - at least 8, at most 15
     - 9.1663
     - ns
     - ff_hot temp=-20.0
     - met
   * - g_s1 rise to g_s2 rise, hold high
     - at least 8, at most 15
     - 9.1901
     - ns
     - ff_hot temp=-20.0
     - met
   * - g_s1 rise to g_s2 rise, hold low, ff at -20 C
     - at least 8, at most 15
     - 9.6499
     - ns
     - ff_hot temp=-20.0
     - met
   * - g_s1 fall to g_s2 fall, hold low, ff at -20 C
     - at least 8, at most 15
     - 9.1663
     - ns
     - ff_hot temp=-20.0
     - met
   * - g_s1 rise to g_s2 rise, hold high, ff at -20 C
     - at least 8, at most 15
     - 9.1901
     - ns
     - ff_hot temp=-20.0
     - met
   * - sh open before s2 closes, hold low
     - at least 0.5
     - 1.6999
     - ns
     - ff_hot temp=-20.0
     - met
   * - s2 open before sh closes, hold low
     - at least 0.5
     - 1.642
     - ns
     - ff_hot temp=-20.0
     - met
   * - sh open before s2 closes, hold high
     - at least 0.5
     - 1.6818
     - ns
     - ff_hot temp=-20.0
     - met
   * - vdd5 charge for one transition, the larger of rise and fall
     - at most 10
     - 4.0586
     - pC
     - ff_hot temp=-20.0
     - met
   * - settled vdd5 current with hold low, the larger of the two states
     - at most 0.1
     - 0.00036237
     - uA
     - ff_hot temp=-20.0
     - met
   * - retention of the stored state with hold low, at least twice the 10 ms idle time of the logic
     - at least 20
     - 9990
     - ms
     - ff_hot temp=-20.0
     - met
   * - recovery with hold still high at the rx_en rise and falling 100 ns later
     - at most 10
     - 5.6354e-05
     - mV
     - ff_hot idle=1 temp=-20.0
     - met
   * - highest TIA input voltage, first receive after a long idle
     - at most 1.98
     - 0.65829
     - V
     - ff_hot idle=1 temp=-20.0
     - met
   * - lowest TIA input voltage, first receive after a long idle
     - at least -0.3
     - 0.62091
     - V
     - ff_hot idle=1 temp=-20.0
     - met
   * - vdd and vdd5 current together, averaged over the last 10 of 20 us asleep
     - at most 1
     - 0.10298
     - uA
     - ff_hot temp=-20.0
     - met
   * - vdd and vdd5 current together, averaged over the last 10 of 20 us asleep
     - at most 10
     - 0.10298
     - uA
     - ff_hot temp=-20.0
     - met
   * - highest g_s1 asleep
     - at most 0.4
     - 0.00017075
     - V
     - ff_hot temp=-20.0
     - met
   * - highest g_s2 asleep
     - at most 0.4
     - 9.1847e-05
     - V
     - ff_hot temp=-20.0
     - met
   * - highest TIA input voltage asleep
     - at most 1.98
     - 0.50052
     - V
     - ff_hot temp=-20.0
     - met
   * - lowest TIA input voltage asleep
     - at least -0.3
     - 0.024
     - V
     - ff_hot temp=-20.0
     - met
   * - sleep falling to vout staying within 10 mV of its awake value, from the channel asleep with iref off
     - at most 3
     - 1.3616
     - us
     - ff_hot temp=-20.0
     - met
   * - recovery of the first frame, rx_gate rising 3 us after sleep falls
     - at most 10
     - 0.023822
     - mV
     - ff_hot temp=-20.0 wake=1
     - met
   * - highest TIA input voltage through waking and the first frame
     - at most 1.98
     - 0.85287
     - V
     - ff_hot temp=-20.0 wake=1
     - met
   * - lowest TIA input voltage through waking and the first frame
     - at least -0.3
     - 0.025344
     - V
     - ff_hot temp=-20.0 wake=1
     - met
   * - every code step of the trim DAC is positive
     - at least 1
     - 1
     - flag
     - ff_hot temp=-20.0
     - met
   * - capacitance that the trim DAC adds at tia_in
     - at most 300
     - 33.425
     - fF
     - ff_hot temp=-20.0
     - met
   * - change of the vcm load current over all codes
     - at most 1
     - 0
     - nA
     - ff_hot temp=-20.0
     - met
   * - from vdd at 90% until codes 0 and 63 are within one LSB of their final current
     - at most 2
     - 1.1414
     - us
     - ff_hot temp=-20.0
     - met
   * - phase margin of the bias block's replica loop (pair, follower and vr), cut at the pair's gate
     - at least 45
     - 78.688
     - deg
     - ff_hot temp=-20.0
     - met
   * - lowest phase margin of the vpre follower and boost loop while the boost carries 0.5 to 5 mA of precharge
     - at least 45
     - 67.749
     - deg
     - ff_hot temp=-20.0
     - met
   * - largest vcm shift at a comparator decision during the search
     - at most 1
     - 0.5187
     - mV
     - ff_hot temp=-20.0
     - met (stretch)
   * - largest droop of vpre while it precharges the transducer
     - no limit
     - 257.09
     - mV
     - ff_hot temp=-20.0
     - measured (stretch)
   * - charge into Cf when s2 closes
     - no limit
     - 0.5877
     - pC
     - ff_hot temp=-20.0
     - measured (stretch)

.. end crossings

Every binding row of the specification, every row of the project and both
stretch rows hold at each crossing in the tables above. The bandwidth with
the passives high at ff and 85 C is 14.1 MHz, the noise at ff with the low
supply 7.69 pA/rtHz, the lowest phase margin 63.3 degrees and the highest
peaking 0.48 dB, both at ff with the low supply. The previous run of these
targets, with the core alone extracted, missed the bandwidth stretch with
the passives high (13.4 MHz) and the noise stretch at low supply
(8.05 pA/rtHz). An earlier run of the same targets found the shifter's td at 7.0 to
7.5 ns at ff, -20 C, under its 8 ns. The delay chain was redesigned (design
notes, td under 8 ns at ff, -20 C), and the case is kept as the rows
shifter_td_cold, shifter_td_off_cold and shifter_td_hold_cold.

Mismatch at the slow and fast corners
-------------------------------------

``make mismatch`` runs the calibration (20 fixed-seed samples) and the
comparator offset (30 samples) at ss_cold and ff_hot, where the specification
asks for them only at tt.

.. begin mismatch

Calibration (20 samples) and comparator (30 samples) at ss_cold and ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/cicrx.toml cal comp --corner ss_cold,ff_hot -j 8 --out build/mismatch``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - clock cycles from reset release to cal_done
     - at most 80
     - 43
     - cycles
     - ss_cold
     - met
   * - \|vout - vcm\| after calibration, comparator offset included, over 20 fixed-seed mismatch samples
     - at most 10
     - 5.1411
     - mV
     - ss_cold sample 1
     - met
   * - \|vout - vcm\| after calibration at every corner, nominal devices
     - at most 10
     - 0.5028
     - mV
     - ff_hot
     - met
   * - sigma of the output offset before trim, reported
     - no limit
     - 1.8329
     - mV
     - ss_cold, sigma of 20 samples
     - measured (stretch)
   * - StrongARM comparator input offset sigma
     - at most 3
     - 2.211
     - mV
     - ff_hot, sigma of 30 samples
     - met
   * - largest vcm shift at a comparator decision during the search
     - at most 1
     - 0.7395
     - mV
     - ff_hot
     - met (stretch)

.. end mismatch

Both corners hold with every leaf extracted. The worst residual is 5.04 mV
(ss_cold) against 10 mV, and the comparator's offset sigma is 2.21 mV
(ff_hot) against 3 mV.

Model
-----

The model testbench runs at every corner in CI. The amplifier is measured
alone with its output loop broken by a series source, so its gain is read
with Rf and Cf loading the output as in the channel. Its gain is fitted with
a DC gain, two poles and a zero, and Rf, Cf and the input pair's capacitance
are read with every port of a second copy held. The amplifier's input voltage
noise is fitted as white noise with a 1/f corner, the DAC's output current
noise is read at 8 MHz, and Ron and the switch's capacitance come from the
switch testbench. The comparator offset comes from the comparator testbench.
The model then computes the bandwidth, which is compared with the channel's
own ac testbench at the same corner, and renders echo records for fat of 2
to 20 mm with seed 1.

``make model-records`` runs the same testbench at tt with nominal devices and
over 30 mismatch samples, draws 1000 offsets from the samples' spread, and
renders the echo records for fat of 2, 10 and 20 mm. It writes
``doc/model_residuals.png`` and ``doc/model_records.png`` and the table below.
It was last run on commit f86985d with every leaf extracted. The sources were
those of the commit except the comparator testbench, which already ran at a
reltol of 1e-4 and stopped at its first high decision. Against the run before,
made with only tia and trsw extracted, the mean output offset at mid-code went
from 1.53 to -1.57 mV, its sigma from 1.73 to 2.01 mV and the comparator's
offset sigma from 1.79 to 1.97 mV. The worst residual rose from 6.44 to
6.85 mV.

.. begin model

Calibration over 1000 offset draws and echo records at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/cicrx.toml model --corner tt --out build/model/nominal && signoff sim signoff/cicrx.toml model --corner tt --samples 30 -j 3 --out build/model/samples && python -m model.records build/model/nominal/spec/model/tt build/model/samples/spec/model doc/model_residuals.png doc/model_records.png``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - calibration residual
     - max 10
     - 6.89
     - mV
     - model, 30 samples, 1000 draws
     - met
   * - calibration yield within 10 mV
     - ..
     - 100.0
     - %
     - model, 30 samples, 1000 draws
     - reported
   * - output offset at mid-code, mean
     - ..
     - -1.48
     - mV
     - model, 30 samples, 1000 draws
     - reported
   * - output offset at mid-code, sigma
     - ..
     - 1.97
     - mV
     - model, 30 samples, 1000 draws
     - reported
   * - comparator offset, sigma
     - max 3
     - 1.97
     - mV
     - model, 30 samples, 1000 draws
     - met
   * - dac step at the output
     - ..
     - 0.549
     - mV
     - model, 30 samples, 1000 draws
     - reported
   * - boundary error, fat 2 mm
     - max 0.2
     - 0.00039
     - mm
     - model, nominal devices, seed 1
     - met
   * - boundary error, fat 10 mm
     - max 0.2
     - 0.00022
     - mm
     - model, nominal devices, seed 1
     - met
   * - boundary error, fat 20 mm
     - max 0.2
     - 0.011
     - mm
     - model, nominal devices, seed 1
     - met

.. end model

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a
copy of the project. The run must turn a passing item into a failing one.

tia_cc_without_rz was first aimed at phase_margin_open of the channel, which
caught it while the TIA was a schematic. Once the channel simulated the
extracted core, the patched schematic no longer reached any simulation and
the fault was kept as a listed miss. The schematic is still what LVS compares
the drawn core with, so the same patch is now aimed at the lvs check of
``signoff/tia.toml``, where it is caught.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Item that catches it
   * - tia_rz_shorted (layout)
     - the via stack from the top plate of Cc is carried on down to the d2
       end of Rz, so Cc returns straight to the first-stage output. Its
       build remakes the tia leaf and both macros from it
     - phase_margin_open on the extracted cicrx_open
   * - cicrx_g_sh_via_missing (layout of the macro)
     - the stack that lifts g_sh off its metal1 lead in
       ``layout/cicrx.tcl`` starts at metal2, so the shunt gate of the switch
       is cut from the shifter
     - lvs of cicrx (``signoff/channel.toml``)
   * - trsw_via_parity (layout)
     - the lower row of via1 takes the parity of the upper row, which joins
       xdcr, tia_in and vpre to mid
     - lvs of trsw
   * - bias_vcm_tap_slipped (layout)
     - the vcm tap is taken from the top link after the eighth divider
       segment rather than the sixth, which puts vcm near a ninth of vdd
     - lvs of bias (``signoff/bias.toml``)
   * - model_amp_load_nf (model testbench)
     - the load on the amplifier output in ``benches/model_amp.sp`` typed in
       nanofarads (1 nF) instead of picofarads. No netlist of the chip
       changes, so LVS cannot see it, but the model's gain fit takes the
       lowered output pole
     - model_bandwidth (80.3 % at tt against at most 10 %, 0.50 % without
       the fault)
   * - sar_inverted_decision
     - the SAR keeps the trial bit when the comparator reports vout below vcm
     - logic_bench
   * - bias_pd_npb_drain_kept (schematic and layout)
     - the drain switch of xnpb left out of the bias block, in the schematic
       and the drawing alike, so LVS matches. In sleep iref keeps pulling
       about 10 uA from vdd through the pbias pull-up
     - sleep_current
   * - tia_cc_without_rz (schematic)
     - Miller capacitor returned straight to the first-stage output in
       ``spice/tia.spice``
     - lvs of tia (``signoff/tia.toml``)

