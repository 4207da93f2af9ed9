* LACE hold bench: CLK stopped high for 10 us with the leakiest operands that keep the node precharged

.include $ROOT/benches/loads.sp

* CLK low for 1 ns with the operands set, then high to the end
.param ramp=166.667p
vvdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 '1n+ramp' {vdd} 11n {vdd})

* LHGEN4_X1, two leaky states on each load copy
*   Every branch has one device off. In the first the A devices are off with the inner nodes joined to Y
*   through the B devices of the parallel pairs, in the second the B devices are off at the foot.
xlh3_b 0 vdd 0 vdd 0 vdd 0 vdd clk lh3_b_y lh3_b_h4 vdd vdd 0 stage1_bit3
xlh3_a vdd 0 vdd 0 vdd 0 vdd 0 clk lh3_a_y lh3_a_h4 vdd vdd 0 stage1_bit3
xlh8_b 0 vdd 0 vdd 0 vdd 0 vdd clk lh8_b_y lh8_b_h4 lh8_b_q4 vdd vdd 0 stage1_bit8
xlh8_a vdd 0 vdd 0 vdd 0 vdd 0 clk lh8_a_y lh8_a_h4 lh8_a_q4 vdd vdd 0 stage1_bit8

.tran 1n 11u 0 1n
.meas tran lh3_b_node min v(lh3_b_y) from=2n to=11u
.meas tran lh3_a_node min v(lh3_a_y) from=2n to=11u
.meas tran lh8_b_node min v(lh8_b_y) from=2n to=11u
.meas tran lh8_a_node min v(lh8_a_y) from=2n to=11u
.meas tran lh3_b_out max v(lh3_b_h4) from=2n to=11u
.meas tran lh3_a_out max v(lh3_a_h4) from=2n to=11u
.meas tran lh8_b_out max v(lh8_b_h4) from=2n to=11u
.meas tran lh8_a_out max v(lh8_a_h4) from=2n to=11u
.meas tran lh8_b_q4 max v(lh8_b_q4) from=2n to=11u
.meas tran lh8_a_q4 max v(lh8_a_q4) from=2n to=11u
.meas tran LHGEN4_X1_node_pct param='min(min(lh3_b_node,lh3_a_node),min(lh8_b_node,lh8_a_node))/vdd*100'
.meas tran LHGEN4_X1_out_pct param='max(max(max(lh3_b_out,lh3_a_out),max(lh8_b_out,lh8_a_out)),max(lh8_b_q4,lh8_a_q4))/vdd*100'

.end
