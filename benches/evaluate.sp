* LACE evaluate bench: rising CLK to the static-half output through the deepest path

.include $ROOT/benches/loads.sp

* CLK low for 1 ns of precharge, then a 100 ps (20 to 80%) rise
.param ramp=166.667p
vvdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 1n 0 '1n+ramp' {vdd} 3n {vdd})

* LHGEN4_X1: A1, A2, A3 and B3 on the deepest path, A0 high with B0 low, set from the start of precharge
vhigh high 0 {vdd}
xlh3 high 0 high 0 high 0 high high clk lh3_y lh3_h4 vdd vdd 0 stage1_bit3
xlh8 high 0 high 0 high 0 high high clk lh8_y lh8_h4 lh8_q4 vdd vdd 0 stage1_bit8

.tran 0.5p 3n
.meas tran lh3_h4_s trig v(clk) val='vdd/2' rise=1 targ v(lh3_h4) val='vdd/2' rise=1
.meas tran lh8_h4_s trig v(clk) val='vdd/2' rise=1 targ v(lh8_h4) val='vdd/2' rise=1
.meas tran lh8_q4_s trig v(clk) val='vdd/2' rise=1 targ v(lh8_q4) val='vdd/2' rise=1
.meas tran LHGEN4_X1_bit3_ps param='lh3_h4_s*1e12'
.meas tran LHGEN4_X1_bit8_ps param='lh8_h4_s*1e12'
.meas tran LHGEN4_X1_q4_ps param='lh8_q4_s*1e12'
.meas tran LHGEN4_X1_ps param='max(max(lh3_h4_s,lh8_h4_s),lh8_q4_s)*1e12'

.end
