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
| cal_sar | rtl/cal_sar.sv | clk rst_n rx_en sleep cmp trim[5:0] strobe cal_done rx_gate hold pd |

The TIA's fb port is the far end of Rf and Cf. The channel ties it to out; the loop testbench
opens the loop there for Tian's method. In the same way the bias block brings out both ends of
its three loops (vr and vr_fb at the replica pair's gate, dr and dr_fb and dm and dm_fb at the
gates of the two boosts), which the channel ties together and the bias loop testbench cuts.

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
| peaking | <= 1 | dB | 0.03056 | 0 | 0 | 0.4128 | 0.3732 | extracted |
| phase_margin | >= 55 | deg | 71.06 | 78.93 | 75.78 | 63.32 | 64.19 | extracted |
| noise | <= 12 | pA/rtHz | 6.2 | 5.32 | 6.982 | 7.413 | 7.138 | extracted |
| noise_stretch | <= 8 (stretch) | pA/rtHz | 6.2 | 5.32 | 6.982 | 7.413 | 7.138 | extracted |
| recovery | <= 10 | mV | 0.165 | 0.5089 | 0.655 | 0.03141 | 0.04422 | extracted |
| input_low | >= -0.3 | V | 0.2422 | 0.276 | 0.3007 | 0.2213 | 0.2707 | extracted |
| input_high | <= 1.98 | V | 0.7717 | 0.7458 | 0.6976 | 0.7839 | 0.7447 | extracted |
| cal_cycles | <= 80 | cycles | 43 | 43 | 43 | 43 | 43 | extracted |
| cal_residual | <= 10 | mV | 5.203 (worst of 20 samples) |  |  |  |  | extracted |
| cal_residual_corners | <= 10 | mV | 0.0235 | 0.418 | 0.2079 | 0.4984 | 0.3237 | extracted |
| offset_before_trim | reported | mV | 1.858 (sigma of 20 samples) |  |  |  |  | extracted |
| comparator_offset | <= 3 | mV | 1.958 (sigma of 30 samples) |  |  |  |  | extracted |
| power | <= 6 | mW | 1.339 |  |  |  |  | extracted |
| startup | <= 20 | us | 4.852 (supply_order=0), 0.0001742 (supply_order=1) | 4.852 (supply_order=0), 0.000329 (supply_order=1) | 4.852 (supply_order=0), 0.0002202 (supply_order=1) | 4.855 (supply_order=0), 0.0001802 (supply_order=1) | 4.852 (supply_order=0), 0.0002099 (supply_order=1) | extracted |
| function_typical | >= 71 and <= 77 | dBohm | 73.81 |  |  |  |  | extracted |
| function | >= 69 and <= 78 | dBohm | 73.81 | 74.21 | 74.63 | 73.12 | 72.96 | extracted |
| model_bandwidth | <= 10 | % | 0.4874 | 1.345 | 0.03207 | 4.983 | 3.536 | model, from blocks: extracted |
| model_boundary | <= 0.2 | mm | 0.009971 | 0.008766 | 0.01113 | 0.01148 | 0.01128 | model, from blocks: extracted |
| logic_bench | <= 0 | count | 0 |  |  |  |  | RTL in Icarus |
| logic_reset | <= 0 | count | 0 |  |  |  |  | RTL in Icarus |
| logic_setup_slack | >= 0 | ns | 27.5 |  |  |  |  | routed logic, slow and fast Liberty |
| logic_hold_slack | >= 0 | ns | 0.147 |  |  |  |  | routed logic, slow and fast Liberty |
| logic_violations | <= 0 | count | 0 |  |  |  |  | routed logic, slow and fast Liberty |
| phase_margin_open | >= 45 | deg | 74.45 | 68.1 | 75.97 | 71.96 | 67.29 | extracted |
| noise_low_supply | <= 12 | pA/rtHz |  |  |  | 7.692 (vdd=1.71 vdd5=4.5) |  | extracted |
| phase_margin_low_supply | >= 55 | deg |  |  |  | 63.24 (vdd=1.71 vdd5=4.5) |  | extracted |
| phase_margin_open_low_supply | >= 45 | deg |  |  |  | 73.88 (vdd=1.71 vdd5=4.5) |  | extracted |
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
| recovery_after_idle | <= 10 | mV | 0.0001049 (idle=1) | 0.0002184 (idle=1) | 0.0001074 (idle=1) | 0.0003946 (idle=1) | 0.000813 (idle=1) | extracted |
| input_high_after_idle | <= 1.98 | V | 0.6333 (idle=1) | 0.5964 (idle=1) | 0.5973 (idle=1) | 0.663 (idle=1) | 0.5909 (idle=1) | extracted |
| input_low_after_idle | >= -0.3 | V | 0.5892 (idle=1) | 0.5553 (idle=1) | 0.5544 (idle=1) | 0.6113 (idle=1) | 0.5227 (idle=1) | extracted |
| sleep_current | <= 1 | uA | 0.1182 |  |  |  |  | extracted |
| sleep_current_corners | <= 10 | uA | 0.1182 | 0.1044 | 0.1484 | 1.571 | 0.1392 | extracted |
| sleep_gate_s1 | <= 0.4 | V | 0.000322 | 0.0003323 | 0.0001316 | 0.001083 | 0.0007187 | extracted |
| sleep_gate_s2 | <= 0.4 | V | 0.0002203 | 0.0001171 | 9.347e-05 | 0.001312 | 0.0002194 | extracted |
| sleep_input_high | <= 1.98 | V | 0.5281 | 0.5137 | 0.523 | 0.5402 | 0.4892 | extracted |
| sleep_input_low | >= -0.3 | V | 0.02521 | 0.02066 | 0.0268 | 0.03168 | 0.02741 | extracted |
| wake_time | <= 3 | us | 2.185 | 2.638 | 2.725 | 1.763 | 1.671 | extracted |
| recovery_after_wake | <= 10 | mV | 2.955 (wake=1) | 6.955 (wake=1) | 8.146 (wake=1) | 0.8369 (wake=1) | 0.3901 (wake=1) | extracted |
| input_high_after_wake | <= 1.98 | V | 0.7442 (wake=1) | 0.7417 (wake=1) | 0.6658 (wake=1) | 0.716 (wake=1) | 0.6946 (wake=1) | extracted |
| input_low_after_wake | >= -0.3 | V | 0.01381 (wake=1) | 0.002452 (wake=1) | 0.04521 (wake=1) | 0.07695 (wake=1) | 0.04582 (wake=1) | extracted |
| average_power | <= 10 | uW | 8.278 |  |  |  |  | extracted |
| startup_gate_s1 | <= 0.4 | V | 0.07333 (supply_order=0), 0.0878 (supply_order=1) | 0.08443 (supply_order=0), 0.09835 (supply_order=1) | 0.07115 (supply_order=0), 0.08015 (supply_order=1) | 0.06043 (supply_order=0), 0.07135 (supply_order=1) | 0.07207 (supply_order=0), 0.08004 (supply_order=1) | extracted |
| startup_gate_s2 | <= 0.4 | V | 0.1003 (supply_order=0), 0.2023 (supply_order=1) | 0.1164 (supply_order=0), 0.2108 (supply_order=1) | 0.09612 (supply_order=0), 0.1855 (supply_order=1) | 0.0813 (supply_order=0), 0.1843 (supply_order=1) | 0.09686 (supply_order=0), 0.1853 (supply_order=1) | extracted |
| startup_input_high | <= 1.98 | V | 0.6736 (supply_order=0), 0.6744 (supply_order=1) | 0.678 (supply_order=0), 0.6775 (supply_order=1) | 0.5963 (supply_order=0), 0.5961 (supply_order=1) | 0.6463 (supply_order=0), 0.6462 (supply_order=1) | 0.633 (supply_order=0), 0.6322 (supply_order=1) | extracted |
| startup_input_low | >= -0.3 | V | -0.0007196 (supply_order=0), -1.438e-19 (supply_order=1) | -0.0008561 (supply_order=0), -1.75e-18 (supply_order=1) | -0.000639 (supply_order=0), -1.54e-18 (supply_order=1) | -0.0005597 (supply_order=0), -1.757e-17 (supply_order=1) | -0.0005987 (supply_order=0), 2.334e-18 (supply_order=1) | extracted |
| dac_monotonic | >= 1 | flag | 1 | 1 | 1 | 1 | 1 | extracted |
| dac_output_capacitance | <= 300 | fF | 33.01 | 32.19 | 33.48 | 35.04 | 33.97 | extracted |
| dac_vcm_load | <= 1 | nA | 0 | 0 | 0 | 0 | 0 | extracted |
| dac_settling | <= 2 | us | 1.238 | 1.01 | 1.196 | 1.072 | 1.136 | extracted |
| bias_loop_phase_margin | >= 45 | deg | 81 | 82.34 | 83.23 | 80.84 | 80.65 | extracted |
| bias_boost_phase_margin | >= 45 | deg | 68.89 | 72.15 | 68.93 | 67.87 | 64.47 | extracted |
| model_noise | <= 10 | % | 4.012 | 3.549 | 2.614 | 2.912 | 5.039 | model, from blocks: extracted |
| cal_vcm_shift | <= 1 (stretch) | mV | 0.4607 | 0.2362 | 0.3998 | 0.7697 | 0.5525 | extracted |
| precharge_droop | reported | mV | 253.9 | 263.5 | 252 | 265 | 257.1 | extracted |
| precharge_step | reported | pC | 0.5496 | 0.6513 | 0.5525 | 0.6114 | 1.141 | extracted |
<!-- /results -->

In that run every binding row and every project row is met at every corner with all six leaves
extracted, and so are both stretch rows: the bandwidth is at least 14.4 MHz (ss_hot) and the
noise at most 7.4 pA/rtHz (ff_hot), 7.7 pA/rtHz at ff with 1.71 V. The model's bandwidth agrees
with the channel's ac testbench within 5.0 % (ff_hot) and its noise at 8 MHz with the noise
testbench within 5.0 % (ss_hot_low), and its echo records place the fat-muscle boundary within
0.012 mm. The routed calibration logic keeps 27.5 ns of setup and 0.15 ns of hold slack with no
violation. Asleep, the channel draws 0.12 uA at tt and at most 1.57 uA (ff_hot), it wakes within
2.73 us (ss_hot), the first frame after waking recovers within 8.2 mV (ss_hot), and the analog
part averages 8.3 uW at 200 frames a second. Every planted fault is caught, and the verdict is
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
requires zero DRC errors, an LVS match and a row on the extracted cell alone. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in
signoff/pending, and SIGNOFF FAIL means that something else failed.

## Use

On a fresh machine with the design tools (ngspice 45 with d_cosim, Icarus Verilog, signoff and
the SKY130 PDK under $PDK_ROOT), two commands do all set-up themselves:

| Command | What it does |
|---|---|
| `make echo` | builds the logic, runs one calibration and an echo frame at the typical corner, and writes build/echo_tt.png |
| `make test` | runs the logic's self-checking testbench and reset test, and the tests of the model, the flow's report reader and the measurement scripts |
| `make layout` | builds the GDS of every drawn leaf in build/layout from its Magic script |
| `bash flow/run.sh` | takes rtl/cal_sar.sv through the stock OpenROAD flow on sky130hd at the slow and fast corners, in build/flow, and prints the slack of each corner and the logic's leakage and power at 10 MHz |

`make signoff` runs `signoff run` on every configuration in signoff/, and `bash .ci/run` does what
CI does. Three longer runs stay outside CI and write their tables, misses too, into doc/verification.rst: `make crossings`
(each block's testbenches at the crossings of the ranges), `make mismatch` (calibration and
comparator mismatch at ss_cold and ff_hot) and `make model-records` (the model's calibration
residual over 1000 offset draws and its echo records at tt). `make datasheet-plots` draws the
datasheet's curves from the records of the last sign-off run.

## Layout

Each leaf is a Magic Tcl script in layout/ that places the kit's device generators and draws every
wire; the procedures the scripts share are in layout/common.tcl. The matching of each cell:

| Cell | Matching |
|---|---|
| tia | input pair common-centroid (a b b a) with dummies, mirror load interdigitated in the same pattern, Rf in four equal segments with a dummy at each end, every MIM's bottom plate on the low-impedance side |
| trsw | 5 V devices multi-finger in guard rings, wide metal on the signal path |
| comp | input pair common-centroid with dummies, latch and reset devices mirrored about the pair's axis, both input RC filters alike |
| idac | unit sources in a 9 x 9 common-centroid array in a ring of dummies, every binary weight point-symmetric about the centre, cascodes and steering switches outside; the sink's NMOS units in an array of their own |
| bias | vcm divider in nine equal segments between dummies, replica pair common-centroid, the 20 pF filter and 5 pF reservoir as arrays of 25 um MIM units |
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
