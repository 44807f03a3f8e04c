* every node on a MOSFET of the channel, for benches/device_stress.py
* written by its --nodes from a --schematic run; signoff maps these names onto the flat macro
.save v(cmp) v(hold) v(iref) v(pd)
.save v(rx_gate) v(strobe) v(trim0) v(trim1)
.save v(trim2) v(trim3) v(trim4) v(trim5)
.save v(vcm) v(vdd) v(vdd5) v(vout)
.save v(xchan.dm) v(xchan.dr) v(xchan.g_s1) v(xchan.g_s2)
.save v(xchan.g_sh) v(xchan.nbias) v(xchan.pbias) v(xchan.tia_in)
.save v(xchan.vpre) v(xchan.vr) v(xchan.xbias.da) v(xchan.xbias.npb)
.save v(xchan.xbias.pd_b) v(xchan.xbias.pd_n) v(xchan.xbias.tail) v(xchan.xbias.vg)
.save v(xchan.xbias.vtop) v(xchan.xcmp.gn) v(xchan.xcmp.gp) v(xchan.xcmp.on)
.save v(xchan.xcmp.op) v(xchan.xcmp.q) v(xchan.xcmp.qb) v(xchan.xcmp.qbm)
.save v(xchan.xcmp.qd) v(xchan.xcmp.qm) v(xchan.xcmp.stb_n) v(xchan.xcmp.tail)
.save v(xchan.xcmp.xn) v(xchan.xcmp.xp) v(xchan.xdac.a0) v(xchan.xdac.a1)
.save v(xchan.xdac.a2) v(xchan.xdac.a3) v(xchan.xdac.a4) v(xchan.xdac.a5)
.save v(xchan.xdac.ba) v(xchan.xdac.k) v(xchan.xdac.mk) v(xchan.xdac.ncas)
.save v(xchan.xdac.ng) v(xchan.xdac.ng_push) v(xchan.xdac.ng_start) v(xchan.xdac.pa)
.save v(xchan.xdac.pcas) v(xchan.xdac.pg) v(xchan.xdac.pg_pull) v(xchan.xdac.pg_ready)
.save v(xchan.xdac.pg_start) v(xchan.xdac.qa) v(xchan.xdac.s0) v(xchan.xdac.s1)
.save v(xchan.xdac.s2) v(xchan.xdac.s3) v(xchan.xdac.s4) v(xchan.xdac.s5)
.save v(xchan.xdac.t0) v(xchan.xdac.t1) v(xchan.xdac.t2) v(xchan.xdac.t3)
.save v(xchan.xdac.t4) v(xchan.xdac.t5) v(xchan.xdac.tb0) v(xchan.xdac.tb1)
.save v(xchan.xdac.tb2) v(xchan.xdac.tb3) v(xchan.xdac.tb4) v(xchan.xdac.tb5)
.save v(xchan.xls.a_rx) v(xchan.xls.a_rx_e) v(xchan.xls.a_rx_p) v(xchan.xls.a_tx)
.save v(xchan.xls.a_tx_e) v(xchan.xls.a_tx_p) v(xchan.xls.b_rx) v(xchan.xls.b_rx_e)
.save v(xchan.xls.b_rx_p) v(xchan.xls.b_tx) v(xchan.xls.b_tx_e) v(xchan.xls.b_tx_p)
.save v(xchan.xls.d1) v(xchan.xls.d2) v(xchan.xls.d3) v(xchan.xls.d4)
.save v(xchan.xls.hold_n) v(xchan.xls.hold_t) v(xchan.xls.hv_hold) v(xchan.xls.hv_hold_n)
.save v(xchan.xls.rx) v(xchan.xls.rx_b) v(xchan.xls.rx_n) v(xchan.xls.rxd)
.save v(xchan.xls.rxd_b) v(xchan.xls.s1_n) v(xchan.xls.s2_low) v(xchan.xls.s2_n)
.save v(xchan.xls.s2_s) v(xchan.xls.sh_low) v(xchan.xls.sh_n) v(xchan.xls.sh_s)
.save v(xchan.xls.vdd_lost) v(xchan.xsw.mid) v(xchan.xtia.d1) v(xchan.xtia.d2)
.save v(xchan.xtia.pbf) v(xchan.xtia.tail) v(xdcr)
