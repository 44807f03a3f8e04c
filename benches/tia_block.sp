tia block transimpedance with the transducer source
.param vdd5=5.0

vdd vdd 0 {vdd}

* pbias diode, one pbias unit at 9 uA with its source impedance
ipb pbias 0 9u
rpb pbias 0 5meg
cpb pbias 0 1p
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcm at a third of vdd through the divider's 20 kohm
vref ref 0 {vdd/3}
rvcm ref vcm 20k
cvcm vcm 0 20p

rnb nbias 0 1meg

* transducer c0 and the signal current
c0 in 0 17.5p
iin 0 in dc 0 ac 1

xtia in out out vcm nbias pbias vdd 0 tia
cload out 0 1p

.control
save out vcm in
op
let offset = (v(out) - v(vcm))*1e3
echo "vout_offset_mv = $&offset"

ac dec 100 100k 1g
let tz = db(v(out))
meas ac tz1 find tz at=1e6
let rel = tz - tz1
meas ac relmax max rel from=1e6 to=1g
meas ac f3db when rel=-3 fall=last
let bw = f3db/1e6
let peaking = relmax
if peaking < 0
  let peaking = 0
end
echo "tz_1mhz_dbohm = $&tz1"
echo "bw_mhz = $&bw"
echo "peaking_db = $&peaking"
.endc
.end
