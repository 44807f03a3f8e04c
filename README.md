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
synthesisable SystemVerilog, simulated with the circuit through ngspice's d_cosim and Icarus.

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
| bias | spice/bias.spice | iref vcm vpre nbias pbias vdd vss |
| cicrx | spice/cicrx.spice | xdcr vout vcm iref rx_gate hold trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 vss |
| cal_sar | rtl/cal_sar.sv | clk rst_n rx_en cmp trim[5:0] strobe cal_done rx_gate hold |

The TIA's fb port is the far end of Rf and Cf. The channel ties it to out; the loop testbench
opens the loop there for Tian's method.

## Results

Every figure below is from one run of `signoff run signoff/cicrx.toml` on the sources of the
commit that carries this table. The TIA core (tia, with Rf, Cf and Cc) and the switch (trsw) are
drawn, so every testbench that contains them simulates their netlists as Magic extracts them from
the GDS built by `make layout` (capacitance only). The level shifter, trim DAC, comparator and
bias block are schematics with junction areas and estimated wire loads. The Source column says
which, per row. The corners are those of the specification, tt (1.8 V, 5.0 V, 27 C), ss_cold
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
| recovery | <= 10 | mV | 0.1856 | 0.6608 | 0.9516 | 0.03042 | 0.05779 | extracted tia and trsw, other blocks schematic |
| input_low | >= -0.3 | V | 0.2487 | 0.2876 | 0.2967 | 0.2216 | 0.2777 | extracted tia and trsw, other blocks schematic |
| input_high | <= 1.98 | V | 0.7854 | 0.7472 | 0.7 | 0.8056 | 0.7494 | extracted tia and trsw, other blocks schematic |
| cal_cycles | <= 80 | cycles | 43 | 43 | 43 | 43 | 43 | extracted tia and trsw, other blocks schematic |
| cal_residual | <= 10 | mV | 3.28 (worst of 20 samples) |  |  |  |  | extracted tia and trsw, other blocks schematic |
| cal_residual_corners | <= 10 | mV | 0.4302 | 0.1629 | 0.1504 | 0.229 | 0.4289 | extracted tia and trsw, other blocks schematic |
| offset_before_trim | reported | mV | 1.943 (sigma of 20 samples) |  |  |  |  | extracted tia and trsw, other blocks schematic |
| comparator_offset | <= 3 | mV | 1.793 (sigma of 30 samples) |  |  |  |  | schematic |
| power | <= 6 | mW | 1.2 |  |  |  |  | extracted tia and trsw, other blocks schematic |
| startup | <= 20 | us | 4.852 (supply_order=0), 0.0002479 (supply_order=1) | 4.852 (supply_order=0), 0.0002519 (supply_order=1) | 4.852 (supply_order=0), 0.0002076 (supply_order=1) | 4.854 (supply_order=0), 0.0002721 (supply_order=1) | 4.852 (supply_order=0), 0.0003271 (supply_order=1) | extracted tia and trsw, other blocks schematic |
| function_typical | >= 71 and <= 77 | dBohm | 73.8 |  |  |  |  | extracted tia and trsw, other blocks schematic |
| function | >= 69 and <= 78 | dBohm | 73.8 | 74.14 | 74.55 | 73.14 | 73 | extracted tia and trsw, other blocks schematic |
| model_bandwidth | <= 10 | % | not measured |  |  |  |  |  |
| model_boundary | <= 0.2 | mm | not measured |  |  |  |  |  |
| logic_bench | <= 0 | count | 0 |  |  |  |  | RTL in Icarus |
| logic_reset | <= 0 | count | 0 |  |  |  |  | RTL in Icarus |
| logic_setup_slack | >= 0 | ns | not measured |  |  |  |  |  |
| logic_hold_slack | >= 0 | ns | not measured |  |  |  |  |  |
| logic_violations | <= 0 | count | not measured |  |  |  |  |  |
| phase_margin_open | >= 45 | deg | 77.79 | 74.74 | 80.01 | 72.66 | 68.34 | extracted tia and trsw, other blocks schematic |
| noise_low_supply | <= 12 | pA/rtHz |  |  |  | 8.055 (vdd=1.71 vdd5=4.5) |  | extracted tia and trsw, other blocks schematic |
| phase_margin_low_supply | >= 55 | deg |  |  |  | 62.66 (vdd=1.71 vdd5=4.5) |  | extracted tia and trsw, other blocks schematic |
| phase_margin_open_low_supply | >= 45 | deg |  |  |  | 73.8 (vdd=1.71 vdd5=4.5) |  | extracted tia and trsw, other blocks schematic |
| switch_ron | <= 100 | ohm | 56.77 | 53.83 | 74.72 | 61.65 | 74.72 | extracted trsw, other blocks schematic |
| switch_capacitance | <= 500 | fF | 332.4 | 335.1 | 337.2 | 329 | 337.2 | extracted trsw, other blocks schematic |
| shifter_delay | <= 5 | ns | 1.501 | 1.659 | 1.942 | 1.465 | 1.942 | extracted trsw, other blocks schematic |
| shifter_delay_hold | <= 5 | ns | 2.337 | 2.538 | 3.028 | 2.241 | 3.028 | extracted trsw, other blocks schematic |
| shifter_td | >= 8 and <= 15 | ns | 10.2 | 12.01 | 14.12 | 8.819 | 14.12 | extracted trsw, other blocks schematic |
| shifter_td_off | >= 8 and <= 15 | ns | 10.11 | 12.44 | 14.28 | 8.363 | 14.28 | extracted trsw, other blocks schematic |
| shifter_td_hold | >= 8 and <= 15 | ns | 9.532 | 11.7 | 13.63 | 8.154 | 13.63 | extracted trsw, other blocks schematic |
| shifter_break_before_make | >= 0.5 | ns | 1.802 | 1.836 | 2.854 | 1.691 | 2.853 | extracted trsw, other blocks schematic |
| shifter_break_before_make_off | >= 0.5 | ns | 1.67 | 2.01 | 2.61 | 1.46 | 2.61 | extracted trsw, other blocks schematic |
| shifter_break_before_make_hold | >= 0.5 | ns | 1.711 | 1.98 | 2.486 | 1.728 | 2.486 | extracted trsw, other blocks schematic |
| shifter_charge | <= 10 | pC | 3.178 | 2.457 | 2.777 | 3.783 | 2.777 | extracted trsw, other blocks schematic |
| shifter_static_current | <= 0.1 | uA | 0.0005809 | 0.0002054 | 0.0007194 | 0.005405 | 0.0007194 | extracted trsw, other blocks schematic |
| shifter_retention | >= 20 | ms | 1665 | 525.8 | 1249 | 713.4 | 1249 | extracted trsw, other blocks schematic |
| recovery_after_idle | <= 10 | mV | 3.799e-05 (idle=1) | 0.0001371 (idle=1) | 0.0002062 (idle=1) | 0.0008795 (idle=1) | 9.559e-05 (idle=1) | extracted tia and trsw, other blocks schematic |
| input_high_after_idle | <= 1.98 | V | 0.6312 (idle=1) | 0.5964 (idle=1) | 0.6055 (idle=1) | 0.6619 (idle=1) | 0.6036 (idle=1) | extracted tia and trsw, other blocks schematic |
| input_low_after_idle | >= -0.3 | V | 0.5847 (idle=1) | 0.5539 (idle=1) | 0.558 (idle=1) | 0.5984 (idle=1) | 0.5462 (idle=1) | extracted tia and trsw, other blocks schematic |
| startup_gate_s1 | <= 0.4 | V | 0.04728 (supply_order=0), 0.06129 (supply_order=1) | 0.05362 (supply_order=0), 0.0672 (supply_order=1) | 0.04763 (supply_order=0), 0.05554 (supply_order=1) | 0.1031 (supply_order=0), 0.05118 (supply_order=1) | 0.05295 (supply_order=0), 0.05548 (supply_order=1) | extracted tia and trsw, other blocks schematic |
| startup_gate_s2 | <= 0.4 | V | 0.05518 (supply_order=0), 0.1686 (supply_order=1) | 0.06427 (supply_order=0), 0.1689 (supply_order=1) | 0.0514 (supply_order=0), 0.154 (supply_order=1) | 0.0426 (supply_order=0), 0.1606 (supply_order=1) | 0.05155 (supply_order=0), 0.1539 (supply_order=1) | extracted tia and trsw, other blocks schematic |
| startup_input_high | <= 1.98 | V | 0.7058 (supply_order=0), 0.7059 (supply_order=1) | 0.7168 (supply_order=0), 0.7163 (supply_order=1) | 0.5827 (supply_order=0), 0.5816 (supply_order=1) | 0.6728 (supply_order=0), 0.673 (supply_order=1) | 0.6465 (supply_order=0), 0.6458 (supply_order=1) | extracted tia and trsw, other blocks schematic |
| startup_input_low | >= -0.3 | V | -0.0004426 (supply_order=0), -9.739e-07 (supply_order=1) | -0.0005029 (supply_order=0), -6.119e-08 (supply_order=1) | -0.000381 (supply_order=0), -2.163e-07 (supply_order=1) | -0.000344 (supply_order=0), -1.794e-06 (supply_order=1) | -0.0003742 (supply_order=0), -2.44e-07 (supply_order=1) | extracted tia and trsw, other blocks schematic |
| dac_monotonic | >= 1 | flag | 1 | 1 | 1 | 1 | 1 | schematic |
| dac_output_capacitance | <= 300 | fF | 14.27 | 14.13 | 14.82 | 15.21 | 14.94 | schematic |
| dac_vcm_load | <= 1 | nA | 0 | 0 | 0 | 0 | 0 | schematic |
| dac_settling | <= 2 | us | 1.141 | 1.19 | 1.124 | 0.9558 | 1.073 | schematic |
| cal_vcm_shift | <= 1 (stretch) | mV | 0.448 | 0.2253 | 0.3978 | 0.7569 | 0.5384 | extracted tia and trsw, other blocks schematic |
| precharge_droop | reported | mV | 259.6 | 254.4 | 232.3 | 255.4 | 256.1 | extracted tia and trsw, other blocks schematic |
| precharge_step | reported | pC | 0.7476 | 0.7775 | 0.6093 | 1.035 | 0.8667 | extracted tia and trsw, other blocks schematic |
| bias_loop_phase_margin | >= 45 | deg | 80.77 | 82.13 | 83.06 | 80.63 | 80.38 | extracted trsw, other blocks schematic |
| bias_boost_phase_margin | >= 45 | deg | 68.43 | 72.36 | 68.64 | 66.78 | 63.83 | extracted trsw, other blocks schematic |
<!-- /results -->

In that run every binding row of the specification that has a testbench is met at every corner
with the core extracted, and the 14 MHz bandwidth stretch is missed at ss_hot (13.7 MHz). The
planted schematic fault tia_cc_without_rz is no longer caught, because the channel now simulates
the extracted core. It stands in signoff/pending as a listed miss beside its layout twin,
tia_rz_shorted, which is caught. With the open items of signoff/pending (the Python model, the
OpenROAD flow of the logic, that fault and the datasheet) the verdict is SIGNOFF OPEN. The plot
below is the echo testbench's record at tt from the same run (doc/echo_tt.png, written by
scripts/plot_echo.py): the calibration ends at 4.45 us, and the lower panel is the echo frame
less the reference frame.

![echo record at tt](doc/echo_tt.png)

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. It runs the
testbenches at every corner and mismatch sample and holds each figure to the specification
(signoff/cicrx.limits.toml, included by signoff/cicrx.toml). The drawn cells have configurations
of their own, signoff/tia.toml and signoff/trsw.toml, which require zero DRC errors, an LVS match
and rows on the extracted cell alone. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in
signoff/pending, and SIGNOFF FAIL means that something else failed.

## Use

On a fresh machine with the design tools (ngspice 45 with d_cosim, Icarus Verilog, signoff and
the SKY130 PDK under $PDK_ROOT), two commands do all set-up themselves:

| Command | What it does |
|---|---|
| `make echo` | builds the logic, runs one calibration and an echo frame at the typical corner, and writes build/echo_tt.png |
| `make test` | runs the logic's self-checking testbench and reset test, and the tests of the project's measurement scripts |
| `make layout` | builds build/layout/tia.gds and build/layout/trsw.gds from their Magic scripts |

`make signoff` runs the whole sign-off, and `bash .ci/run` does what CI does. Two longer runs
stay outside CI and write their tables, misses too, into doc/verification.rst: `make crossings`
(each block's testbenches at the crossings of the ranges) and `make mismatch` (calibration and
comparator mismatch at ss_cold and ff_hot).

## Layout

layout/tia.tcl and layout/trsw.tcl place the kit's device generators in Magic and draw every wire.
The input pair is common-centroid (a b b a) with dummies, the mirror load is interdigitated in the
same pattern, Rf is four equal segments with a dummy at each end, and every MIM has its bottom
plate on the low-impedance side, none on the input. The 5 V switch devices are multi-finger in
guard rings, with wide metal on the signal path. `make layout-plots` writes the pictures below
from the built GDS with scripts/plot_layout.py.

![tia layout](doc/tia_layout.png) ![trsw layout](doc/trsw_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the channel |
| layout/ | Magic scripts of the drawn cells |
| rtl/ | calibration logic |
| benches/ | ngspice testbenches, and the scripts that take figures from their records |
| signoff/ | sign-off configuration, locked limits and open items |
| tests/ | tests of the scripts and the logic, and planted faults |
| doc/ | design review, design notes and plots |
| scripts/ | plot and table generators |
