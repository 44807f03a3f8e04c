Design notes
============

Each failure met while the channel was designed and its leaves drawn is
kept here with its cause and its fix. Figures of the first cut come from
schematic runs at the typical corner unless a corner is named. Figures of
the drawn core come from ``signoff sim`` runs of the testbench named, with
tia and trsw extracted. Figures of the other four drawn leaves come from
``signoff sim`` runs of the testbench named with that leaf, tia and trsw
extracted, unless every leaf is said to be extracted.

Transimpedance amplifier
------------------------

Noise of 12 pA/rtHz in the first op-amp
   The 1/f noise of a short (l = 0.5 um) NMOS mirror load dominated at
   8 MHz. The load was made long (l = 2 um) and kept in strong inversion,
   and the lvt input pair was widened to 200 um.

Bias noise at the output
   The tail and second-stage sources are 74 copies of the pbias diode, so
   the diode noise reached the output with that gain and made 19 % of the
   output noise. An 800 kHz RC filter on pbias inside the TIA removes it.

Input pair in triode at ff_hot
   The tail sat at 1.02 V while the load gate sat at 0.92 V, which gave
   -27 mV of offset and 15 pA/rtHz. lvt devices for the load and the second
   stage lower the load gate by 0.1 V and track it over the corners.

Stage currents 10 % low in the channel
   Each pbias copy carries about 9 uA in the channel, because 1 Mohm beside
   the reference source takes part of iref and the mirror drains sit at
   other voltages than the diode. The tail was raised to 40 units and the
   second-stage source to 34.

Input pair out of saturation at ff, 1.71 V, 85 C
   A crossing run of the first landing gave 10.6 pA/rtHz of noise and 11 mV
   of offset before trim there. An operating-point deck of the channel on the
   schematic, run once outside the project's testbenches (ff_hot with vdd at
   1.71 V and vdd5 at 4.5 V), showed the mirror
   load's gate at 0.82 V and the tail at 0.94 V, so the input pair had 0.12 V
   of drain-source voltage. The load was widened from 20 to 40 um at
   l = 2 um, which puts its gate at 0.69 V and leaves the pair 0.23 V in the
   same run. Stage 2 was widened from 8 to 20 um, so its gate still sits at
   d1 and the systematic offset stays within 3 mV over the corners (ac
   testbench, vout_offset_mv).

Bandwidth set by the passives
   With Cf of 2.6 pF the bandwidth was the Rf Cf pole, 10.8 MHz at ss_hot
   and 10.2 MHz at ff with the passives high. Cf was brought to 2.0 pF. The
   loop has enough margin for it because the amplifier crosses near 25 MHz
   in receive with its second pole far above.

Parts the generators could not draw
   The MIM generator stops at 30 x 30 um and res_high_po comes only in the
   widths 0.35, 0.69, 1.41, 2.85 and 5.73 um. Cf and the pbias filter are
   now two MIM units each, and Rf and Rz use 1.41 um with their lengths
   recomputed from the kit's model (head resistance and body), under the
   device names that Magic extracts.

Capacitance across every drawn MIM unit
   Magic extracts about 45 fF between the plates of each 22.36 um MIM unit
   besides the device itself, so the drawn Cf is about 4 % larger than the
   schematic's. The ac testbench at ss_hot gives 13.7 MHz with the core
   extracted and 14.1 MHz with the same core as a schematic (switch
   extracted in both runs), so the stretch row is missed once extracted.
   The phase margin at ff_hot was kept at 62 degrees rather than shrinking
   the units.

Guard rings from the kit refused the box
   The kit's well and substrate ring procedures reported a width under
   0.6 um, because they read the box in internal units while the layout
   script works in microns. The script switches to internal units around
   those calls.

Stage-2 gate contacts on alternate sides
   At l = 0.25 um the generator puts the gate contacts of the two fingers of
   stage 2 on opposite sides of the diffusion. The gate is looped round the
   device on metal1 and tapped from the d2 bus.

Floating Cf top plate
   A shortened metal4 bridge between the Cf top plates no longer met the
   riser from in, and LVS found one top plate off port in. The bridge was
   moved down to meet the riser.

Stretch rows missed at ss_hot and at low supply
   With the core extracted the bandwidth was 13.7 MHz at ss_hot and 13.0 MHz
   at ff with the passives high, against the 14 MHz stretch, and the noise
   was 8.05 pA/rtHz at ff with 1.71 V and 4.5 V, against 8. A smaller Cf
   alone raised the bandwidth but took the phase margin at ff_hot under 60
   degrees and the peaking over 0.5 dB. The tail was widened from 40 to 50
   pbias units (ten fingers), which lifts the loop's crossing and lowers
   the input pair's noise, and each Cf unit was brought from 22.36 to
   21.5 um. With every leaf extracted the crossing run at ff with 1.71 V
   then gave 0.51 dB of peaking, so the units went back up to 21.65 um. The
   sign-off run gives 14.4 MHz at ss_hot, 63.4 degrees and 0.41 dB at
   ff_hot, 64.2 degrees at ss_hot_low and 7.7 pA/rtHz at ff with 1.71 V,
   and the crossing runs 14.1 MHz at ff with the passives high and 0.48 dB
   at ff with 1.71 V. The systematic offset at ff_hot moved from -0.9 to
   -5.7 mV (ac testbench), well inside the trim range.

Bias and vcm
------------

Slow vpre follower
   A plain follower with 40 uA standing current fell 75 mV short of vcm
   10 ns into the precharge, and 50 mV needed about 200 uA. A PMOS boost
   that is off at rest and is turned on by the follower's drain resistor
   when vpre droops sources the precharge instead.

Boost leakage at ff_hot
   The boost leaked 7 uA at ff_hot and lifted vpre 22 mV above vcm. The
   replica carries a half-size copy of the boost, so the leakage moves the
   replica and vpre alike (0.1 mV apart).

Replica amplifier offset
   Unequal drain voltages on a short input pair gave 11 mV. An lvt pair
   with l = 4 um and a wider lvt PMOS load bring it to 1.9 mV.

vcm too slow for the start-up calibration
   With 80 kohm of divider behind 20 pF, vcm settled with a 1.8 us time
   constant and was still 20 mV low when the search began, so the search
   ran against a moving reference. The divider was brought to 20 kohm
   (20 uA), which gives 0.4 us with the same 20 pF and still puts the
   divider noise at 8 MHz under 1 nV/rtHz.

Boost loop margin
   The vpre follower, its drain resistor and the PMOS boost form a loop of
   30 to 40 dB while the boost carries 1 to 5 mA of precharge. It crossed
   near 1 GHz with 38.7 degrees at ss_hot. A 0.1 pF MIM from the boost gate
   (dm) to vpre gives 66.8 degrees or more at every corner. A capacitor from
   dm to vdd also mends the margin, but it holds the boost on after the
   precharge and left xdcr 0.71 V at s2 closing.

Precharge budget
   The plan budgeted xdcr within 50 mV of vcm when s2 closes and 50 mV of
   droop on vpre. In the sign-off run of the burst testbench the follower
   and boost bring xdcr to 0.49 to 0.58 V, 40 to 80 mV short of vcm, and
   vpre droops 0.23 to 0.28 V while it lifts 17.5 pF from 0 V. vpre feeds
   only the switch, so its droop reaches the TIA only through the residual
   step, 0.64 to 1.40 pC through C0 (the most at ss_hot_low, where td is
   shortest). The budget is now that step at most 1.5 pC, because the
   recovery rows hold with it at every corner with wide margin (0.8 mV at
   worst against 10 mV), and a stronger follower would cost standing
   current for a figure that no row needs.

Bias block drawn
   The loop testbench cut the replica loop and the two boost loops inside a
   schematic-only copy of the block, which an extracted cell cannot offer,
   because it is flat. The cut points (vr and vr_fb, dr and dr_fb, dm and
   dm_fb) are now ports of the cell itself, drawn as separate pins and tied
   together in ``spice/cicrx.spice`` as the TIA's fb is tied to out. In the
   first drawing the drain of xfr and the source of one xfm half were open,
   because the risers started at the level of the metal1 bridges while the
   lead vias of the 10 um fingers sit at the finger centre. The risers now
   start at each finger's own centre. The kit's MIM generator grows an
   array down and to the left of the box and joins units only within a
   column, so the 20 pF vcm array first landed on the device rows. The
   arrays are placed by their bounding box, with metal4 bars joining the
   top plates below each array and the bottom plates above it.

Replica drain lifted above vdd at wake
   After power-down the replica pair's drain da is held by nothing. xpa is
   off once da is above vdd, and the pair has no tail current until nbias
   returns, after vcm has begun to recharge. When nbias returns, vr falls
   fast and its coupling through xnr pulls the tail from 0.42 to 0.09 V
   within 60 ns while vcm is already at 0.49 V, and the channel charge of
   the pair turning on lifts da until the drain junction of xpa clamps it
   about 0.49 V above vdd. The burst testbench with wake = 1 on the
   extracted macro reads 2.19 V from the tail to da at tt (stress ratio
   1.125, 1.062 at ss_hot and 1.027 at ss_hot_low). Two mends were tried on
   the schematic at tt. A pull-down on the tail in power-down leaves 1.095,
   because the rising vcm alone lifts da to 2.15 V before the pair
   conducts, and it slows the wake (vg reaches its awake value at 2.4 us
   instead of 1.7 us). A weak PMOS (1/4 um) that holds da at vdd from
   power-down until the pair first pulls da low, with its gate cleared by
   pd_b and set by a PMOS on da, gives 0.998 with da peaking at 1.84 V. It
   is not drawn or run at the other corners yet, so stress_burst_wake stays
   open in ``signoff/pending``.

Switch and level shifter
------------------------

A layout procedure named switch
   A procedure of the switch's layout script named ``switch`` replaced the
   Tcl command that the kit's generator uses, so the generator failed while
   Magic still wrote a GDS and exited 0. The procedure was renamed. The
   Makefile only checks that the GDS exists, so LVS is what catches a partly
   built cell.

Finger width picks the model bin
   11 um fingers fall in another bin of the kit's 5 V model than one 66 um
   device, which lowered Ron at ss_hot from 76.2 to 74.7 ohm. The schematic
   lists the fingers (w = 11 um with m) so that it picks the same bin as the
   extracted fingers.

No break-before-make
   Deriving g_s2 and g_sh from the two nodes of cell B made them switch
   together (-0.05 ns). Each gate buffer now waits until the other gate has
   fallen below about 1 V, which gives 1.7 to 2.9 ns over the corners.

Stored node droop
   The floating high node of cell A lost 1 V in about 20 us at ff_hot,
   mainly through the off leakage of the minimum-length 5 V NMOS devices.
   Longer pull-downs stretched this to about 1 ms only. Weak cross-coupled
   keepers (0.42/20 um) on cell A hold the node. They fight their pull-down
   for about 1 ns a transition, which leaves about 4 fC of crowbar charge
   per edge. The cell of the reference design is purely dynamic and relies
   on the idle bypass alone; with this kit its retention at ff_hot would be
   about 25 us, far below the 10 ms idle time.

Deadlock when writing from the wrong state with hold high
   The series switch of cell A, driven from an unresolved cell B, fought
   the long pull-down. Hold cut-off PMOS devices in series with every series
   switch, a 0.84/1 um bypass on all four nodes and 2/0.5 um pull-downs
   remove the fight.

Retention measure too pessimistic
   The first retention figure extrapolated the 0.2 V kick above vdd5 that
   the series switch leaves on the node and gave 0.46 ms. The measure now
   uses 20 us windows after that kick has settled, with a 1 uV resolution
   floor, so the figure is a lower bound.

td under 8 ns at ff, -20 C
   The crossing runs found td of 7.0 to 7.5 ns at ff, 1.89 V, -20 C. The
   chain of long-device inverters followed the MOS current, which moves
   about 1.6 times over process and 1.18 times over temperature, so td
   spread 2.0 times against the 1.875 of its 8 to 15 ns window. Each stage is
   now a res_high_po resistor into an NMOS gate capacitor. At ss the
   resistance is high but the thicker oxide and higher threshold lower the
   capacitance, and ff does the reverse, so td spreads 1.5 times (8.9 to
   13.3 ns in the shifter testbench over the corners and ff at -20 C). A MIM
   capacitor was not used because it is high at the same corners as the
   resistor, and the kit's lvt varactor model overflowed in the first
   operating point at four of the six conditions.

Unequal td on the two edges
   The first delay chain of long devices, since replaced by the resistor
   chain described above, gave rise and fall delays 2 ns apart.
   The receive and transmit edges are now set separately by the PMOS
   lengths of stages 1 and 3 and the NMOS lengths of stages 2 and 4.

Pulser in the operating point of the burst bench
   With the pulser connected at t = 0 and the channel starting in receive,
   the operating point pulled tia_in to 45 mV. The bench connects the
   pulser 40 ns before the burst, after the switch has opened.

Shifter td 3.9 ns long once drawn
   The first drawing gave td of 14.6 ns at tt. The gate nodes of the delay
   chain (d1, d3) carried 16 fF of wire and the sense nodes 13 fF behind
   their 0.42/4 um pull-ups. The 1.8 V NMOS and PMOS rows now share one gate
   channel with the resistor ends beside it (about 7 fF on d1 and d3), the
   buffers sit in the cell rows with each sense beside the stage it gates,
   and each stage's resistor was cut from 77 to 65 kohm.

Delay with hold high near its limit once drawn
   delay_hold reached 4.99 ns at ss_hot, because a_rx rises through the weak
   bypass into about 30 fF of wire. The wires were moved next to their
   devices and the NMOS of the s1 buffer's first stage was widened from 1 to
   2 um, so s1 trips near 1.9 V. The shifter testbench gives 4.2 ns at
   ss_hot with every leaf extracted.

Switch closed by vdd5 first once drawn
   With vdd5 ramped first, g_s1 followed vdd5 to 1.42 V at tt, against the
   0.4 V row. Wire capacitance lowered the share of vdd5 that the vdd loss
   detector's MIM couples onto vdd_lost from 0.92 to 0.78, and a_rx coupled
   13 fF to vdd5, mostly through a keeper gate. The MIM went from 5 x 5 to
   10 x 10 um and the pull-down of a_rx from 0.42/2 to 1/0.5 um, like that of
   b_rx. The startup testbench then gave 0.06 to 0.09 V at tt.

td timed with a 2 ns step
   The shifter testbench ran its 40 us transient with a 2 ns step limit, so
   each td figure carried up to 1 ns of step error, and the same chain delay
   read 0.85 ns long on one edge and 0.9 ns short on the other. The edges
   are now timed in a short run of its own with a 50 ps step, and only the
   static current and retention come from the long run. On the extracted
   shifter td_off at ff, -20 C reads 9.17 ns where the coarse run read 8.51.

Cell nodes below ground at the rx_gate edges
   The burst testbench at ff_hot drove a_tx to -0.60 V, a_rx to -0.57 V and
   hv_hold_n to -0.42 V for about 0.4 ns, which put 6.1 V across 5 V devices
   (5.64 V at tt). An edge releases the low node of a pair while its partner
   falls, and the partner drags the floating node down. The 0.42/20 um
   keepers made it worse, because the channel of the keeper that is on
   couples about 12 fF from its drain, the falling node, onto its gate, the
   low node. The keepers are now 0.42/4 um, and the pairs of cell A and of
   the hold shifter are also cross-coupled with 1/0.5 um NMOS, which hold the
   low node until its partner has fallen below threshold. The three nodes
   now stay above -0.14 V at ff_hot.

Stack nodes of the gate buffers below ground
   s2_s and sh_s, between the two NMOS of the first stage of the s2 and sh
   buffers, float while the upper device is off. When the sense then turned
   the lower device off, its channel charge left the node near -0.5 V, so
   the upper device saw 5.5 V at tt with the channel drawn as one macro.
   Each node now has a 1/0.5 um NMOS to vss gated by the complement of the
   upper gate (b_tx for s2_s, b_rx for sh_s). It holds the node only while
   the upper device is off, so it cannot open a path from the output. Both
   nodes stay above -0.09 V.

hold_t above 1.95 V
   hold_t reached 2.02 V at ff_hot and 1.95 V at tt when hold fell. hold_n
   and hold_t, like rxd and rxd_b, ran on adjacent tracks of the 5 V gate
   channel for about 20 um, about 3.3 fF from each inverter's input onto its
   output. Those pairs are now two tracks apart (1.9 and 2.1 fF), and the
   strip channels of the 1.8 V rows no longer put an input beside its
   output. hold_t peaks at 1.97 V at ff_hot and 1.89 V at tt.

b_rx above vdd5 after the transmit edge
   a_tx rising both cuts the pull-up of b_rx and couples onto it, and cell B
   has no keeper, so b_rx stayed up to 0.19 V above vdd5 until cell B
   switched, about 10 ns later. a_tx and b_rx ran on adjacent tracks of the
   PMOS gate channel (2.1 fF). The hold nets now lie between the nets of
   cells A and B there (0.33 fF), which leaves b_rx 0.13 V above vdd5 at
   ff_hot for the same time.

td after the keepers were shortened
   With 0.42/4 um keepers the pull-downs of cell A win sooner, so g_s1 came
   about 0.5 ns earlier and td reached 14.8 ns at ss_hot. The delay
   resistors were cut from 31.5 to 30 um a segment, which puts td at 8.97 ns
   (ff, -20 C, transmit edge) to 14.43 ns (ss_hot).

Sense nodes above vdd5 at the transmit edge
   The burst testbench on the extracted channel macro drove sh_low to 5.73 V
   at ff_hot, 0.23 V above vdd5, while g_sh was at -0.07 V, which put 5.80 V
   across the gate of the sense NMOS. sh_low is held high only by its
   0.42/4 um pull-up. When b_rx falls, s2_n rises beside sh_low (0.7 fF of
   wire) and under the gate of xs2_p1b, and pulls sh_low up with it. s2_low
   is kicked the same way by sh_n on the receive edge. A shorter pull-up was
   not used, because the slow rise of the sense node sets most of the
   break-before-make time. At 0.42/1 um the break-before-make fell from 2.2
   to 0.5 ns at ff, -20 C. Each sense now has a 0.42/0.5 um PMOS keeper to
   vdd5 that is gated by the other sense, so a high sense is held firmly
   while the other switch is still closed. Both keepers are off while both
   gates are low, so the trip on the receive edge is unchanged. xs2_p1b and
   xsh_p1b, which only keep a node that is already high, are 1 um wide. In
   the same testbench sh_low now peaks at 5.57 V, and the largest ratio of
   the sense devices fell from 1.054 to 1.022. A sh output stage as strong
   as that of s2 was tried and dropped, because its faster g_sh edges drove
   sh_low to -0.18 V through the gate of the 0.42/4 um pull-up. The shifter
   testbench gives td of 10.3 ns at ff_hot and 14.3 ns at ss_hot, and
   break-before-make of at least 2.0 ns at ff_hot.

Device stress still over the rating at ff_hot
   vdd5 at ff_hot is 5.5 V, the rating of the 5 V devices, so any excursion
   of a 5 V node past either rail fails stress_burst there. After the two
   mends above, stress_burst reads 1.031 at ff_hot (b_tx), with b_tx and
   b_rx of cell B at -0.17 V because cell B has no low keepers, b_rx at
   5.63 V, s2_low at -0.14 V and hv_hold_n at 5.62 V. The switch gates alone
   overshoot vdd5 by 14 to 32 mV, which gives 1.003. The row stays open in
   ``signoff/pending``. Low keepers in cell B, which need a tighter gap in
   the NMOS row and cost td at ss_hot, and tracks that keep g_s2 and s2_n
   apart are not tried yet.

Trim DAC, comparator and calibration logic
------------------------------------------

DAC LSB 40 % high
   A narrow (w = 0.5 um) mirror of pbias gave 2.2 uA instead of 1.25 uA,
   because narrow PMOS devices are much stronger in this kit. The unit
   reference is taken from a quarter of nbias into 18 unit diodes.

Bits drawn as single wide devices
   The kit computes the threshold from the total width, so w = 32 um with
   nf = 32 sits 26 mV away from a 1 um unit and the bits would be about 25 %
   off ratio. Every 1 x 8 um unit is its own instance.

Mid-code current 0.5 uA off
   The 4 uA sink mirrored straight from nbias gave 3.48 uA. The sink is now
   mirrored from four PMOS units of the array into NMOS units, so mid-code
   tracks the array (-3 nA).

Comparator read a cycle late
   The first logic read cmp one clock after the strobe, so each bit took
   three cycles. cmp is now read on the edge that ends the strobe.

Logic outputs undefined until the first clock edge
   Under d_cosim, Icarus applies the asynchronous reset only on an edge of
   rst_n. The benches start rst_n high and drop it at 1 ns, so every output
   is defined from 3 ns on.

Comparator kickback
   The StrongARM tail swings about 0.6 V into large input gates, and vout
   (1 pF) and vcm (20 pF) would take unequal kicks. 10 kohm and 1 pF at each
   comparator input inside the block equalise them.

DAC start-up slower than the calibration
   At power-up the unit gate node pg was pulled into place by the 2.25 uA
   reference alone against about 8 pF, and the sink gate ng by 0.5 uA
   against about 2 pF, so the DAC delivered its current about 5 us after
   vdd. In the startup bench the search ran before that and settled on
   code 1 with an output 17 mV off once the DAC came up. Two start-up
   assists now act only while a node is far from its bias. Eight sense units
   on pg are compared with 0.35 uA from nbias, and while they carry less an
   NMOS switch pulls 10 uA out of pg. Four units on ng are compared with two
   units on pg, and until the sink reference carries half its current a
   follower feeds ng 5 uA from pbias. Referring the ng check to pg keeps it
   from acting before its own reference exists (an earlier version compared
   against pbias and left ng 25 to 60 mV off). The sink reference was doubled
   to eight units. Both assists draw picoamperes once settled. The DAC now
   settles within one LSB 0.96 to 1.19 us after vdd reaches 90 %, and the
   settling time of the logic was raised from 16 to 32 cycles for margin.

Floating cascode node at power-up
   The fast push on ng draws channel charge out of the sink's cascode node
   k while its cascode is still off, which drove k to 2.8 V for 0.1 us. A
   small NMOS diode from k to ncas clamps it near 1.8 V.

DAC settling figure swamped by solver noise
   With trapezoidal integration and the default reltol, the probe currents
   drifted and rang by tens of nA from step to step. The power-up run of the
   DAC testbench uses gear integration and reltol = 1e-4.

DAC full scale in the channel
   The 1 Mohm beside the 10 uA reference takes about 0.77 uA, so nbias carries
   about 9.2 uA and the DAC spans about -3.5 to +3.4 uA (17.7 mV at vout)
   rather than 20 mV. This still covers more than six times the 2.2 mV sigma
   of the untrimmed offset.

Hold released by a receive request made during the search
   The logic testbench raised rx_en in each cycle of the search and found
   that a rise sampled one or two cycles before cal_done released hold one
   or two cycles after it, even when rx_en was a single-cycle pulse that had
   ended before cal_done and rx_gate never rose. The synchroniser lags
   cal_done by two cycles. cal_done now passes through two registers of its
   own, and a rise counts only once rx_en was sampled low after cal_done
   rose. The testbench keeps the eight failing cases.

Comparator offset of 9 mV once drawn
   The op track of the latch ran beside stb_n and took 2.9 fF of the reset
   edge, against 1.1 fF on on. op and on now run side by side between two
   vss shields, and the xp and xn buses are mirror images, which leaves a
   systematic offset of about 0.2 mV on the extracted cell.

DAC start-up slowed by the array's wiring
   With the eight start-up sense units spread through the unit array, the
   sense node pg_ready carried 137 fF (42 fF of it to pg) against 5 fF in the
   schematic. The supply ramp coupled it up, the pg pull-down fired late and
   overshot, and settling at tt went from 1.02 to 1.82 us. The sense units
   now sit in a compact block whose drain line drops straight to their
   inverter (7 fF). ng_start, which ran beside the ng and k buses, held the
   ng push on while ng rose and let it overshoot. The six sense units of ng
   now share one drain line with only static neighbours (9.8 fF), which
   gives 1.24 us at tt. ng_start stays the sensitive node, at about 0.16 us
   per 10 fF.

Layout procedures that shadow others
   A procedure named ``join`` in the bias script shadowed Tcl's own command,
   the same trap as ``switch`` in the switch's script, and three procedures
   of the DAC's script took the names of shared ones added to
   ``layout/common.tcl`` at the same time. Each was renamed.

Trim DAC inputs pushed past the rails
   The calibration logic's bridges switch trim in 100 ps. In each bit
   slice, the gate and drain lines of both inverters ran side by side, 1 um
   apart, so tb reached t through 1.24 fF and trim reached tb through
   0.86 fF, and the dump switch's gate line ran beside the next bit's trim
   line (about 0.4 fF). In the SAR step that drops one bit and raises the
   next on the same edge, t rose 0.16 V above vdd, and the startup
   testbench on the extracted macro read a device stress of 1.0046 at tt.
   A resistor in series with the first inverter's gate did little in
   simulation, because that inverter still drove tb in about 60 ps, and a
   longer first inverter held t but let trim lift tb by up to 0.45 V. Each
   slice now has vss lines between the gate and drain lines and beside the
   dump switch's gate, a vss plate over the trim tracks that have ended,
   and NMOS gate loads of 1 x 1 um on t and 2 x 1 um on tb. In the startup
   testbench every trim DAC node stays within 46 mV of the rails, and its
   worst device reads 0.947 at tt and 0.990 at ff_hot. In the burst
   testbench with wake = 1 at ff_hot, tb4 still reaches 2.04 V from gate to
   drain (1.046), which stays open with stress_burst_wake.

Benches
-------

Comparison operators in ngspice's control language
   ``>`` is output redirection even inside ``let``, which turned a flag into
   a wrong number. The benches use ``gt`` and ``lt``.

Noise analysis with saved vectors
   A ``save`` line before ``.noise`` aborts it with no data saved, and
   ``.meas`` does not read noise results. The noise bench saves nothing and
   reads the noise vectors by index.

Negative thermal noise of the 5 V switch
   The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the
   total read through the switch is low. The noise bench runs ``.noise``
   with ``set sqrnoise``, subtracts the switch devices' contributions and
   adds back 4kT Ron of s1 and s2 in series with C0 (switch_pa), with Ron
   measured on a second copy of the switch at the corner's vdd5.

Switch noise read by device name
   The noise testbench subtracted the switch's share by the schematic names
   of s1, s2 and sh, which the extracted switch does not have. The share is
   now the sum of every contribution under the switch instance, summed by
   ``benches/noise_switch.py`` from the whole noise record, which also checks
   that the contributions add up to the total.

Input window opened after the switch
   The burst testbench took the input extremes from the burst on, while the
   switch opens 100 ns earlier and pulls tia_in down. The window now opens
   at 50 ns.

Precharge charge undercounted
   Cf times the output step read 0.21 pC where about 0.8 pC flows into C0.
   The charge is now integrated from a zero-volt source in series with C0
   from s2 closing.

Schematic fault after the core was drawn
   The planted fault that returns Cc straight to the first-stage output is a
   patch on ``spice/tia.spice``. Once the core is simulated extracted, the
   patch no longer reaches the simulated netlist and nothing catches it. It
   stays listed as a miss, and the same slip is planted in the layout script
   (the Rz riser carried down to d2), where the open-switch phase margin
   catches it.

Voltage across devices unjudged
   signoff does not judge the voltage across a device, and a rerun of the
   burst testbench with every leaf drawn found 6.1 V across 5 V devices of
   the shifter at ff_hot. The burst and startup testbenches now save every
   node on a MOSFET of the channel (``benches/channel_nodes.spice``) and
   write them to a raw file, and ``benches/device_stress.py`` prints the
   largest |vgs|, |vgd| or |vds| of any MOSFET over its rating (1.95 V for
   1.8 V devices, 5.5 V for 5 V devices) as stress_ratio. The saving adds
   about 5 % to the CPU time of the burst testbench at tt and about 10 % to
   that of the startup testbench.

Voltage across devices at ff_hot and outside the shifter
   At ff_hot vdd5 is 5.5 V, the rating itself, and vdd is 1.89 V, so the few
   tens of mV by which an edge overshoots a rail fail the stress rows there.
   The burst testbench reads 1.054 at ff_hot, set by sh_low at 5.73 V, and
   the switch gates alone ring 14 to 32 mV above vdd5 and up to 75 mV below
   ground. Two other blocks fail the rows at slower corners and are not
   mended. The trim DAC's inverters overshoot vdd by up to 0.16 V when the
   calibration logic's 100 ps edges reach them (startup testbench, 1.0046
   at tt and 1.043 at ff_hot). The drain of the bias block's replica pair
   (da) sits up to 0.49 V above vdd for about 1 us while the channel wakes,
   which puts 2.2 V across the pair at tt (burst testbench with wake = 1,
   1.125 at tt, 1.062 at ss_hot and 1.027 at ss_hot_low).

Model
-----

Feedback network read through the series source
   The first amplifier testbench read Rf and Cf from the current of the
   source that breaks the loop at the output. About 1 fF between out and fb
   in the extracted core carries current around that source, so Rf read
   2.3 kohm at 10 kHz. Rf, Cf and the pair's capacitance are now read on a
   second copy with every port held, where neither the out-fb coupling nor
   fb's own capacitance carries current.

AC sources reaching each other through the bias
   The gain, feedback and noise copies of the amplifier shared one bias
   block, so in the AC run the input source of the noise copy reached the
   gain copy through vcm and the gain showed a bump at 100 kHz. Each copy
   now has its own reference and bias block, as in the channel.

Amplifier fit in a local minimum
   From one start the least-squares fit of the gain settled on a second
   pole at 6.6 THz with a right-half-plane zero, 1.3 dB from the data, and
   the model's bandwidth came out 2 % off at tt. The second pole and the
   zero lie close together, so the fit now starts from a grid of 24 pairs
   and keeps the best (0.57 dB worst over 10 kHz to 300 MHz at tt, and the
   bandwidth 0.02 % off, model testbench at tt).

DAC offset at mid-code drawn from two instances
   The output offset at mid-code was first taken from the code-0 current
   and the mean step, which comes from the code-0 and code-63 instances.
   Their mismatch draws are independent, so the DAC's share of the spread
   at mid-code would have come out about 30 % low over mismatch samples. The DAC testbench
   now reads the mid-code current from the instance at code 32.

Corner supply overridden by a testbench's default
   The model ran the switch and channel testbenches with its own copy of
   the corner's header, and the ``.param vdd5=5.0`` default of each deck
   came after the header's value, so every corner ran with 5.0 V on the
   switch gates. The transistor bandwidth read 13.75 MHz at ss_hot, where
   the ac testbench of the sign-off run read 13.68 MHz. The model now drops
   a deck's default of any parameter that the header sets, as the sign-off
   tool does for its own decks, and both read 13.68 MHz (model testbench at
   ss_hot).

Sleep mode
----------

Figures in this section come from ``signoff sim`` and ``signoff run`` of
``signoff/cicrx.toml`` with every leaf extracted, unless the schematic is
named.

Reference current drawn from vdd in sleep
   Pulling pbias to vdd stops every mirror, but xnpb still mirrors iref,
   which may keep flowing while the channel sleeps, and sinks its 10 uA
   from vdd through the pull-up. An NMOS in series with xnpb's drain, gated
   by pd_n, opens the branch, and the channel draws 0.12 uA asleep at tt and
   1.60 uA at ff_hot. The planted fault bias_pd_npb_drain_kept takes the
   switch out of the schematic and the drawing again, and with it the
   sign-off run's fault check reads 9.95 uA at tt against the 1 uA budget.

Wake too close to 3 us at ff with the passives high
   In sleep the divider is open at its vdd end and vcm drains to 0 V through
   the lower three segments, so every wake recharges the 20 pF filter
   through the divider. With the divider of 20 kohm (nine 10 kohm
   segments) and the 300 ns of the logic's synchroniser, vout came within
   10 mV of its awake value 2.72 us after sleep fell at ss_hot in the first
   sign-off run with the sleep mode, and 2.83 us at ff, 1.89 V, 85 C with
   the passives high in its crossing run, where vcm also has the largest
   step. The first frame after waking then started while vout still
   followed the last millivolts of vcm, and recovered within 8.1 mV at
   ss_hot and 9.5 mV at that crossing, against 10 mV. The segments were cut
   from 43.32 to 28.16 um (6.5 kohm, 31 uA), which gives the filter a time
   constant of about 0.26 us by calculation. In the sign-off run behind the README's results table
   the wake takes 1.39 to 1.76 us over the corners (ss_cold the slowest),
   and the first frame recovers within 0.44 mV. The divider costs about
   20 uW more in operation (power testbench, 1.357 against 1.339 mW at tt),
   and its noise at 8 MHz rises from about 0.9 to 1.1 nV/rtHz by
   calculation, because the filter pole moves up with the lower resistance.
   The channel's noise at ff_hot went from 7.41 to 7.45 pA/rtHz (noise
   testbench, both sign-off runs).

vcm lower by the cut switch
   The PMOS that cuts the divider at its vdd end adds its on-resistance to
   the top segment. At w = 20 um it lowers vcm by about 1.6 mV: the bias
   block testbench of ``signoff/bias.toml`` reads vcm_error_mv of 1.53 to
   1.67 mV over the corners, where it read 0.0003 to 0.08 mV before the
   power-down.

Gate rows read the closing switch
   The first sleep testbench took g_s1 and g_s2 from the edge where pd
   rises and read 5.0 V, because the switch was still closing from the
   frame that sleep interrupts. Their window and the input range now start
   100 ns after pd rises, well past the shifter's td.

Slack of each corner not in the stock report
   The flow's final report gives the worst path of each group over both
   corners, so the setup slack of the fast corner and the hold slack of the
   slow corner appeared nowhere. ``flow/corners.tcl`` runs through the
   flow's own post-report hook and appends report_checks for each corner to
   the same report, in the same session and with the same parasitics.

Logic power named by no corner
   The flow's metrics repeat finish__power__total once per corner without
   naming the corner, so the logic's power is read from the report_power
   sections of the final report, where each corner is named.

Channel macro
-------------

The macro is drawn by ``layout/cicrx.tcl`` from the six leaves' GDS, and
its figures come from ``signoff run signoff/channel.toml`` and from
``signoff sim`` runs of ``signoff/cicrx.toml`` with the macro extracted.

Rail width for a row of seven
   Extraction is capacitance only, so the drop on the rails is a
   calculation. In a row of seven abutted macros fed at both ends, half of
   the row's current enters at each end and the middle channel sees
   (3.5 x 0.5 + 2.5 + 1.5 + 0.5) I R = 6.25 I R, with R the rail
   resistance across one macro and I one channel's vdd current. The
   power testbench on the extracted macro reads 0.754 mA at tt and
   0.780 mA at ff_hot. With metal5 at 0.0285 ohm/sq, the 21 um rails of
   the plan over the macro's 316.5 um give R = 0.43 ohm and 2.10 mV at
   ff_hot, over the 2 mV budget. vdd and vss are 24 um wide (R = 0.376 ohm,
   1.83 mV at ff_hot and 1.77 mV at tt on each rail). To make room, the top
   row was moved up 5 um, and the macro is 316.5 x 319 um (0.101 mm^2).
   vdd5 carries 2 uA of static current and is 6 um wide.

Leaf cells with the same name
   The kit's generators name their cells with six random letters from a
   fixed seed, so tia, idac, comp, bias and lsdyn share five cell names
   that hold different devices. Magic reads the leaves with ``gds unique``,
   which renames each repeat, before they are placed.

High-resistance poly lost on a second write
   The script first drew cicrx and cicrx_open in one Magic session. The
   second ``gds write`` drew every res_high_po without its implant, and
   LVS of cicrx_open found 12 res_generic_po against the schematic's
   res_high_po. Each macro now has a Magic run of its own, named by the
   MACRO variable, and the Makefile makes both.

pd covered by the inverter's output
   The bias block's pd pin is a metal1 bar across the gates of the first
   inverter, and pd_n runs over it on metal2, so the channel could not land
   on it. ``layout/bias.tcl`` now drops a metal1 lead from the bar through
   the gap in the ring straps to a via stack between the nbias and vr
   tracks, where the macro lands from metal5. ``signoff/bias.toml`` passes
   with it.

Output stack near the compensation capacitor
   The first stack from the amplifier's output up to metal5 sat 0.74 um
   from the MIM of cc, and Magic reported capm.11 (1.34 um to unrelated
   metal3). The stack was moved 5 um down the output net.

Notches at the corners of metal5 straps
   Straps joined at their centre lines left 0.8 um steps at each bend,
   which both DRC decks read as metal5 under its 1.6 um width. Each bar now
   runs to the far edge of the one it meets.

Notch beside the pbias track
   The pbias stack's metal3 pad stood 0.06 um proud of the 0.4 um track,
   0.22 um from the pad of the track's own via2, which is under metal3
   spacing. The stack was moved to the track's end.

vcm kicked by the comparator's strobe
   The first macro ran strobe and cmp straight down over the bias block's
   vcm filter, whose top plates lie on metal4 under the whole array, gaps
   included. The extracted macro held 36 fF from strobe and 8 fF from cmp
   to vcm, and vout ran over the array too (27 fF). With 20 pF on vcm each
   strobe edge moved it by about 3 mV, and the calibration testbench's
   largest vcm shift at a decision rose from 0.48 to 1.31 mV at tt and from
   0.74 to 1.50 mV at ff_hot, against 1 mV. Moving strobe and vout into the
   gaps between the columns only brought it to 0.89 and 1.07 mV. cmp now
   runs down the west margin, strobe over the vpre reservoir and vout over
   the gap beside the vg filter, which leaves 1.1, 0.1 and 2.8 fF, and the
   shift is 0.52 mV at tt and 0.73 mV at ff_hot (``signoff sim`` of the
   calibration testbench without mismatch samples).

