* LACE charge-sharing bench: late rising inputs onto discharged inner nodes, with coupling onto the node

.include $ROOT/benches/loads.sp

* Two cycles: the first evaluate (1 to 3 ns) discharges the inner nodes, inputs fall in the precharge
* after it, and in the second evaluate the late inputs rise 0, 50 or 100 ps after CLK at 50%
.param ramp=166.667p
.param clock=4.08333n
vvdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 '1n+ramp' {vdd} 3n {vdd} '3n+ramp' 0 4n 0 '4n+ramp' {vdd} 7n {vdd})

* Markers for the recovery: the first crosses 90% just after CLK, so that a node that never dips
* recovers at once, and the second lifts a node still low at 6.9 ns, so that it reads as not recovered
vmark mark 0 pwl(0 0 'clock' 0 'clock+1p' {vdd})
vlast last 0 pwl(0 0 6.9n 0 6.901n {vdd})

* First sequences: levels high, high in the first evaluate only, and rising in the second 0 or 100 ps
* after CLK, each edge 50 ps from rail to rail and centred on its moment, with the neighbour falling
* as the late inputs rise
vhigh high 0 {vdd}
vfirst first 0 pwl(0 {vdd} 3.2n {vdd} 3.25n 0)
vlate0 late0 0 pwl(0 0 'clock-25p' 0 'clock+25p' {vdd})
vlate1 late1 0 pwl(0 0 'clock+75p' 0 'clock+125p' {vdd})
vnb0 near0 0 pwl(0 {vdd} 'clock-25p' {vdd} 'clock+25p' 0)
vnb1 near1 0 pwl(0 {vdd} 'clock+75p' {vdd} 'clock+125p' 0)

* Both load copies of one sequence, with the coupling and the recovery monitor of each
.subckt lh_share A0 B0 A1 B1 A2 B2 A3 B3 CLK NEAR MARK LAST Y3 H3 MON3 Y8 H8 Q8 MON8 VDD
xbit3 A0 B0 A1 B1 A2 B2 A3 B3 CLK Y3 H3 VDD VDD 0 stage1_bit3
xbit8 A0 B0 A1 B1 A2 B2 A3 B3 CLK Y8 H8 Q8 VDD VDD 0 stage1_bit8
cnear3 NEAR Y3 4f
cnear8 NEAR Y8 4f
bmon3 MON3 0 v=max(min(v(Y3),v(MARK)),v(LAST))
bmon8 MON8 0 v=max(min(v(Y8),v(MARK)),v(LAST))
.ends

* Sequence 1: A1 rises alone with A2 and A3 high and B3 high in the first evaluate only
xlh_s1_0 0 0 late0 0 high 0 high first clk near0 mark last s1_0_y3 s1_0_h3 s1_0_m3 s1_0_y8 s1_0_h8 s1_0_q8 s1_0_m8 vdd lh_share
xlh_s1_1 0 0 late1 0 high 0 high first clk near1 mark last s1_1_y3 s1_1_h3 s1_1_m3 s1_1_y8 s1_1_h8 s1_1_q8 s1_1_m8 vdd lh_share

* Sequence 2: every input low through precharge after B0, B2 and B3 were high in the first evaluate,
* then A0, B1, A2 and A3 rise together
xlh_s2_0 late0 first 0 late0 late0 first late0 first clk near0 mark last s2_0_y3 s2_0_h3 s2_0_m3 s2_0_y8 s2_0_h8 s2_0_q8 s2_0_m8 vdd lh_share
xlh_s2_1 late1 first 0 late1 late1 first late1 first clk near1 mark last s2_1_y3 s2_1_h3 s2_1_m3 s2_1_y8 s2_1_h8 s2_1_q8 s2_1_m8 vdd lh_share

* Sequence 3: as sequence 2 with A1 in place of B1 and B1 high in the first evaluate
xlh_s3_0 late0 first late0 first late0 first late0 first clk near0 mark last s3_0_y3 s3_0_h3 s3_0_m3 s3_0_y8 s3_0_h8 s3_0_q8 s3_0_m8 vdd lh_share
xlh_s3_1 late1 first late1 first late1 first late1 first clk near1 mark last s3_1_y3 s3_1_h3 s3_1_m3 s3_1_y8 s3_1_h8 s3_1_q8 s3_1_m8 vdd lh_share

* Sequences of the charge-sharing search (benches/search.md), each with its neighbour at its own moment
.include $ROOT/benches/sequences.sp

.tran 1p 7n

* Each copy of the first sequences
.meas tran s1_0_out3 max v(s1_0_h3) from=4n to=7n
.meas tran s1_0_out8 max v(s1_0_h8) from=4n to=7n
.meas tran s1_0_q4 max v(s1_0_q8) from=4n to=7n
.meas tran s1_0_back3 when v(s1_0_m3)='0.9*vdd' rise=last
.meas tran s1_0_back8 when v(s1_0_m8)='0.9*vdd' rise=last
.meas tran s1_0_low3 min v(s1_0_y3) from=4n to=7n
.meas tran s1_0_low8 min v(s1_0_y8) from=4n to=7n
.meas tran s1_1_out3 max v(s1_1_h3) from=4n to=7n
.meas tran s1_1_out8 max v(s1_1_h8) from=4n to=7n
.meas tran s1_1_q4 max v(s1_1_q8) from=4n to=7n
.meas tran s1_1_back3 when v(s1_1_m3)='0.9*vdd' rise=last
.meas tran s1_1_back8 when v(s1_1_m8)='0.9*vdd' rise=last
.meas tran s1_1_low3 min v(s1_1_y3) from=4n to=7n
.meas tran s1_1_low8 min v(s1_1_y8) from=4n to=7n
.meas tran s2_0_out3 max v(s2_0_h3) from=4n to=7n
.meas tran s2_0_out8 max v(s2_0_h8) from=4n to=7n
.meas tran s2_0_q4 max v(s2_0_q8) from=4n to=7n
.meas tran s2_0_back3 when v(s2_0_m3)='0.9*vdd' rise=last
.meas tran s2_0_back8 when v(s2_0_m8)='0.9*vdd' rise=last
.meas tran s2_0_low3 min v(s2_0_y3) from=4n to=7n
.meas tran s2_0_low8 min v(s2_0_y8) from=4n to=7n
.meas tran s2_1_out3 max v(s2_1_h3) from=4n to=7n
.meas tran s2_1_out8 max v(s2_1_h8) from=4n to=7n
.meas tran s2_1_q4 max v(s2_1_q8) from=4n to=7n
.meas tran s2_1_back3 when v(s2_1_m3)='0.9*vdd' rise=last
.meas tran s2_1_back8 when v(s2_1_m8)='0.9*vdd' rise=last
.meas tran s2_1_low3 min v(s2_1_y3) from=4n to=7n
.meas tran s2_1_low8 min v(s2_1_y8) from=4n to=7n
.meas tran s3_0_out3 max v(s3_0_h3) from=4n to=7n
.meas tran s3_0_out8 max v(s3_0_h8) from=4n to=7n
.meas tran s3_0_q4 max v(s3_0_q8) from=4n to=7n
.meas tran s3_0_back3 when v(s3_0_m3)='0.9*vdd' rise=last
.meas tran s3_0_back8 when v(s3_0_m8)='0.9*vdd' rise=last
.meas tran s3_0_low3 min v(s3_0_y3) from=4n to=7n
.meas tran s3_0_low8 min v(s3_0_y8) from=4n to=7n
.meas tran s3_1_out3 max v(s3_1_h3) from=4n to=7n
.meas tran s3_1_out8 max v(s3_1_h8) from=4n to=7n
.meas tran s3_1_q4 max v(s3_1_q8) from=4n to=7n
.meas tran s3_1_back3 when v(s3_1_m3)='0.9*vdd' rise=last
.meas tran s3_1_back8 when v(s3_1_m8)='0.9*vdd' rise=last
.meas tran s3_1_low3 min v(s3_1_y3) from=4n to=7n
.meas tran s3_1_low8 min v(s3_1_y8) from=4n to=7n

* Worst of every sequence on each copy, and of the three static-half outputs
.meas tran worst_out3 param='max(max(max(max(max(max(s1_0_out3,s1_1_out3),s2_0_out3),s2_1_out3),s3_0_out3),s3_1_out3),searched_out3)'
.meas tran worst_out8 param='max(max(max(max(max(max(s1_0_out8,s1_1_out8),s2_0_out8),s2_1_out8),s3_0_out8),s3_1_out8),searched_out8)'
.meas tran worst_q4 param='max(max(max(max(max(max(s1_0_q4,s1_1_q4),s2_0_q4),s2_1_q4),s3_0_q4),s3_1_q4),searched_q4)'
.meas tran worst_back3 param='max(max(max(max(max(max(s1_0_back3,s1_1_back3),s2_0_back3),s2_1_back3),s3_0_back3),s3_1_back3),searched_back3)'
.meas tran worst_back8 param='max(max(max(max(max(max(s1_0_back8,s1_1_back8),s2_0_back8),s2_1_back8),s3_0_back8),s3_1_back8),searched_back8)'
.meas tran worst_low3 param='min(min(min(min(min(min(s1_0_low3,s1_1_low3),s2_0_low3),s2_1_low3),s3_0_low3),s3_1_low3),searched_low3)'
.meas tran worst_low8 param='min(min(min(min(min(min(s1_0_low8,s1_1_low8),s2_0_low8),s2_1_low8),s3_0_low8),s3_1_low8),searched_low8)'
.meas tran LHGEN4_X1_bit3_out_pct param='worst_out3/vdd*100'
.meas tran LHGEN4_X1_bit8_out_pct param='worst_out8/vdd*100'
.meas tran LHGEN4_X1_q4_out_pct param='worst_q4/vdd*100'
.meas tran LHGEN4_X1_out_pct param='max(max(worst_out3,worst_out8),worst_q4)/vdd*100'
.meas tran LHGEN4_X1_bit3_recovery_ps param='(worst_back3-clock)*1e12'
.meas tran LHGEN4_X1_bit8_recovery_ps param='(worst_back8-clock)*1e12'
.meas tran LHGEN4_X1_recovery_ps param='(max(worst_back3,worst_back8)-clock)*1e12'
.meas tran LHGEN4_X1_node_low_pct param='min(worst_low3,worst_low8)/vdd*100'

.end
