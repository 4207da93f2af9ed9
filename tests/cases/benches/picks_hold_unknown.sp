* Hold measures with the output figure reading a copy that is not measured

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
.meas tran LHGEN4_X1_out_pct param='max(max(max(lh3_b_out,lh3_a_out),max(lh8_b_out,lh8_a_out)),max(lh8_b_q4,lh8_c_q4))/vdd*100'

.end
