# cicrx

cicrx is the receive channel of a wearable ultrasound body-fat sensor in SKY130. It reads one
group of an 8 MHz, Q = 3 piezoelectric micromachined transducer array (17.5 pF, mostly pad and
wiring) that an outside pulser drives with 0 to 5 V bursts. A transmit/receive switch on 5 V
devices isolates a two-stage Miller transimpedance amplifier of 5.0 kohm (74 dBohm) during the
burst. The switch gates come from a crowbar-free dynamic level shifter after Tang et al.,
"Integrated Ultrasonic System for Measuring Body-Fat Composition" (ISSCC, paper 11.8, Figure
11.8.2). At reset a 6-bit SAR clocked at 10 MHz reads a StrongARM comparator on vout against vcm
and sets a current DAC at the amplifier input, so vout starts centred on vcm. Between frames the
channel sleeps: cal_sar raises pd, the bias block powers every branch down, the trim code is kept,
and the channel wakes for the next frame within 3 us.

Every block is a hand-written SPICE subcircuit on the PDK's devices. The calibration logic is
synthesisable SystemVerilog, simulated with the circuit through ngspice's d_cosim and Icarus, and
taken through the stock OpenROAD flow on sky130hd by flow/run.sh. A Python model (model/) reads
the blocks' own simulations at each corner, compares its bandwidth with the transistors' and
renders pulse-echo records of skin, fat and muscle. The datasheet is doc/datasheet.rst.

## Block diagram

```
                      vdd5                         vdd (1.8 V)
  rx_gate ──┐  ┌────────────┐ g_s1, g_s2, g_sh
     hold ──┴─►│ lsdyn      ├──────────┐
               └────────────┘          ▼
  pulser ─── xdcr ──────────────►┌─────────────┐ tia_in ┌──────────────┐
  (outside)  C0 17.5 pF + BVD    │ trsw s1 s2  ├───────►│ tia  Rf Cf Cc├──► vout ──► ADC (1 pF)
                                 │ sh to vpre  │    ▲   └──────────────┘      │
                                 └─────────────┘    │                         │
     iref ──► bias ── vcm, vpre, nbias, pbias       idac ◄── trim[5:0]   vcm ─┤
       pd ──► (power-down)                                                ┌───▼──┐
  clk, rst_n, rx_en, ──► cal_sar ◄─────────────── cmp ────────────────────┤ comp │◄── strobe
  sleep                 trim[5:0], strobe, cal_done, rx_gate, hold, pd    └──────┘
```

| Cell | File | Ports |
|---|---|---|
| trsw | spice/trsw.spice | xdcr tia_in vpre g_s1 g_s2 g_sh vss |
| lsdyn | spice/lsdyn.spice | rx_gate hold g_s1 g_s2 g_sh vdd vdd5 vss |
| tia | spice/tia.spice | in out fb vcm nbias pbias vdd vss |
| idac | spice/idac.spice | out trim5 trim4 trim3 trim2 trim1 trim0 vcm nbias pbias vdd vss |
| comp | spice/comp.spice | inp inn strobe out vdd vss |
| bias | spice/bias.spice | iref vcm vpre nbias pbias vr vr_fb dr dr_fb dm dm_fb pd vdd vss |
| cicrx | spice/cicrx.spice | xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 vss |
| cicrx_open | spice/cicrx.spice | xdcr vout fb vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vr vr_fb dr dr_fb dm dm_fb vdd vdd5 vss |
| cal_sar | rtl/cal_sar.sv | clk rst_n rx_en sleep cmp trim[5:0] strobe cal_done rx_gate hold pd |

The channel is drawn as one macro, 316.5 x 319 um, whose copies abut east to west. The east and
west edges carry only the rails, xdcr leaves on the north edge towards the pads, and the other
signals leave on the south edge towards the ADC and the logic:

```
                       north: xdcr (metal4)
      +--------------------------------------------------+
  vdd5 ================================================== vdd5
      | comp | tia               | trsw | lsdyn   |       |
   vdd ================================================== vdd
   vss ================================================== vss
      | bias                      |  | idac            |  |
      +--------------------------------------------------+
       south: cmp iref vcm pd  vout  strobe trim5..trim0  rx_gate hold
```

| Pin | Edge | Metal |
|---|---|---|
| xdcr | north | metal4 |
| cmp, iref, vcm, pd, vout, strobe, rx_gate, hold | south | metal5 |
| trim5 to trim0 | south | metal3 |
| vss, vdd, vdd5 | west and east | metal5 |

The TIA's fb port is the far end of Rf and Cf. The channel ties it to out. In the same way the bias block brings out both ends of its three
loops (vr and vr_fb at the replica pair's gate, dr and dr_fb and dm and dm_fb at the gates of the
two boosts), which the channel ties together and the bias loop testbench cuts. cicrx_open is the
same macro with all four loops left apart, each end a port, so that the loop testbench can open
the amplifier's loop at fb for Tian's method on the drawn channel.

## Sleep mode

| State | pd | rx_gate | hold | strobe | trim |
|---|---|---|---|---|---|
| calibrating, after rst_n | 0 | 0 | 1 | six pulses | searching |
| awake | 0 | rx_en | low after the first rx_en rise | 0 | kept |
| asleep | 1 | 0 | 1 | 0 | kept |
| waking, until WAKE_CYCLES (30) after sleep falls | 0 | 0 | 1 | 0 | kept |

sleep passes a two-flop synchroniser, and pd rises on the same clock edge as hold while rx_gate
falls, so a sleep request during a frame opens the switch at once. A request during the search
waits for cal_done, and rst_n restarts the calibration whether asleep or not. The clock may stop
once pd is high and must run again from sleep falling. pd falls on the third rising edge after
sleep falls, and rx_gate may follow rx_en from the 31st. In pd the bias block opens the drain of
its pbias reference branch, pulls pbias to vdd and nbias to vss and cuts the vcm divider at its
vdd end, so the amplifier, the trim DAC and the vpre follower carry no current. vcm discharges
in sleep and is recharged at every wake.

## Results

Every figure below is from one run of `signoff run signoff/cicrx.toml` on the sources of the
commit that carries this table. Every leaf (tia with Rf, Cf and Cc, trsw, lsdyn, idac, comp and
bias) is drawn, so every testbench simulates the leaves' netlists as Magic extracts them from the
GDS built by `make layout` (capacitance only). The Source column says "extracted" for each such
row. Only the channel's top-level wires, which are not drawn, keep estimated wire loads. The corners are those of the specification, tt (1.8 V, 5.0 V, 27 C), ss_cold
(1.71 V, 4.5 V, -20 C), ss_hot (1.71 V, 4.5 V, 85 C) and ff_hot (1.89 V, 5.5 V, 85 C), and
ss_hot_low (1.71 V, 4.5 V, 85 C with the passives low), the least damped loop. Mismatch rows use
fixed seeds at tt. Rows of the specification come first, then the project's own rows. The table
is written by scripts/results_table.py from that run's values.csv and run folders. Rows that are
not met or not built yet are listed with their reasons in signoff/pending, which CI prints.

<!-- results -->
| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | ss_hot_low | Source |
|---|---|---|---|---|---|---|---|---|
| transimpedance | >= 71 and <= 77 | dBohm | 73.9 | 74.8 | 75.17 | 72.83 | 72.7 | extracted |
| bandwidth | >= 10 | MHz | 18.74 | 15.52 | 14.41 | 21.73 | 22.27 | extracted |
| bandwidth_stretch | >= 14 (stretch) | MHz | 18.74 | 15.52 | 14.41 | 21.73 | 22.27 | extracted |
| peaking | <= 1 | dB | 0.03064 | 0 | 0 | 0.4135 | 0.3735 | extracted |
| phase_margin | >= 55 | deg | 71.06 | 78.93 | 75.78 | 63.32 | 64.19 | extracted |
| noise | <= 12 | pA/rtHz | 6.225 | 5.338 | 7.002 | 7.449 | 7.175 | extracted |
| noise_stretch | <= 8 (stretch) | pA/rtHz | 6.225 | 5.338 | 7.002 | 7.449 | 7.175 | extracted |
| recovery | <= 10 | mV | 0.1664 | 0.5099 | 0.6572 | 0.03289 | 0.04647 | extracted |
| input_low | >= -0.3 | V | 0.2416 | 0.2754 | 0.3001 | 0.2208 | 0.27 | extracted |
| input_high | <= 1.98 | V | 0.7712 | 0.7452 | 0.697 | 0.7832 | 0.744 | extracted |
| cal_cycles | <= 80 | cycles | 43 | 43 | 43 | 43 | 43 | extracted |
| cal_residual | <= 10 | mV | 5.209 (worst of 20 samples) |  |  |  |  | extracted |
| cal_residual_corners | <= 10 | mV | 0.0236 | 0.4191 | 0.2085 | 0.5028 | 0.3245 | extracted |
| offset_before_trim | reported | mV | 1.812 (sigma of 20 samples) |  |  |  |  | extracted |
| comparator_offset | <= 3 | mV | 1.958 (sigma of 30 samples) |  |  |  |  | extracted |
| power | <= 6 | mW | 1.357 |  |  |  |  | extracted |
| startup | <= 20 | us | 4.852 (supply_order=0), 0.0002612 (supply_order=1) | 4.852 (supply_order=0), 0.0002107 (supply_order=1) | 4.852 (supply_order=0), 0.0002548 (supply_order=1) | 4.854 (supply_order=0), 0.0002354 (supply_order=1) | 4.852 (supply_order=0), 0.0003218 (supply_order=1) | extracted |
| function_typical | >= 71 and <= 77 | dBohm | 73.81 |  |  |  |  | extracted |
| function | >= 69 and <= 78 | dBohm | 73.81 | 74.21 | 74.63 | 73.12 | 72.96 | extracted |
| model_bandwidth | <= 10 | % | 0.4971 | 1.343 | 0.0245 | 5 | 3.545 | model, from blocks: extracted |
| model_boundary | <= 0.2 | mm | 0.01013 | 0.008904 | 0.01132 | 0.01166 | 0.01145 | model, from blocks: extracted |
| logic_bench | <= 0 | count | 0 |  |  |  |  | RTL in Icarus |
| logic_reset | <= 0 | count | 0 |  |  |  |  | RTL in Icarus |
| logic_setup_slack | >= 0 | ns | 27.5 |  |  |  |  | routed logic, slow and fast Liberty |
| logic_hold_slack | >= 0 | ns | 0.147 |  |  |  |  | routed logic, slow and fast Liberty |
| logic_violations | <= 0 | count | 0 |  |  |  |  | routed logic, slow and fast Liberty |
| phase_margin_open | >= 45 | deg | 74.45 | 68.11 | 75.98 | 71.98 | 67.3 | extracted |
| noise_low_supply | <= 12 | pA/rtHz |  |  |  | 7.73 (vdd=1.71 vdd5=4.5) |  | extracted |
| phase_margin_low_supply | >= 55 | deg |  |  |  | 63.23 (vdd=1.71 vdd5=4.5) |  | extracted |
| phase_margin_open_low_supply | >= 45 | deg |  |  |  | 73.9 (vdd=1.71 vdd5=4.5) |  | extracted |
| switch_ron | <= 100 | ohm | 56.77 | 53.83 | 74.72 | 61.65 | 74.72 | extracted |
| switch_capacitance | <= 500 | fF | 332.4 | 335.1 | 337.2 | 329 | 337.2 | extracted |
| shifter_delay | <= 5 | ns | 2.061 | 2.299 | 2.684 | 1.93 | 2.683 | extracted |
| shifter_delay_hold | <= 5 | ns | 3.181 | 3.527 | 4.177 | 2.956 | 4.176 | extracted |
| shifter_td | >= 8 and <= 15 | ns | 11.71 | 14.16 | 14.19 | 10.33 | 11.74 | extracted |
| shifter_td_off | >= 8 and <= 15 | ns | 10.83 | 12.9 | 12.85 | 10.16 | 9.974 | extracted |
| shifter_td_hold | >= 8 and <= 15 | ns | 11.01 | 13.45 | 13.18 | 9.695 | 10.73 | extracted |
| shifter_td_cold | >= 8 and <= 15 | ns |  |  |  | 9.65 (temp=-20) |  | extracted |
| shifter_td_off_cold | >= 8 and <= 15 | ns |  |  |  | 9.166 (temp=-20) |  | extracted |
| shifter_td_hold_cold | >= 8 and <= 15 | ns |  |  |  | 9.19 (temp=-20) |  | extracted |
| shifter_break_before_make | >= 0.5 | ns | 2.387 | 2.648 | 3.495 | 2.223 | 3.495 | extracted |
| shifter_break_before_make_off | >= 0.5 | ns | 2.415 | 2.708 | 3.583 | 2.165 | 3.583 | extracted |
| shifter_break_before_make_hold | >= 0.5 | ns | 2.36 | 2.625 | 3.455 | 2.195 | 3.456 | extracted |
| shifter_charge | <= 10 | pC | 3.687 | 3.015 | 3.195 | 4.303 | 3.195 | extracted |
| shifter_static_current | <= 0.1 | uA | 0.0003224 | 0.0004882 | 0.0009554 | 0.00592 | 0.0008068 | extracted |
| shifter_retention | >= 20 | ms | 2497 | 1249 | 9989 | 9986 | 908.1 | extracted |
| recovery_after_idle | <= 10 | mV | 0.0001095 (idle=1) | 0.0002265 (idle=1) | 0.0001224 (idle=1) | 0.0004453 (idle=1) | 0.0009241 (idle=1) | extracted |
| input_high_after_idle | <= 1.98 | V | 0.6328 (idle=1) | 0.5958 (idle=1) | 0.5968 (idle=1) | 0.6624 (idle=1) | 0.5902 (idle=1) | extracted |
| input_low_after_idle | >= -0.3 | V | 0.5886 (idle=1) | 0.5548 (idle=1) | 0.5539 (idle=1) | 0.6107 (idle=1) | 0.5221 (idle=1) | extracted |
| sleep_current | <= 1 | uA | 0.1182 |  |  |  |  | extracted |
| sleep_current_corners | <= 10 | uA | 0.1182 | 0.1043 | 0.1483 | 1.596 | 0.1392 | extracted |
| sleep_gate_s1 | <= 0.4 | V | 0.0001128 | 0.0004308 | 9.834e-05 | 5.634e-05 | 0.0004108 | extracted |
| sleep_gate_s2 | <= 0.4 | V | 0.0003246 | 0.000111 | 8.152e-05 | 0.0004576 | 0.0002927 | extracted |
| sleep_input_high | <= 1.98 | V | 0.4976 | 0.4895 | 0.4956 | 0.4929 | 0.4515 | extracted |
| sleep_input_low | >= -0.3 | V | 0.02453 | 0.0205 | 0.02577 | 0.03043 | 0.02656 | extracted |
| wake_time | <= 3 | us | 1.487 | 1.752 | 1.698 | 1.37 | 1.496 | extracted |
| recovery_after_wake | <= 10 | mV | 0.03712 (wake=1) | 0.4823 (wake=1) | 0.1775 (wake=1) | 0.08658 (wake=1) | 0.1519 (wake=1) | extracted |
| input_high_after_wake | <= 1.98 | V | 0.807 (wake=1) | 0.8034 (wake=1) | 0.75 (wake=1) | 0.7805 (wake=1) | 0.7544 (wake=1) | extracted |
| input_low_after_wake | >= -0.3 | V | 0.0143 (wake=1) | 0.00289 (wake=1) | 0.04566 (wake=1) | 0.07743 (wake=1) | 0.04627 (wake=1) | extracted |
| average_power | <= 10 | uW | 8.397 |  |  |  |  | extracted |
| startup_gate_s1 | <= 0.4 | V | 0.07333 (supply_order=0), 0.08781 (supply_order=1) | 0.08443 (supply_order=0), 0.09859 (supply_order=1) | 0.07115 (supply_order=0), 0.08011 (supply_order=1) | 0.06043 (supply_order=0), 0.07122 (supply_order=1) | 0.07207 (supply_order=0), 0.08002 (supply_order=1) | extracted |
| startup_gate_s2 | <= 0.4 | V | 0.1003 (supply_order=0), 0.2022 (supply_order=1) | 0.1164 (supply_order=0), 0.211 (supply_order=1) | 0.09612 (supply_order=0), 0.1854 (supply_order=1) | 0.0813 (supply_order=0), 0.1841 (supply_order=1) | 0.09686 (supply_order=0), 0.1852 (supply_order=1) | extracted |
| startup_input_high | <= 1.98 | V | 0.7502 (supply_order=0), 0.7505 (supply_order=1) | 0.7595 (supply_order=0), 0.7601 (supply_order=1) | 0.6873 (supply_order=0), 0.6876 (supply_order=1) | 0.7229 (supply_order=0), 0.7251 (supply_order=1) | 0.7026 (supply_order=0), 0.7035 (supply_order=1) | extracted |
| startup_input_low | >= -0.3 | V | -0.0007196 (supply_order=0), -6.31e-19 (supply_order=1) | -0.0008561 (supply_order=0), 7.497e-20 (supply_order=1) | -0.000639 (supply_order=0), -4.62e-18 (supply_order=1) | -0.0005597 (supply_order=0), -1.757e-17 (supply_order=1) | -0.0005987 (supply_order=0), -6.481e-19 (supply_order=1) | extracted |
| dac_monotonic | >= 1 | flag | 1 | 1 | 1 | 1 | 1 | extracted |
| dac_output_capacitance | <= 300 | fF | 33.01 | 32.19 | 33.48 | 35.04 | 33.97 | extracted |
| dac_vcm_load | <= 1 | nA | 0 | 0 | 0 | 0 | 0 | extracted |
| dac_settling | <= 2 | us | 1.231 | 1.011 | 1.186 | 1.078 | 1.137 | extracted |
| bias_loop_phase_margin | >= 45 | deg | 80.89 | 82.26 | 83.14 | 80.69 | 80.51 | extracted |
| bias_boost_phase_margin | >= 45 | deg | 68.87 | 72.13 | 68.91 | 67.87 | 64.44 | extracted |
| model_noise | <= 10 | % | 5.548 | 5.212 | 4.479 | 4.282 | 6.417 | model, from blocks: extracted |
| cal_vcm_shift | <= 1 (stretch) | mV | 0.4762 | 0.2629 | 0.4407 | 0.7395 | 0.5376 | extracted |
| precharge_droop | reported | mV | 253.7 | 263.3 | 251.9 | 264.8 | 256.9 | extracted |
| precharge_step | reported | pC | 0.5492 | 0.6509 | 0.5531 | 0.6105 | 1.139 | extracted |
<!-- /results -->

In that run every binding row and every project row is met at every corner with all six leaves
extracted, and so are both stretch rows: the bandwidth is at least 14.4 MHz (ss_hot) and the
noise at most 7.5 pA/rtHz (ff_hot), 7.7 pA/rtHz at ff with 1.71 V. The model's bandwidth agrees
with the channel's ac testbench within 5.0 % (ff_hot) and its noise at 8 MHz with the noise
testbench within 6.4 % (ss_hot_low), and its echo records place the fat-muscle boundary within
0.012 mm. The routed calibration logic keeps 27.5 ns of setup and 0.15 ns of hold slack with no
violation. Asleep, the channel draws 0.12 uA at tt and at most 1.60 uA (ff_hot), it wakes within
1.75 us (ss_cold), the first frame after waking recovers within 0.48 mV (ss_cold), and the analog
part averages 8.4 uW at 200 frames a second. Every planted fault is caught, and the verdict is
SIGNOFF PASS. signoff/pending holds only the parts of the later work that are not built yet: the
channel macro and the reference distribution of the seven-channel array. The plot below is the
echo testbench's record at tt from the same run (doc/echo_tt.png, written by
scripts/plot_echo.py): the calibration ends at 4.45 us, and the lower panel is the echo frame
less the reference frame. doc/datasheet.rst has the curves of this run.

![echo record at tt](doc/echo_tt.png)

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. It runs the
testbenches at every corner and mismatch sample and holds each figure to the specification
(signoff/cicrx.limits.toml, included by signoff/cicrx.toml). Each drawn leaf has a configuration
of its own (signoff/tia.toml, trsw.toml, comp.toml, idac.toml, bias.toml and lsdyn.toml), which
requires zero DRC errors, an LVS match and a row on the extracted cell alone. signoff/channel.toml
does the same for the macro and cicrx_open, checks the macro's LEF, holds its area to 0.12 mm^2
and includes the channel's corners (signoff/channel.limits.toml). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in
signoff/pending, and SIGNOFF FAIL means that something else failed.

## Use

On a fresh machine with the design tools (ngspice 45 with d_cosim, Icarus Verilog, signoff and
the SKY130 PDK under $PDK_ROOT), two commands do all set-up themselves:

| Command | What it does |
|---|---|
| `make echo` | builds the logic, runs one calibration and an echo frame at the typical corner, and writes build/echo_tt.png |
| `make test` | runs the logic's self-checking testbench and reset test, and the tests of the model, the flow's report reader and the measurement scripts |
| `make layout` | builds the GDS of every drawn leaf, the channel macro with its LEF and cicrx_open in build/layout from their Magic scripts |
| `bash flow/run.sh` | takes rtl/cal_sar.sv through the stock OpenROAD flow on sky130hd at the slow and fast corners, in build/flow, and prints the slack of each corner and the logic's leakage and power at 10 MHz |

`make signoff` runs `signoff run` on every configuration in signoff/, and `bash .ci/run` does what
CI does. Three longer runs stay outside CI and write their tables, misses too, into doc/verification.rst: `make crossings`
(each block's testbenches at the crossings of the ranges), `make mismatch` (calibration and
comparator mismatch at ss_cold and ff_hot) and `make model-records` (the model's calibration
residual over 1000 offset draws and its echo records at tt). `make datasheet-plots` draws the
datasheet's curves from the records of the last sign-off run.

## Layout

The channel macro is drawn by layout/cicrx.tcl, which places the six leaves from their GDS and
draws every top-level net as straps and vias at the coordinates it states, on metal3 and metal4
between the cells and under the rails and on metal5 over them. Magic writes its LEF
(build/layout/cicrx.lef). vdd and vss are 24 um wide, so that a row of seven macros fed at both
ends drops at most 2 mV on each rail at the middle channel (the design notes give the
calculation). `make layout` rebuilds both macros whenever a leaf's GDS changes.

![channel macro](doc/cicrx_layout.png)

Each leaf is a Magic Tcl script in layout/ that places the kit's device generators and draws every
wire; the procedures the scripts share are in layout/common.tcl. The matching of each cell:

| Cell | Matching |
|---|---|
| tia | input pair common-centroid (a b b a) with dummies, mirror load interdigitated in the same pattern, Rf in four equal segments with a dummy at each end, every MIM's bottom plate on the low-impedance side |
| trsw | 5 V devices multi-finger in guard rings, wide metal on the signal path |
| comp | input pair common-centroid with dummies, latch and reset devices mirrored about the pair's axis, both input RC filters alike |
| idac | unit sources in a 9 x 9 common-centroid array in a ring of dummies, every binary weight point-symmetric about the centre, cascodes and steering switches outside; the sink's NMOS units in an array of their own |
| bias | vcm divider in nine equal segments between dummies, replica pair common-centroid, the 20 pF filter and 5 pF reservoir as arrays of 25 um MIM units, power-down switches and inverters beside the boosts |
| lsdyn | cells A and B drawn alike, 5 V devices in guard rings with their vdd5 wells apart from the 1.8 V wells, delay chain of res_high_po_0p35 into gate capacitors |

`make layout-plots` writes the pictures below from the built GDS with scripts/plot_layout.py.

![tia layout](doc/tia_layout.png) ![trsw layout](doc/trsw_layout.png) ![comp layout](doc/comp_layout.png)
![idac layout](doc/idac_layout.png) ![bias layout](doc/bias_layout.png) ![lsdyn layout](doc/lsdyn_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the channel |
| layout/ | Magic scripts of the drawn cells |
| rtl/ | calibration logic |
| flow/ | OpenROAD flow script, constraints and report reader of the calibration logic |
| model/ | Python model of the channel, its block simulations and echo records |
| benches/ | ngspice testbenches, and the scripts that take figures from their records |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | tests of the scripts and the logic, and planted faults |
| doc/ | datasheet, verification, design review, design notes and plots |
| scripts/ | plot and table generators |
