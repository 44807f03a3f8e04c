* dynamic 1.8 V to 5 V level shifter for the switch gates
.subckt lsdyn rx_gate hold g_s1 g_s2 g_sh vdd vdd5 vss

* the layout adds shorted copies of the two keepers in cell B, so that cells A and B are drawn
* alike; LVS drops them. junction areas and perimeters below are those of the drawn strips,
* 0.29 um wide

* input inverters, sized for the HV pull-down gates and the delay chain
xrx_inp rx_n rx_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrx_inn rx_n rx_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrx_p rx rx_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrx_n rx rx_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrx_bp rx_b rx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrx_bn rx_b rx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_inp hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_inn hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold_p hold_t hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n hold_t hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* delay to cell B
* each stage is a poly resistor into a gate capacitor. R times C moves about 1.4 times over the
* corners against about 2 for the MOS current, because ss raises R but thickens the oxide and
* lifts the threshold, which lowers C, and ff does the reverse.
* 62 k of res_high_po in two 30 um segments into a 5 um by 2.5 um gate, about 4.3 ns a
* stage at tt
* the drawn cell puts about 7 fF of wire on d1 and d3 and 10 to 30 fF on the 5 V nodes, which
* lengthened td by 2 ns, so the segments were cut from 37.52 um (77 k) to 31.5 um. The shorter
* keepers of cell A then brought g_s1 about 0.5 ns earlier, and 30 um keeps td within 9 to
* 14.5 ns over the corners
* xd2 trips high and xd4 low, which speeds the receive edge by about 1.6 ns against the transmit
* edge to match the extra wait of g_s2 for g_sh
xd1ra rx_b d1m vss sky130_fd_pr__res_high_po_0p35 l=30
xd1rb d1m d1 vss sky130_fd_pr__res_high_po_0p35 l=30
xd1c vss d1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd3ra d2 d3m vss sky130_fd_pr__res_high_po_0p35 l=30
xd3rb d3m d3 vss sky130_fd_pr__res_high_po_0p35 l=30
xd3c vss d3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xd4p d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4n d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sharpening pair
xd5p rxd d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5n rxd d4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd6p rxd_b rxd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6n rxd_b rxd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cell A
* a_tx is pulled up only while cell B says transmit and a_rx only while cell B says receive, so
* the pull-downs never fight a strong pull-up. 2 um devices swing the nodes, with their 20 to
* 30 fF of drawn wire, in about 1 ns, and the 4 um hold cut-offs add little series resistance.
xa_ntx a_tx rx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa_nrx a_rx rx_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa_ptx a_tx_p a_rx vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa_prx a_rx_p a_tx vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa_etx a_tx_e hv_hold a_tx_p vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa_erx a_rx_e hv_hold a_rx_p vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa_stx a_tx b_tx a_tx_e vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa_srx a_rx b_rx a_rx_e vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weak keepers
* without them leakage pulls the floating high node of cell A down by 1 V in about 25 us at
* ff_hot. each sources about 20 uA, a tenth of the pull-down, and fights it for about 1 ns.
* at 20 um the channel of the keeper that is on coupled about 12 fF from the falling node onto
* its gate, the floating low node, which rang to -0.6 V at ff_hot, so they are 4 um long
xa_ktx a_tx a_rx vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa_krx a_rx a_tx vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low keepers
* a transition releases the low node of a pair while its partner falls, and the partner's
* edge then drags it below ground through the wiring and the gates between them. each pair
* is cross-coupled with nmos, so the low node is held until its partner has fallen below the
* threshold, where its own pull-up starts anyway. 1 um, since 0.42 um still let a_rx reach
* -0.3 V at ff_hot
xa_nktx a_tx a_rx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_nkrx a_rx a_tx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh_kh hv_hold_n hv_hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh_kl hv_hold hv_hold_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cell B
xb_ntx b_tx rxd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb_nrx b_rx rxd_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb_ptx b_tx_p b_rx vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb_prx b_rx_p b_tx vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb_etx b_tx_e hv_hold b_tx_p vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb_erx b_rx_e hv_hold b_rx_p vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb_stx b_tx a_rx b_tx_e vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb_srx b_rx a_tx b_rx_e vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold bypass
* with hold high the series switches are cut and a weak pull-up replaces them, so each cell
* is a ratioed static shifter that any pull-down can write
* a bypass carries about 0.6 of a pull-down at ss_cold, which keeps the static td near the dynamic one
xa_btx a_tx hv_hold_n a_tx_p vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xa_brx a_rx hv_hold_n a_rx_p vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb_btx b_tx hv_hold_n b_tx_p vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb_brx b_rx hv_hold_n b_rx_p vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* static shifter for hold, weak pull-ups because it switches only at reset and idle
xh_nh hv_hold_n hold_t vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh_nl hv_hold hold_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh_ph hv_hold_n hv_hold vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh_pl hv_hold hv_hold_n vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vdd loss detector
* the 0.2 pF capacitor couples about 0.9 of vdd5 onto vdd_lost against its gate loads and
* about 25 fF of drawn wire; with 50 fF the drawn cell reached only 0.78, and g_s1 followed
* vdd5 to 1.4 V during a vdd5-first ramp
* the drawn a_rx coupled about 13 fF to vdd5, mostly through the gate of the 20 um keeper, so
* its pull-down is as strong as the one on b_rx; a 0.42/2 device let a_rx follow vdd5 to 0.5 V
* at ff_hot
* vdd_lost rides up with vdd5 and is held there while vdd is absent, so the pull-downs force
* transmit and hold; it droops about 0.1 mV/us at ff_hot
xl_n vdd_lost vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl_p vdd_lost vdd5 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl_c vdd5 vdd_lost sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xl_arx a_rx vdd_lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_brx b_rx vdd_lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl_hold hv_hold_n vdd_lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate buffers
* the output stages drive about 0.2 pF each (switch gate and wire) in under 1 ns
* s1 trips near 1.9 V rather than 2.2 V, which takes about 0.5 ns off the slow rise of a_rx
* through the bypass with hold high
xs1_p1 s1_n a_rx vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_n1 s1_n a_rx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1_p2 g_s1 s1_n vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs1_n2 g_s1 s1_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* g_s2 and g_sh each wait for the other to fall below about 1 V
* the pull-ups gated by the senses only keep a node that is already high, so they are 1 um wide
* to halve their overlap onto the sense nodes
xs2_p1 s2_n b_rx vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_p1b s2_n sh_low vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_n1 s2_n b_rx s2_s vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_n1b s2_s sh_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* with b_rx low the stack node floated, and sh_low turning its device off left it at -0.5 V at
* tt under 5 V on s2_n. it is held at vss only while the upper device is off, so no path
* from s2_n opens, and sized like the low keepers
xs2_ks s2_s b_tx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_p2 g_s2 s2_n vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xs2_n2 g_s2 s2_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsh_p1 sh_n b_tx vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh_p1b sh_n s2_low vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsh_n1 sh_n b_tx sh_s vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh_n1b sh_s s2_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsh_ks sh_s b_rx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* an output stage as strong as that of g_s2 sped the g_sh edges, which then drove sh_low
* 0.18 V below vss through the gate of the sense pull-up
xsh_p2 g_sh sh_n vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsh_n2 g_sh sh_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low-threshold sense of the switch gates, a weak pull-up against a strong pull-down so they
* flip near 1 V
* the slow rise of a sense node through its 0.42/4 um pull-up gives most of the 2.2 ns of
* break-before-make at ff_hot; 0.42/1 um left 0.53 ns at ff, -20 C
xsl_p sh_low g_sh vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl_n sh_low g_sh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2l_p s2_low g_s2 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2l_n s2_low g_s2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense keepers
* the high sense node is kicked by the other buffer's first stage, whose output rises beside it
* and under its gate, and behind the weak pull-up sh_low rose 0.23 V above vdd5 at ff_hot. each
* high sense is held firmly while the other sense is low, that is until the other gate has
* fallen. both are off while both gates are low, so the senses still rise through their weak
* pull-ups alone
xsl_k sh_low s2_low vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
x2l_k s2_low sh_low vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lsdyn
