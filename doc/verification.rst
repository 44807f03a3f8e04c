Verification
============

The channel is verified by plain ngspice testbenches in ``benches/``, which
``signoff run signoff/cicrx.toml`` runs at the corners of the configuration
and, where matching matters, over fixed-seed mismatch samples at tt. The TIA
core (tia, with Rf, Cf and Cc) and the switch (trsw) are drawn, so every
testbench that contains them simulates their netlists as Magic extracts them
from the built GDS, with capacitance only. The level shifter, trim DAC,
comparator and bias block are still simulated as schematics with junction
areas and estimated wire loads, as are the top-level wires of the channel.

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
     - ``.noise`` to vout, referred to the xdcr current. Every contribution
       under the switch instance is taken out and replaced by 4kT Ron in
       series with C0 (``benches/noise_switch.py``)
     - in_8mhz_pa, switch_pa, noise_raw_pa
   * - burst
     - two-cycle burst with the motional branch removed; ``idle = 1`` starts
       from a long idle with hold still high at the rx_en rise. The input
       window opens at 50 ns, ahead of the rx_gate and hold edges
     - settle_err_mv, vin_min_v, vin_max_v, vpre_droop_mv, xdcr_at_s2_v,
       step_pc (charge through C0 from s2 closing), kick_cf_pc (Cf times the
       output step), clip_ns
   * - cal
     - reset and SAR search, cal_sar in d_cosim
     - cycles, residual_mv, offset_before_mv, vcm_shift_decision_mv
   * - comp
     - comparator alone, slow ramp, one decision a strobe
     - offset_mv
   * - power
     - one frame at mid-code, averaged over 2 us
     - total_mw
   * - startup
     - both supplies from 0 V in either order (vdd5 after calibration in
       order 1), rx_en low, then a burst
     - ready_us, g_s1_max_v, g_s2_max_v, vin_max_v, vin_min_v
   * - echo
     - calibration, an echo frame and a reference frame in one transient
     - tz_dbohm
   * - ron
     - switch alone at the corner's vdd5 gate drive
     - ron_ohm, cin_closed_ff, cin_open_ff
   * - shifter
     - level shifter alone loaded by the switch, hold low and high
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
   * - logic
     - Icarus testbench around a model of the channel, with a reset test
     - failures, unknown_outputs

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

CPU budget
----------

The budget is kept in simulated microseconds of the whole channel. One ngspice
run uses one thread. The rate below was measured on one startup run at tt in
supply order 0 (9.5 us simulated), the deck that ``signoff sim`` wrote, run
again by hand under ``/usr/bin/time`` with OMP_NUM_THREADS=1 while other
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

The extracted core costs about 27 % more than the schematic. The input pair,
tail and stage-2 source are drawn as wide fingers (83 extracted devices in the
core, 6 of them shorted dummies) rather than as dozens of unit devices.

``.ci/run`` prints the wall time of each ``signoff run``.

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
in a run of its own. Each table gives, for every row, the worst value over
that run and whether it was met, as signoff wrote it. signoff says "on the
schematic" whenever any block of a run is a schematic; tia and trsw are
extracted in every one of these runs.

.. begin crossings

Not run yet.

.. end crossings

Mismatch at the slow and fast corners
-------------------------------------

``make mismatch`` runs the calibration (20 fixed-seed samples) and the
comparator offset (30 samples) at ss_cold and ff_hot, where the specification
asks for them only at tt.

.. begin mismatch

Calibration (20 samples) and comparator (30 samples) at ss_cold and ff_hot

``signoff sim signoff/cicrx.toml cal comp --corner ss_cold,ff_hot -j 8 --out build/mismatch``

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - clock cycles from reset release to cal_done
     - at most 80
     - 43
     - cycles
     - ss_cold
     - 43
     - 43
     - met on the schematic
   * - \|vout - vcm\| after calibration, comparator offset included, over 20 fixed-seed mismatch samples
     - at most 10
     - 3.3516
     - mV
     - ff_hot sample 10
     - 0.0276
     - 3.3516
     - met on the schematic
   * - \|vout - vcm\| after calibration at every corner, nominal devices
     - at most 10
     - 0.229
     - mV
     - ff_hot
     - 0.1629
     - 0.229
     - met on the schematic
   * - sigma of the output offset before trim, reported
     - no limit
     - 1.981
     - mV
     - ss_cold, sigma of 20 samples
     - 1.9323
     - 1.981
     - measured on the schematic (stretch)
   * - StrongARM comparator input offset sigma
     - at most 3
     - 2.0356
     - mV
     - ff_hot, sigma of 30 samples
     - 1.7073
     - 2.0356
     - met on the schematic
   * - largest vcm shift at a comparator decision during the search
     - at most 1
     - 0.7569
     - mV
     - ff_hot
     - 0.2253
     - 0.7569
     - met on the schematic (stretch)

.. end mismatch

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a
copy of the project. The run must turn a passing item into a failing one.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Item that catches it
   * - tia_rz_shorted (layout)
     - the via stack from the top plate of Cc is carried on down to the d2
       end of Rz, so Cc returns straight to the first-stage output
     - phase_margin_open
   * - trsw_via_parity (layout)
     - the lower row of via1 takes the parity of the upper row, which joins
       xdcr, tia_in and vpre to mid
     - lvs of trsw
   * - sar_inverted_decision
     - the SAR keeps the trial bit when the comparator reports vout below vcm
     - logic_bench
   * - tia_cc_without_rz (schematic)
     - Miller capacitor returned straight to the first-stage output in
       ``spice/tia.spice``
     - none since the core is simulated extracted, because the patch no
       longer reaches the simulated netlist. It stays as a listed miss in
       ``signoff/pending``

The fault that must move a figure of the model waits for the model and is
listed in ``signoff/pending``.
