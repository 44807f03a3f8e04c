cicrx receive channel
=====================

cicrx is one receive channel for a group of an 8 MHz, Q = 3 piezoelectric
micromachined transducer array in SKY130. The group's 17.5 pF, mostly pad and
wiring, is driven with 0 to 5 V bursts by a pulser outside the IP and read
back as a current. A transmit/receive switch on 5 V devices isolates a
two-stage Miller transimpedance amplifier of 5.0 kohm (74 dBohm) during the
burst, and closes once the pulser has let go of the line, so the
skin-fat echo at 0.65 us is received on a settled output. The switch gates
come from a crowbar-free dynamic level shifter. At reset a 6-bit SAR reads a
StrongARM comparator on vout against vcm and sets a current DAC at the
amplifier input, so vout starts centred on vcm. Between frames the channel
sleeps with its trim code kept, draws only leakage once iref is switched
off, and wakes for the next frame within 3 us without a new calibration.

The IP consists of the analog channel (``spice/cicrx.spice`` and its six
leaf cells) and the calibration logic (``rtl/cal_sar.sv``), which is placed
and routed with the integrator's standard cells.

Block diagram
-------------

::

                      vdd5                         vdd (1.8 V)
  rx_gate --+  +------------+ g_s1, g_s2, g_sh
     hold --+->| lsdyn      +----------+
               +------------+          v
  pulser --- xdcr -------------->+-------------+ tia_in +--------------+
  (outside)  C0 17.5 pF + BVD    | trsw s1 s2  +------->| tia  Rf Cf Cc+--> vout --> ADC (1 pF)
                                 | sh to vpre  |    ^   +--------------+      |
                                 +-------------+    |                         |
     iref --> bias -- vcm, vpre, nbias, pbias       idac <-- trim[5:0]   vcm -+
       pd --> (power-down)                                                +---v--+
  clk, rst_n, rx_en, --> cal_sar <--------------- cmp --------------------+ comp |<-- strobe
  sleep                 trim[5:0], strobe, cal_done, rx_gate, hold, pd    +------+

Pins
----

Analog channel (``cicrx``):

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Type
     - Function
   * - xdcr
     - analog, 5 V
     - transducer group and pulser line. It is isolated from the amplifier
       while rx_gate is low
   * - vout
     - analog out
     - amplifier output, centred on vcm after calibration, drives the ADC
       (1 pF)
   * - vcm
     - analog out
     - common-mode reference, vdd/3. It is the reference of the ADC and
       must carry no DC load
   * - iref
     - current in
     - 10 uA reference current into the bias block. It is still sunk to
       vss in power-down, so the system switches it off in sleep
   * - rx_gate
     - digital in
     - high closes the switch (receive), from cal_sar
   * - hold
     - digital in
     - high makes the level shifter static and writes the state of rx_gate,
       from cal_sar
   * - trim5 to trim0
     - digital in
     - DAC code, from cal_sar
   * - strobe
     - digital in
     - comparator clock, from cal_sar
   * - pd
     - digital in
     - high powers the channel down: no branch draws current from vdd, and
       vcm, vpre, nbias and pbias are released. From cal_sar
   * - cmp
     - digital out
     - comparator decision, high when vout is above vcm
   * - vdd
     - supply
     - 1.8 V
   * - vdd5
     - supply
     - 5 V, for the switch gates only
   * - vss
     - ground
     -

Calibration logic (``cal_sar``):

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - 10 MHz clock
   * - rst_n
     - in
     - asynchronous reset, active low. Calibration starts when it is
       released
   * - rx_en
     - in
     - receive enable from the system. Lowered 100 ns before each burst and
       raised after the pulser has released the line
   * - sleep
     - in
     - sleep request from the system, asynchronous, through a two-flop
       synchroniser. A request during the search waits for cal_done
   * - cmp
     - in
     - comparator decision
   * - trim[5:0]
     - out
     - DAC code, 32 during settling
   * - strobe
     - out
     - comparator clock, six pulses during the search only
   * - cal_done
     - out
     - high once the search has ended
   * - rx_gate
     - out
     - rx_en while awake, low while calibrating, asleep or waking
   * - hold
     - out
     - high from reset until the first rx_en rise after cal_done, high again
       after IDLE_CYCLES clock cycles without an rx_en edge, and high while
       asleep and waking until the first rx_en rise after the wake
   * - pd
     - out
     - power-down of the channel, a flop output, high while asleep

The parameters of ``cal_sar`` are SETTLE_CYCLES (32, cycles of settling
before the first decision), IDLE_CYCLES (100000, 10 ms at 10 MHz) and
WAKE_CYCLES (30, cycles from sleep falling until rx_gate may follow rx_en).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd
     - 1.71
     - 1.8
     - 1.89
     - V
   * - vdd5
     - 4.5
     - 5.0
     - 5.5
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - iref
     -
     - 10
     -
     - uA
   * - clk
     -
     - 10
     -
     - MHz
   * - Load on vout
     -
     - 1
     -
     - pF

Electrical characteristics
--------------------------

The table below is written by ``scripts/results_table.py --datasheet`` from
the sign-off run (``signoff run signoff/cicrx.toml``) that ``.ci/run`` made
on a clean clone of commit 346510d, with the channel drawn as one macro.
Later commits change documents and plots, and the statement reader of the
device-stress script, which gave the same figures in CI on the final
commit. Min and max are taken over the five corners of that run: tt
(1.8 V, 5.0 V, 27 C), ss_cold (1.71 V, 4.5 V, -20 C, passives high), ss_hot
(1.71 V, 4.5 V, 85 C, passives high), ff_hot (1.89 V, 5.5 V, 85 C, passives
low) and ss_hot_low (ss, 1.71 V, 4.5 V, 85 C, passives low). Typ is tt. The
Source column says whether a figure comes from the model or from a netlist,
and which blocks of that netlist are extracted from the drawn layout. Noise
is an estimate from ``.noise``, because ngspice has no periodic noise
analysis.

.. begin characteristics

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Transimpedance at 1 MHz
     - C0 17.5 pF, 1 pF load
     - 72.7
     - 73.9
     - 75.17
     - dBohm
     - >= 71 and <= 77
     - extracted macro cicrx
   * - -3 dB bandwidth
     - C0 17.5 pF, 1 pF load
     - 14.42
     - 18.74
     - 22.27
     - MHz
     - >= 10
     - extracted macro cicrx
   * - Peaking
     - C0 17.5 pF, 1 pF load
     - 0
     - 0.0332
     - 0.4228
     - dB
     - <= 1
     - extracted macro cicrx
   * - Loop phase margin, switch closed
     - ..
     - 63.21
     - 70.98
     - 78.88
     - deg
     - >= 55
     - extracted macro cicrx_open
   * - Loop phase margin, switch open
     - ..
     - 67.5
     - 74.41
     - 75.85
     - deg
     - >= 45
     - extracted macro cicrx_open
   * - Input current noise at 8 MHz
     - estimate from .noise
     - 5.334
     - 6.218
     - 7.438
     - pA/rtHz
     - <= 12
     - extracted macro cicrx
   * - Output error 300 ns after the burst
     - two 8 MHz cycles, 0 to 5 V
     - 0.1065
     - 0.4141
     - 0.4529
     - mV
     - <= 10
     - extracted macro cicrx
   * - Lowest tia_in during a frame
     - ..
     - 0.2076
     - 0.2455
     - 0.2755
     - V
     - >= -0.3
     - extracted macro cicrx
   * - Highest tia_in during a frame
     - ..
     - 0.7022
     - 0.7722
     - 0.7853
     - V
     - <= 1.98
     - extracted macro cicrx
   * - Calibration time
     - clk 10 MHz
     - 43
     - 43
     - 43
     - cycles
     - <= 80
     - extracted macro cicrx
   * - Output offset after calibration
     - nominal devices
     - 0.024
     - 0.024
     - 0.5025
     - mV
     - <= 10
     - extracted macro cicrx
   * - Power
     - one frame at mid-code
     - 1.356
     - 1.356
     - 1.356
     - mW
     - <= 6
     - extracted macro cicrx
   * - Ron(s1) + Ron(s2)
     - gates at vdd5
     - 53.83
     - 56.77
     - 74.72
     - ohm
     - <= 100
     - extracted
   * - Switch capacitance at tia_in
     - closed
     - 329
     - 332.4
     - 337.2
     - fF
     - <= 500
     - extracted
   * - rx_gate to g_s1 delay
     - ..
     - 1.521
     - 1.613
     - 2.086
     - ns
     - <= 5
     - extracted
   * - vdd5 charge a transition
     - ..
     - 2.786
     - 3.325
     - 3.885
     - pC
     - <= 10
     - extracted
   * - DAC output capacitance
     - mid-code
     - 32.54
     - 33.36
     - 35.39
     - fF
     - <= 300
     - extracted
   * - Model bandwidth error
     - against the ac testbench
     - 0.05684
     - 0.5674
     - 5.008
     - %
     - <= 10
     - model, from blocks: extracted
   * - Model boundary error
     - fat 2 to 20 mm
     - 0.008904
     - 0.01013
     - 0.01166
     - mm
     - <= 0.2
     - model, from blocks: extracted

.. end characteristics

The residual offset after calibration over mismatch, the comparator's offset
and the power are single figures at tt, given in the README's results table
with the rest of the rows.

Frame timing
------------

Calibration takes 43 clock cycles from the release of rst_n: 32 cycles of
settling at mid-code, then one bit every two cycles. The code changes on a
rising edge, strobe is high from the next falling edge to the rising edge
after it, and cmp is read on that edge. rx_gate stays low until cal_done, so
the search never sees the transducer.

A receive frame, timed from the first edge of the burst:

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - -100 ns
     - rx_en low. s1 and s2 open, sh holds the middle node at vpre
   * - 0 to 250 ns
     - the pulser drives two 8 MHz cycles, 0 to 5 V, and its last edge
       leaves xdcr at 0 V
   * - 260 ns
     - the pulser releases the line to high impedance
   * - 270 ns
     - rx_en high. s1 closes within 5 ns and vpre lifts xdcr to vcm through
       s1 and sh
   * - 280 to 290 ns
     - after td, sh opens and s2 closes
   * - 550 ns
     - vout within 10 mV of its baseline
   * - 650 ns
     - skin-fat echo

Modes
-----

The calibration logic moves the channel between four states.

.. list-table::
   :header-rows: 1

   * - State
     - pd
     - rx_gate
     - hold
     - strobe
     - trim
   * - calibrating, after rst_n
     - 0
     - 0
     - 1
     - six pulses
     - searching
   * - awake
     - 0
     - rx_en
     - low after the first rx_en rise
     - 0
     - kept
   * - asleep
     - 1
     - 0
     - 1
     - 0
     - kept
   * - waking
     - 0
     - 0
     - 1
     - 0
     - kept

sleep is sampled by a two-flop synchroniser. pd rises on the third rising
clock edge after sleep rises, on the same edge as hold, and rx_gate falls
with it, so a sleep request during a frame opens the switch at once. A
request during the search takes effect when cal_done rises, and rst_n
restarts the calibration whether the channel is asleep or not. The clock may
stop once pd is high, and must run again from the moment sleep falls. pd
then falls on the third rising edge, and rx_gate may follow rx_en from the
31st (WAKE_CYCLES + 1), 3.0 to 3.1 us after sleep falls. hold falls three
edges after the first rx_en rise that follows, as after calibration.

In power-down the bias block opens the drain of its pbias reference branch,
pulls pbias to vdd and nbias to vss and cuts the vcm divider at its vdd end.
The amplifier, the trim DAC and the vpre follower then carry no current, the
comparator draws none with strobe low, and the level shifter is static
under hold with the switch open. vcm drains to 0 V and tia_in floats near
0 V. Nothing relies on a node held through the sleep: every wake recharges
vcm, vpre and the bias loops, and the trim code is kept by the logic.

The figures below come from one ``signoff run signoff/cicrx.toml`` with
the channel extracted as one macro, the run behind the README's results
table, at the corners named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Testbench
   * - Sleep current, vdd and vdd5, after 20 us asleep
     - 0.12 uA at tt, 1.60 uA at ff_hot
     - 1 uA at tt, 10 uA at every corner
     - sleep, with iref still flowing
   * - Wake time, sleep falling to vout within 10 mV of its awake value
     - 1.39 to 1.76 us (ss_cold)
     - 3 us
     - wake, from the channel asleep with iref off
   * - Recovery of the first frame, rx_gate rising 3 us after sleep falls
     - at most 0.44 mV (ss_cold)
     - 10 mV
     - burst with wake = 1
   * - Energy of one wake, 3 us
     - 1.83 nJ
     -
     - avg_power at tt
   * - Energy of one frame, 30 us
     - 40.1 nJ
     -
     - avg_power at tt
   * - Analog power at 200 frames a second
     - 8.39 uW
     - 10 uW
     - avg_power at tt

The sleep testbench reads the vdd and vdd5 pins alone. iref stays
connected in power-down: the bias block's reference diode stays between iref
and vss and sinks the whole reference current. The average-power testbench
keeps iref off in sleep, as the wake testbench does, and reads 0.014 uW
asleep, so the average-power figure holds only when the system switches iref
off in sleep.

The calibration logic draws 1.79 uW of leakage with its clock stopped and
44.9 uW clocked at 10 MHz, the higher of the routed logic's slow and fast
corners in the flow testbench of the same run, because the flow has no
typical corner. Clocked for 33 us of every 5 ms, the logic adds 2.07 uW at
200 frames a second, so the channel with its logic averages 10.47 uW there.
The curve below is drawn by ``scripts/plot_modes.py`` from these figures of
the avg_power and flow testbenches of that run; it checks its own analog
figure against the testbench's at 200 frames a second.

.. image:: modes_power.png

Transducer and pulser
---------------------

The channel is designed for one group of the array, modelled as a
Butterworth-Van Dyke circuit: C0 = 17.5 pF beside a motional branch of
Lm = 1.98 mH, Cm = 0.2 pF and Rm = 33 kohm (8 MHz, Q = 3). The pulser drives
0 to 5 V through about 100 ohm with 2 ns edges. It must end each burst at
0 V and release the line after its last edge, before rx_en rises and s1
closes, because s1 connects xdcr to vpre and the amplifier. A pulser still
driving when s1 closes pulls vpre and the amplifier input with it. The
channel lifts the 17.5 pF from 0 V to vcm itself through the vpre follower.

Typical curves
--------------

The curves are drawn by ``scripts/plot_datasheet.py`` (``make
datasheet-plots``) from the records of the same sign-off run, the model's
echo records included, except the calibration residual over mismatch, which
comes from ``make mismatch``, last run on the leaves with the estimated
top-level wiring, before the channel was drawn as one macro. The model's residual over 1000 offset draws
comes from ``make model-records``, run on the sources of commit 346510d
with every leaf extracted, as the model testbench simulates them.

.. image:: datasheet_tz.png

.. image:: datasheet_noise.png

.. image:: datasheet_burst.png

.. image:: echo_tt.png

.. image:: datasheet_residual.png

.. image:: model_residuals.png

.. image:: datasheet_records.png

Layout
------

The channel is one macro, ``cicrx``, 316.5 x 319 um (0.101 mm^2, the area
figure of LVS in ``signoff run signoff/channel.toml``), drawn by
``layout/cicrx.tcl`` from the six leaves' GDS with its LEF written by
Magic. Copies abut east to west in a row: the east and west edges carry only
the rails on metal5, xdcr leaves on the north edge towards the pads, and
every other signal leaves on the south edge towards the ADC and the logic.
The 5 V switch and shifter sit in the north-east corner under xdcr, the
amplifier beside the switch with tia_in 8 um long between them, and the
comparator at the amplifier's output. The bias block and the trim DAC sit
below the rails, with the DAC's output rising to tia_in in the channel
between them.

::

                       north: xdcr (metal4)
      +--------------------------------------------------+
  vdd5 ================================================== vdd5
      | comp | tia (mirrored)     | trsw | lsdyn  |       |
   vdd ================================================== vdd
   vss ================================================== vss
      | bias (flipped)           |  | idac            |   |
      +--------------------------------------------------+
       south: cmp iref vcm pd  vout  strobe trim5..trim0  rx_gate hold

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Position (um from the lower left)
   * - xdcr
     - north
     - metal4
     - x 203.5 to 205.5
   * - cmp
     - south
     - metal5
     - x 1.8 to 3.4
   * - iref
     - south
     - metal5
     - x 11.2 to 12.8
   * - vcm
     - south
     - metal5
     - x 39.2 to 40.8
   * - pd
     - south
     - metal5
     - x 64.4 to 66.0
   * - vout
     - south
     - metal5
     - x 116.0 to 117.6
   * - strobe
     - south
     - metal5
     - x 159.2 to 160.8
   * - trim5 to trim0
     - south
     - metal3
     - x 172.3 to 177.7, 0.4 um wide at 1 um pitch
   * - rx_gate
     - south
     - metal5
     - x 210.2 to 211.8
   * - hold
     - south
     - metal5
     - x 215.2 to 216.8
   * - vss
     - west and east
     - metal5
     - y 168 to 192
   * - vdd
     - west and east
     - metal5
     - y 194 to 218
   * - vdd5
     - west and east
     - metal5
     - y 311.5 to 317.5

The rails are 24 um wide so that a row of seven macros fed at both ends
drops at most 2 mV at the middle channel on each rail (1.83 mV at ff_hot by
calculation from the power testbench's current and metal5's sheet
resistance). A second cell, ``cicrx_open``, is drawn by the same script
with the feedback network's far end (fb) and the bias block's three loop
cuts left apart as ports, for the loop testbench.

.. image:: cicrx_layout.png

Every leaf is drawn in Magic from the kit's device generators, one Tcl
script a cell in ``layout/``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Matching
   * - tia
     - 113 x 57
     - input pair common-centroid with dummies, mirror load interdigitated,
       Rf in equal segments with dummy ends
   * - trsw
     - 20 x 19
     - 5 V fingers in guard rings
   * - comp
     - 62 x 55
     - input pair common-centroid with dummies, latch mirrored about the
       pair's axis
   * - idac
     - 132 x 156
     - unit sources in a common-centroid array with a ring of dummies
   * - bias
     - 168 x 160
     - vcm divider in equal segments with dummy ends, replica pair
       common-centroid, filter and reservoir as MIM units
   * - lsdyn
     - 78 x 86
     - cells A and B drawn alike, 5 V wells apart from the 1.8 V wells

.. image:: tia_layout.png

.. image:: trsw_layout.png

.. image:: comp_layout.png

.. image:: idac_layout.png

.. image:: bias_layout.png

.. image:: lsdyn_layout.png

Model
-----

``model/`` is a small-signal model of the channel in numpy and scipy. Its
amplifier gain, feedback network, input capacitances, switch resistance,
noise densities and offsets are read from the blocks' own testbenches at
the corner it runs at. It computes the transimpedance and the input noise,
takes the output offset through the same successive approximation as the
logic, and renders pulse-echo records of a stack of 0.5 mm of skin, 2 to
20 mm of fat and 5 mm of muscle over bone. Its boundary finder times the
fat-muscle echo against the skin-fat echo. The model testbench compares the
model's bandwidth with the channel's ac testbench at every corner (row
model_bandwidth), its noise at 8 MHz with the channel's noise testbench (row
model_noise), and finds the fat-muscle boundary in records for fat of 2
to 20 mm (row model_boundary).

Limitations
-----------

The channel's top-level wires are not drawn and are simulated as
estimated wire loads. The model leaves out multiple reflections, beam spreading and the
transmit feedthrough, and takes the transducer face as matched to the skin.
