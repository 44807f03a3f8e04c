* start-up offset calibration, cal_sar in the loop through d_cosim
.include spice/cicrx.spice
.include benches/cal_logic.spice
.param vdd5=5.0
.param tclk=100n trel=200n

vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* reference, 10 uA with its source impedance
iref 0 iref 10u
rref iref 0 1meg
cref iref 0 2p

* transducer, switch open throughout
c0 xdcr 0 17.5p

xchan xdcr vout vcm iref rx_gate hold pd trim5 trim4 trim3 trim2 trim1 trim0 strobe cmp vdd vdd5 0 cicrx
cadc vout 0 1p

* clock, reset and receive enable, 50 ohm and 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n {tclk})
rclk clk_src clk 50
cclk clk 0 5f
* icarus resets on the falling edge of rst_n rather than its level, so rst_n starts high
* and falls at 1 ns
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 2n 0 {trel} 0 {trel+1n} {vdd})
rrst rst_src rst_n 50
crst rst_n 0 5f
vrx rx_src 0 0
rrx rx_src rx_en 50
crx rx_en 0 5f
rsleep sleep 0 50
csleep sleep 0 5f

* calibration logic
xlogic clk rst_n rx_en sleep cmp trim5 trim4 trim3 trim2 trim1 trim0 strobe cal_done rx_gate hold pd cal_logic

.control
save vout vcm cal_done strobe trim5 trim4 trim3 trim2 trim1 trim0
* steps capped at 2 ns rather than the 0.5 ns that the print step implies, which halves
* the run and moves no figure by more than 0.1 %
tran 0.5n 5.6u 0 2n

* cycles from reset release to cal_done
meas tran t_done when v(cal_done)=0.8 rise=1
let cycles = floor((t_done - 200n) / 100n) + 1

* offset at mid-code, just before the first strobe
meas tran vout_mid avg v(vout) from=3.3u to=3.39u
meas tran vcm_mid avg v(vcm) from=3.3u to=3.39u
let offset_before_mv = (vout_mid - vcm_mid) * 1000

* vcm during the search, and at the instants the comparator samples it
meas tran vcm_max max v(vcm) from=3.39u to=4.5u
meas tran vcm_min min v(vcm) from=3.39u to=4.5u
let vcm_shift_mv = 1000 * vcm_max - 1000 * vcm_mid
if vcm_mid - vcm_min gt vcm_max - vcm_mid
  let vcm_shift_mv = 1000 * vcm_mid - 1000 * vcm_min
end
let vcm_shift_decision_mv = 0
foreach tdec 3.595u 3.795u 3.995u 4.195u 4.395u 5.5u
  meas tran vcm_dec find v(vcm) at=$tdec
  let shift = abs(vcm_dec - vcm_mid) * 1000
  if shift gt vcm_shift_decision_mv
    let vcm_shift_decision_mv = shift
  end
end

* settled result
meas tran vout_end avg v(vout) from=5.2u to=5.6u
meas tran vcm_end avg v(vcm) from=5.2u to=5.6u
let residual_mv = abs(vout_end - vcm_end) * 1000
meas tran b5 find v(trim5) at=5.5u
meas tran b4 find v(trim4) at=5.5u
meas tran b3 find v(trim3) at=5.5u
meas tran b2 find v(trim2) at=5.5u
meas tran b1 find v(trim1) at=5.5u
meas tran b0 find v(trim0) at=5.5u
let trim_code = 32 * (b5 gt 0.9) + 16 * (b4 gt 0.9) + 8 * (b3 gt 0.9) + 4 * (b2 gt 0.9) + 2 * (b1 gt 0.9) + (b0 gt 0.9)

echo "cycles = $&cycles"
echo "residual_mv = $&residual_mv"
echo "offset_before_mv = $&offset_before_mv"
echo "vcm_shift_mv = $&vcm_shift_mv"
echo "vcm_shift_decision_mv = $&vcm_shift_decision_mv"
echo "trim_code = $&trim_code"
.endc
.end
