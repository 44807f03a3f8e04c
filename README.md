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
in sleep and is recharged at every wake. The reference diode stays connected between iref and
vss, so iref still sinks the whole reference current in pd. The channel therefore draws only
leakage asleep, and averages the power given below, only when the system switches iref off in
sleep.

## Results

Every figure below is from one run of `signoff run signoff/cicrx.toml`, the one that `.ci/run`
made on a clean clone of commit 346510d with an empty HOME. The commits after it change
documents and plots, and the statement reader of benches/device_stress.py, which gave the same
figures in CI on the final commit. The channel is drawn as one macro, so every testbench of the
channel simulates the flat netlist that Magic extracts from the macro's GDS built by
`make layout` (capacitance only), and the testbenches of one leaf simulate that leaf as
extracted. The Source column says "extracted macro cicrx" (or cicrx_open, for the loop
testbench) for the first and "extracted" for the second. The corners are those of the
specification, tt (1.8 V, 5.0 V, 27 C), ss_cold (1.71 V, 4.5 V, -20 C), ss_hot (1.71 V, 4.5 V,
85 C) and ff_hot (1.89 V, 5.5 V, 85 C), and ss_hot_low (1.71 V, 4.5 V, 85 C with the passives
low), the least damped loop. Mismatch rows use fixed seeds at tt. Rows of the specification come
first, then the project's own rows. The table is written by scripts/results_table.py from that
run's values.csv and run folders. Rows that are not met or not built yet are listed with their
reasons in signoff/pending, which CI prints.

<!-- results -->
| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot | ss_hot_low | Source |
|---|---|---|---|---|---|---|---|---|
| transimpedance | >= 71 and <= 77 | dBohm | 73.9 | 74.8 | 75.17 | 72.83 | 72.7 | extracted macro cicrx |
| bandwidth | >= 10 | MHz | 18.74 | 15.53 | 14.42 | 21.72 | 22.27 | extracted macro cicrx |
| bandwidth_stretch | >= 14 (stretch) | MHz | 18.74 | 15.53 | 14.42 | 21.72 | 22.27 | extracted macro cicrx |
| peaking | <= 1 | dB | 0.0332 | 0 | 0 | 0.4228 | 0.3822 | extracted macro cicrx |
| phase_margin | >= 55 | deg | 70.98 | 78.88 | 75.72 | 63.21 | 64.08 | extracted macro cicrx_open |
| noise | <= 12 | pA/rtHz | 6.218 | 5.334 | 6.995 | 7.438 | 7.166 | extracted macro cicrx |
| noise_stretch | <= 8 (stretch) | pA/rtHz | 6.218 | 5.334 | 6.995 | 7.438 | 7.166 | extracted macro cicrx |
| recovery | <= 10 | mV | 0.4141 | 0.1065 | 0.2014 | 0.4529 | 0.3965 | extracted macro cicrx |
| input_low | >= -0.3 | V | 0.2455 | 0.2749 | 0.2755 | 0.2076 | 0.2558 | extracted macro cicrx |
| input_high | <= 1.98 | V | 0.7722 | 0.7439 | 0.7022 | 0.7853 | 0.7482 | extracted macro cicrx |
| cal_cycles | <= 80 | cycles | 43 | 43 | 43 | 43 | 43 | extracted macro cicrx |
| cal_residual | <= 10 | mV | 4.27 (worst of 20 samples) |  |  |  |  | extracted macro cicrx |
| cal_residual_corners | <= 10 | mV | 0.024 | 0.4194 | 0.2082 | 0.5025 | 0.1203 | extracted macro cicrx |
| offset_before_trim | reported | mV | 1.479 (sigma of 20 samples) |  |  |  |  | extracted macro cicrx |
| comparator_offset | <= 3 | mV | 1.971 (sigma of 30 samples) |  |  |  |  | extracted |
| power | <= 6 | mW | 1.356 |  |  |  |  | extracted macro cicrx |
| startup | <= 20 | us | 4.852 (supply_order=0), 0.000116 (supply_order=1) | 4.852 (supply_order=0), 0.0001381 (supply_order=1) | 4.852 (supply_order=0), 0.0002887 (supply_order=1) | 4.854 (supply_order=0), 0.0001511 (supply_order=1) | 4.852 (supply_order=0), 0.0002761 (supply_order=1) | extracted macro cicrx |
| function_typical | >= 71 and <= 77 | dBohm | 73.82 |  |  |  |  | extracted macro cicrx |
| function | >= 69 and <= 78 | dBohm | 73.82 | 74.21 | 74.64 | 73.13 | 72.97 | extracted macro cicrx |
| model_bandwidth | <= 10 | % | 0.5674 | 1.245 | 0.05684 | 5.008 | 3.579 | model, from blocks: extracted |
| model_boundary | <= 0.2 | mm | 0.01013 | 0.008904 | 0.01132 | 0.01166 | 0.01145 | model, from blocks: extracted |
| logic_bench | <= 0 | count | 0 |  |  |  |  | RTL in Icarus |
| logic_reset | <= 0 | count | 0 |  |  |  |  | RTL in Icarus |
| logic_setup_slack | >= 0 | ns | 27.5 |  |  |  |  | routed logic, slow and fast Liberty |
| logic_hold_slack | >= 0 | ns | 0.147 |  |  |  |  | routed logic, slow and fast Liberty |
| logic_violations | <= 0 | count | 0 |  |  |  |  | routed logic, slow and fast Liberty |
| phase_margin_open | >= 45 | deg | 74.41 | 67.73 | 75.85 | 72.18 | 67.5 | extracted macro cicrx_open |
| noise_low_supply | <= 12 | pA/rtHz |  |  |  | 7.72 (vdd=1.71 vdd5=4.5) |  | extracted macro cicrx |
| phase_margin_low_supply | >= 55 | deg |  |  |  | 63.12 (vdd=1.71 vdd5=4.5) |  | extracted macro cicrx_open |
| phase_margin_open_low_supply | >= 45 | deg |  |  |  | 74.11 (vdd=1.71 vdd5=4.5) |  | extracted macro cicrx_open |
| switch_ron | <= 100 | ohm | 56.77 | 53.83 | 74.72 | 61.65 | 74.72 | extracted |
| switch_capacitance | <= 500 | fF | 332.4 | 335.1 | 337.2 | 329 | 337.2 | extracted |
| shifter_delay | <= 5 | ns | 1.613 | 1.8 | 2.086 | 1.521 | 2.085 | extracted |
| shifter_delay_hold | <= 5 | ns | 2.598 | 2.882 | 3.288 | 2.477 | 3.288 | extracted |
| shifter_td | >= 8 and <= 15 | ns | 11.71 | 14.2 | 14.29 | 10.29 | 11.95 | extracted |
| shifter_td_off | >= 8 and <= 15 | ns | 10.6 | 12.6 | 12.59 | 9.962 | 9.855 | extracted |
| shifter_td_hold | >= 8 and <= 15 | ns | 11.15 | 13.65 | 13.58 | 9.735 | 11.24 | extracted |
| shifter_td_cold | >= 8 and <= 15 | ns |  |  |  | 9.608 (temp=-20) |  | extracted |
| shifter_td_off_cold | >= 8 and <= 15 | ns |  |  |  | 8.966 (temp=-20) |  | extracted |
| shifter_td_hold_cold | >= 8 and <= 15 | ns |  |  |  | 9.148 (temp=-20) |  | extracted |
| shifter_break_before_make | >= 0.5 | ns | 2.29 | 2.609 | 3.385 | 2.086 | 3.384 | extracted |
| shifter_break_before_make_off | >= 0.5 | ns | 2.332 | 2.688 | 3.499 | 2.032 | 3.501 | extracted |
| shifter_break_before_make_hold | >= 0.5 | ns | 2.264 | 2.586 | 3.347 | 2.055 | 3.348 | extracted |
| shifter_charge | <= 10 | pC | 3.325 | 2.786 | 2.898 | 3.885 | 2.897 | extracted |
| shifter_static_current | <= 0.1 | uA | 0.0005948 | 0.0002878 | 0.000924 | 0.007868 | 0.0008872 | extracted |
| shifter_retention | >= 20 | ms | 9990 | 4995 | 9990 | 9989 | 9990 | extracted |
| recovery_after_idle | <= 10 | mV | 0.04513 (idle=1) | 0.07682 (idle=1) | 0.03836 (idle=1) | 0.04496 (idle=1) | 0.06038 (idle=1) | extracted macro cicrx |
| input_high_after_idle | <= 1.98 | V | 0.6381 (idle=1) | 0.5943 (idle=1) | 0.6011 (idle=1) | 0.6619 (idle=1) | 0.5903 (idle=1) | extracted macro cicrx |
| input_low_after_idle | >= -0.3 | V | 0.5893 (idle=1) | 0.5549 (idle=1) | 0.5554 (idle=1) | 0.6131 (idle=1) | 0.5276 (idle=1) | extracted macro cicrx |
| sleep_current | <= 1 | uA | 0.1186 |  |  |  |  | extracted macro cicrx |
| sleep_current_corners | <= 10 | uA | 0.1186 | 0.1044 | 0.149 | 1.598 | 0.1398 | extracted macro cicrx |
| sleep_gate_s1 | <= 0.4 | V | 0.002282 | 0.002176 | 0.00119 | 0.001117 | 0.0004531 | extracted macro cicrx |
| sleep_gate_s2 | <= 0.4 | V | 0.001882 | 0.002149 | 0.001 | 0.000849 | 0.0006243 | extracted macro cicrx |
| sleep_input_high | <= 1.98 | V | 0.4997 | 0.4867 | 0.4976 | 0.5006 | 0.4465 | extracted macro cicrx |
| sleep_input_low | >= -0.3 | V | 0.02457 | 0.02052 | 0.02582 | 0.0305 | 0.0266 | extracted macro cicrx |
| wake_time | <= 3 | us | 1.506 | 1.755 | 1.697 | 1.389 | 1.516 | extracted macro cicrx |
| recovery_after_wake | <= 10 | mV | 0.02213 (wake=1) | 0.435 (wake=1) | 0.155 (wake=1) | 0.1448 (wake=1) | 0.1996 (wake=1) | extracted macro cicrx |
| input_high_after_wake | <= 1.98 | V | 0.8102 (wake=1) | 0.8066 (wake=1) | 0.7505 (wake=1) | 0.7831 (wake=1) | 0.7569 (wake=1) | extracted macro cicrx |
| input_low_after_wake | >= -0.3 | V | 0.01429 (wake=1) | 0.00252 (wake=1) | 0.04554 (wake=1) | 0.07782 (wake=1) | 0.04652 (wake=1) | extracted macro cicrx |
| average_power | <= 10 | uW | 8.393 |  |  |  |  | extracted macro cicrx |
| coupling_g_s1 | <= 1 | fF | 0 |  |  |  |  | extracted macro cicrx |
| coupling_g_s2 | <= 1 | fF | 0.01043 |  |  |  |  | extracted macro cicrx |
| coupling_g_sh | <= 1 | fF | 0 |  |  |  |  | extracted macro cicrx |
| coupling_rx_gate | <= 1 | fF | 0.08619 |  |  |  |  | extracted macro cicrx |
| coupling_hold | <= 1 | fF | 0.08814 |  |  |  |  | extracted macro cicrx |
| coupling_strobe | <= 1 | fF | 0 |  |  |  |  | extracted macro cicrx |
| coupling_pd | <= 1 | fF | 0 |  |  |  |  | extracted macro cicrx |
| coupling_trim | <= 1 | fF | 0.1933 |  |  |  |  | extracted macro cicrx |
| tia_in_ground | <= 50 | fF | 44.89 |  |  |  |  | extracted macro cicrx |
| startup_gate_s1 | <= 0.4 | V | 0.1265 (supply_order=0), 0.1491 (supply_order=1) | 0.1453 (supply_order=0), 0.1674 (supply_order=1) | 0.1193 (supply_order=0), 0.135 (supply_order=1) | 0.1001 (supply_order=0), 0.1188 (supply_order=1) | 0.1199 (supply_order=0), 0.135 (supply_order=1) | extracted macro cicrx |
| startup_gate_s2 | <= 0.4 | V | 0.1716 (supply_order=0), 0.3078 (supply_order=1) | 0.1991 (supply_order=0), 0.3263 (supply_order=1) | 0.1627 (supply_order=0), 0.2817 (supply_order=1) | 0.1375 (supply_order=0), 0.2717 (supply_order=1) | 0.1648 (supply_order=0), 0.2816 (supply_order=1) | extracted macro cicrx |
| startup_input_high | <= 1.98 | V | 0.7495 (supply_order=0), 0.7508 (supply_order=1) | 0.7612 (supply_order=0), 0.7615 (supply_order=1) | 0.6878 (supply_order=0), 0.688 (supply_order=1) | 0.724 (supply_order=0), 0.7244 (supply_order=1) | 0.7034 (supply_order=0), 0.7045 (supply_order=1) | extracted macro cicrx |
| startup_input_low | >= -0.3 | V | -0.001579 (supply_order=0), -5.265e-18 (supply_order=1) | -0.001746 (supply_order=0), -6.771e-19 (supply_order=1) | -0.001367 (supply_order=0), 8.644e-20 (supply_order=1) | -0.001204 (supply_order=0), -6.592e-19 (supply_order=1) | -0.001299 (supply_order=0), 1.711e-18 (supply_order=1) | extracted macro cicrx |
| stress_burst | <= 1 |  | 0.9714 | 0.9305 | 0.9241 | 1.031 | 0.9242 | extracted macro cicrx |
| stress_burst_idle | <= 1 |  | 0.9714 (idle=1) | 0.9314 (idle=1) | 0.9241 (idle=1) | 1.025 (idle=1) | 0.9242 (idle=1) | extracted macro cicrx |
| stress_burst_wake | <= 1 |  | 1.124 (wake=1) | 0.9754 (wake=1) | 1.063 (wake=1) | 1.046 (wake=1) | 1.026 (wake=1) | extracted macro cicrx |
| stress_startup | <= 1 |  | 0.9781 (supply_order=0), 0.978 (supply_order=1) | 0.9357 (supply_order=0), 0.9358 (supply_order=1) | 0.9294 (supply_order=0), 0.9295 (supply_order=1) | 1.027 (supply_order=0), 1.027 (supply_order=1) | 0.9294 (supply_order=0), 0.9294 (supply_order=1) | extracted macro cicrx |
| dac_monotonic | >= 1 | flag | 1 | 1 | 1 | 1 | 1 | extracted |
| dac_output_capacitance | <= 300 | fF | 33.36 | 32.54 | 33.82 | 35.39 | 34.32 | extracted |
| dac_vcm_load | <= 1 | nA | 0 | 0 | 0 | 0 | 0 | extracted |
| dac_settling | <= 2 | us | 1.238 | 1.015 | 1.184 | 1.078 | 1.142 | extracted |
| bias_loop_phase_margin | >= 45 | deg | 80.89 | 82.26 | 83.14 | 80.69 | 80.51 | extracted |
| bias_boost_phase_margin | >= 45 | deg | 68.87 | 72.13 | 68.91 | 67.87 | 64.44 | extracted |
| model_noise | <= 10 | % | 5.752 | 5.413 | 4.688 | 4.487 | 6.623 | model, from blocks: extracted |
| cal_vcm_shift | <= 1 (stretch) | mV | 0.5185 | 0.2689 | 0.4811 | 0.728 | 0.5647 | extracted macro cicrx |
| precharge_droop | reported | mV | 248 | 256.6 | 249.4 | 273.3 | 254.2 | extracted macro cicrx |
| precharge_step | reported | pC | 0.5263 | 0.6807 | 0.5326 | 0.6301 | 1.082 | extracted macro cicrx |
<!-- /results -->

In that run every binding row is met at every corner on the extracted macro, and so are the
stretch rows: the bandwidth is at least 14.4 MHz (ss_hot), the noise at most 7.4 pA/rtHz (ff_hot),
7.7 pA/rtHz at ff with 1.71 V, and the largest vcm shift at a comparator decision 0.73 mV
(ff_hot). The model's bandwidth agrees with the channel's ac testbench within 5.0 % (ff_hot) and
its noise at 8 MHz with the noise testbench within 6.6 % (ss_hot_low), and its echo records place
the fat-muscle boundary within 0.012 mm. The routed calibration logic keeps 27.5 ns of setup and
0.15 ns of hold slack with no violation. Asleep, the channel draws 0.12 uA at tt and at most
1.60 uA (ff_hot) from vdd and vdd5, it wakes within 1.76 us (ss_cold), the first frame after
waking recovers within 0.44 mV (ss_cold), and with iref switched off in sleep the analog part
averages 8.4 uW at 200 frames a second. On the drawn macro no control line couples more than
0.19 fF into tia_in (a trim line, inside the trim DAC), and tia_in has 44.9 fF to the supplies.

Four project rows on the stress across devices are not met, so the verdict of the channel's
configuration is SIGNOFF OPEN, with those rows in signoff/pending: stress_burst (1.031 at ff_hot,
where vdd5 equals the 5 V devices' 5.5 V rating and the shifter's nodes pass the rails by tens of
millivolts), stress_burst_idle (1.025 at ff_hot), stress_burst_wake (1.124 at tt, through the bias
block's replica drain at wake) and stress_startup (1.027 at ff_hot, through the comparator). Every
other row of the configuration is met, and every planted fault is caught. The other seven
configurations end in SIGNOFF PASS. signoff/pending also holds the reference distribution of the
seven-channel array, which is not built yet. The plot below is the echo testbench's record at tt
from the same run (doc/echo_tt.png, written by scripts/plot_echo.py): the calibration ends at
4.45 us, and the lower panel is the echo frame less the reference frame. The datasheet has the
curves of this run.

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
