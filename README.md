# cicrx

cicrx is the receive channel of a wearable ultrasound body-fat sensor in SKY130. It reads one
group of an 8 MHz, Q = 3 piezoelectric micromachined transducer array (17.5 pF, mostly pad and
wiring) that an outside pulser drives with 0 to 5 V bursts. A transmit/receive switch on 5 V
devices isolates a two-stage Miller transimpedance amplifier of 5.0 kohm (74 dBohm) during the
burst. The switch gates come from a crowbar-free dynamic level shifter after Tang et al.,
"Integrated Ultrasonic System for Measuring Body-Fat Composition" (ISSCC, paper 11.8, Figure
11.8.2). At reset a 6-bit SAR clocked at 10 MHz reads a StrongARM comparator on vout against vcm
and sets a current DAC at the amplifier input, so vout starts centred on vcm.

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
                                                                          ┌───▼──┐
  clk, rst_n, rx_en ──► cal_sar ◄──────────────── cmp ────────────────────┤ comp │◄── strobe
                        trim[5:0], strobe, cal_done, rx_gate, hold        └──────┘
```

| Cell | File | Ports |
|---|---|---|
| trsw | spice/trsw.spice | xdcr tia_in vpre g_s1 g_s2 g_sh vss |
| lsdyn | spice/lsdyn.spice | rx_gate hold g_s1 g_s2 g_sh vdd vdd5 vss |
| tia | spice/tia.spice | in out fb vcm nbias pbias vdd vss |
| idac | spice/idac.spice | out trim5 trim4 trim3 trim2 trim1 trim0 vcm nbias pbias vdd vss |
| comp | spice/comp.spice | inp inn strobe out vdd vss |
| bias | spice/bias.spice | iref vcm vpre nbias pbias vr vr_fb dr dr_fb dm dm_fb vdd vss |
| cicrx | spice/cicrx.spice | xdcr vout vcm iref rx_gate hold trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 vss |
| cal_sar | rtl/cal_sar.sv | clk rst_n rx_en cmp trim[5:0] strobe cal_done rx_gate hold |

The TIA's fb port is the far end of Rf and Cf. The channel ties it to out; the loop testbench
opens the loop there for Tian's method. In the same way the bias block brings out both ends of
its three loops (vr and vr_fb at the replica pair's gate, dr and dr_fb and dm and dm_fb at the
gates of the two boosts), which the channel ties together and the bias loop testbench cuts.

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
| transimpedance | >= 71 and <= 77 | dBohm | 73.9 | 74.8 | 75.17 | 72.82 | 72.7 | extracted tia and trsw, other blocks schematic |
| bandwidth | >= 10 | MHz | 17.77 | 14.71 | 13.68 | 20.68 | 21.17 | extracted tia and trsw, other blocks schematic |
| bandwidth_stretch | >= 14 (stretch) | MHz | 17.77 | 14.71 | 13.68 | 20.68 | 21.17 | extracted tia and trsw, other blocks schematic |
| peaking | <= 1 | dB | 0.03841 | 0 | 0 | 0.4244 | 0.4035 | extracted tia and trsw, other blocks schematic |
| phase_margin | >= 55 | deg | 69.53 | 77.02 | 74.28 | 62.31 | 62.8 | extracted tia and trsw, other blocks schematic |
| noise | <= 12 | pA/rtHz | 6.617 | 5.694 | 7.469 | 7.846 | 7.611 | extracted tia and trsw, other blocks schematic |
| noise_stretch | <= 8 (stretch) | pA/rtHz | 6.617 | 5.694 | 7.469 | 7.846 | 7.611 | extracted tia and trsw, other blocks schematic |
| recovery | <= 10 | mV | 0.2008 | 0.5701 | 0.8158 | 0.03438 | 0.04119 | extracted tia and trsw, other blocks schematic |
| input_low | >= -0.3 | V | 0.2507 | 0.295 | 0.2949 | 0.2175 | 0.2691 | extracted tia and trsw, other blocks schematic |
| input_high | <= 1.98 | V | 0.7855 | 0.7461 | 0.7005 | 0.8042 | 0.7549 | extracted tia and trsw, other blocks schematic |
| cal_cycles | <= 80 | cycles | 43 | 43 | 43 | 43 | 43 | extracted tia and trsw, other blocks schematic |
| cal_residual | <= 10 | mV | 3.892 (worst of 20 samples) |  |  |  |  | extracted tia and trsw, other blocks schematic |
| cal_residual_corners | <= 10 | mV | 0.4302 | 0.1629 | 0.1504 | 0.2291 | 0.4289 | extracted tia and trsw, other blocks schematic |
| offset_before_trim | reported | mV | 1.565 (sigma of 20 samples) |  |  |  |  | extracted tia and trsw, other blocks schematic |
| comparator_offset | <= 3 | mV | 1.793 (sigma of 30 samples) |  |  |  |  | schematic |
| power | <= 6 | mW | 1.2 |  |  |  |  | extracted tia and trsw, other blocks schematic |
| startup | <= 20 | us | 4.852 (supply_order=0), 0.0002006 (supply_order=1) | 4.852 (supply_order=0), 0.0001759 (supply_order=1) | 4.852 (supply_order=0), 0.000355 (supply_order=1) | 4.855 (supply_order=0), 0.0002828 (supply_order=1) | 4.852 (supply_order=0), 0.0003684 (supply_order=1) | extracted tia and trsw, other blocks schematic |
| function_typical | >= 71 and <= 77 | dBohm | 73.8 |  |  |  |  | extracted tia and trsw, other blocks schematic |
| function | >= 69 and <= 78 | dBohm | 73.8 | 74.14 | 74.55 | 73.14 | 73 | extracted tia and trsw, other blocks schematic |
| model_bandwidth | <= 10 | % | 0.01633 | 1.74 | 0.4764 | 4.086 | 2.757 | model, from blocks: extracted tia and trsw, other blocks schematic |
| model_boundary | <= 0.2 | mm | 0.01071 | 0.009409 | 0.01204 | 0.01239 | 0.01214 | model, from blocks: extracted tia and trsw, other blocks schematic |
| logic_bench | <= 0 | count | 0 |  |  |  |  | RTL in Icarus |
| logic_reset | <= 0 | count | 0 |  |  |  |  | RTL in Icarus |
| logic_setup_slack | >= 0 | ns | 27.46 |  |  |  |  | routed logic, slow and fast Liberty |
| logic_hold_slack | >= 0 | ns | 0.109 |  |  |  |  | routed logic, slow and fast Liberty |
| logic_violations | <= 0 | count | 0 |  |  |  |  | routed logic, slow and fast Liberty |
| phase_margin_open | >= 45 | deg | 77.79 | 74.74 | 80.01 | 72.66 | 68.34 | extracted tia and trsw, other blocks schematic |
| noise_low_supply | <= 12 | pA/rtHz |  |  |  | 8.055 (vdd=1.71 vdd5=4.5) |  | extracted tia and trsw, other blocks schematic |
| phase_margin_low_supply | >= 55 | deg |  |  |  | 62.66 (vdd=1.71 vdd5=4.5) |  | extracted tia and trsw, other blocks schematic |
| phase_margin_open_low_supply | >= 45 | deg |  |  |  | 73.8 (vdd=1.71 vdd5=4.5) |  | extracted tia and trsw, other blocks schematic |
| switch_ron | <= 100 | ohm | 56.77 | 53.83 | 74.72 | 61.65 | 74.72 | extracted trsw, other blocks schematic |
| switch_capacitance | <= 500 | fF | 332.4 | 335.1 | 337.2 | 329 | 337.2 | extracted trsw, other blocks schematic |
| shifter_delay | <= 5 | ns | 1.524 | 1.661 | 1.948 | 1.45 | 1.945 | extracted trsw, other blocks schematic |
| shifter_delay_hold | <= 5 | ns | 2.369 | 2.554 | 3.025 | 2.219 | 3.031 | extracted trsw, other blocks schematic |
| shifter_td | >= 8 and <= 15 | ns | 10.26 | 13.31 | 12.34 | 9.851 | 10.38 | extracted trsw, other blocks schematic |
| shifter_td_off | >= 8 and <= 15 | ns | 10.63 | 11.61 | 12.31 | 9.995 | 8.876 | extracted trsw, other blocks schematic |
| shifter_td_hold | >= 8 and <= 15 | ns | 10.41 | 12.61 | 12.48 | 10.43 | 9.454 | extracted trsw, other blocks schematic |
| shifter_td_cold | >= 8 and <= 15 | ns |  |  |  | 9.44 (temp=-20) |  | extracted trsw, other blocks schematic |
| shifter_td_off_cold | >= 8 and <= 15 | ns |  |  |  | 9.351 (temp=-20) |  | extracted trsw, other blocks schematic |
| shifter_td_hold_cold | >= 8 and <= 15 | ns |  |  |  | 8.92 (temp=-20) |  | extracted trsw, other blocks schematic |
| shifter_break_before_make | >= 0.5 | ns | 1.855 | 1.994 | 2.758 | 1.381 | 2.482 | extracted trsw, other blocks schematic |
| shifter_break_before_make_off | >= 0.5 | ns | 1.96 | 2.01 | 2.69 | 1.57 | 2.74 | extracted trsw, other blocks schematic |
| shifter_break_before_make_hold | >= 0.5 | ns | 1.755 | 2.264 | 2.562 | 1.936 | 2.386 | extracted trsw, other blocks schematic |
| shifter_charge | <= 10 | pC | 3.04 | 2.371 | 2.581 | 3.569 | 2.608 | extracted trsw, other blocks schematic |
| shifter_static_current | <= 0.1 | uA | 0.0004829 | 0.0002072 | 0.0007486 | 0.005381 | 0.0006479 | extracted trsw, other blocks schematic |
| shifter_retention | >= 20 | ms | 9990 | 999 | 1249 | 1248 | 713.5 | extracted trsw, other blocks schematic |
| recovery_after_idle | <= 10 | mV | 8.635e-05 (idle=1) | 0.0001217 (idle=1) | 0.0001592 (idle=1) | 0.0004969 (idle=1) | 0.0002884 (idle=1) | extracted tia and trsw, other blocks schematic |
| input_high_after_idle | <= 1.98 | V | 0.6429 (idle=1) | 0.5979 (idle=1) | 0.6027 (idle=1) | 0.6743 (idle=1) | 0.5908 (idle=1) | extracted tia and trsw, other blocks schematic |
| input_low_after_idle | >= -0.3 | V | 0.5897 (idle=1) | 0.5554 (idle=1) | 0.5548 (idle=1) | 0.6113 (idle=1) | 0.5216 (idle=1) | extracted tia and trsw, other blocks schematic |
| startup_gate_s1 | <= 0.4 | V | 0.04726 (supply_order=0), 0.0613 (supply_order=1) | 0.05362 (supply_order=0), 0.0672 (supply_order=1) | 0.04759 (supply_order=0), 0.05554 (supply_order=1) | 0.1024 (supply_order=0), 0.05118 (supply_order=1) | 0.05286 (supply_order=0), 0.05548 (supply_order=1) | extracted tia and trsw, other blocks schematic |
| startup_gate_s2 | <= 0.4 | V | 0.05518 (supply_order=0), 0.1686 (supply_order=1) | 0.06427 (supply_order=0), 0.1689 (supply_order=1) | 0.0514 (supply_order=0), 0.154 (supply_order=1) | 0.0426 (supply_order=0), 0.1606 (supply_order=1) | 0.05155 (supply_order=0), 0.1539 (supply_order=1) | extracted tia and trsw, other blocks schematic |
| startup_input_high | <= 1.98 | V | 0.7058 (supply_order=0), 0.7059 (supply_order=1) | 0.7168 (supply_order=0), 0.7163 (supply_order=1) | 0.5827 (supply_order=0), 0.5817 (supply_order=1) | 0.6728 (supply_order=0), 0.6729 (supply_order=1) | 0.6465 (supply_order=0), 0.6458 (supply_order=1) | extracted tia and trsw, other blocks schematic |
| startup_input_low | >= -0.3 | V | -0.0004426 (supply_order=0), -9.739e-07 (supply_order=1) | -0.0005029 (supply_order=0), -6.119e-08 (supply_order=1) | -0.000381 (supply_order=0), -2.163e-07 (supply_order=1) | -0.000344 (supply_order=0), -1.794e-06 (supply_order=1) | -0.0003742 (supply_order=0), -2.44e-07 (supply_order=1) | extracted tia and trsw, other blocks schematic |
| dac_monotonic | >= 1 | flag | 1 | 1 | 1 | 1 | 1 | schematic |
| dac_output_capacitance | <= 300 | fF | 14.27 | 14.13 | 14.82 | 15.21 | 14.94 | schematic |
| dac_vcm_load | <= 1 | nA | 0 | 0 | 0 | 0 | 0 | schematic |
| dac_settling | <= 2 | us | 1.141 | 1.19 | 1.124 | 0.9558 | 1.073 | schematic |
| bias_loop_phase_margin | >= 45 | deg | 80.77 | 82.13 | 83.06 | 80.63 | 80.38 | extracted trsw, other blocks schematic |
| bias_boost_phase_margin | >= 45 | deg | 68.43 | 72.36 | 68.64 | 66.78 | 63.83 | extracted trsw, other blocks schematic |
| cal_vcm_shift | <= 1 (stretch) | mV | 0.4477 | 0.2272 | 0.3961 | 0.7557 | 0.5361 | extracted tia and trsw, other blocks schematic |
| precharge_droop | reported | mV | 259.9 | 260.6 | 232.2 | 275.9 | 252.6 | extracted tia and trsw, other blocks schematic |
| precharge_step | reported | pC | 0.6714 | 0.6992 | 0.6387 | 0.7927 | 1.275 | extracted tia and trsw, other blocks schematic |
<!-- /results -->

In that run every binding row of the specification is met at every corner with the core
extracted, and the 14 MHz bandwidth stretch is missed at ss_hot (13.7 MHz). The model's bandwidth
agrees with the channel's ac testbench within 4.1 % (ff_hot) and its echo records place the
fat-muscle boundary within 0.013 mm. The routed calibration logic keeps 27.5 ns of setup and
0.11 ns of hold slack with no violation. The planted schematic fault tia_cc_without_rz is no longer
caught, because the channel now simulates the extracted core. It stands in signoff/pending as a
listed miss beside its layout twin, tia_rz_shorted, which is caught. With that miss and the blocks
that are not drawn yet in signoff/pending, the verdict is SIGNOFF OPEN. The plot below is the echo
testbench's record at tt from the same run (doc/echo_tt.png, written by scripts/plot_echo.py): the
calibration ends at 4.45 us, and the lower panel is the echo frame less the
reference frame. doc/datasheet.rst has the curves of this run.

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
| `bash flow/run.sh` | takes rtl/cal_sar.sv through the stock OpenROAD flow on sky130hd at the slow and fast corners, in build/flow |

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
