* LACE contention bench: supply current late in a precharge with every input high

.include $ROOT/benches/loads.sp

* CLK held low for the 2 ns of precharge, every data input high
vvdd vdd 0 {vdd}
vclk clk 0 0
vhigh high 0 {vdd}

* LHGEN4_X1 of each load copy on a supply of its own
vlh3 lh3_vdd 0 {vdd}
vlh8 lh8_vdd 0 {vdd}
xlh3 high high high high high high high high clk lh3_y lh3_h4 lh3_vdd vdd 0 stage1_bit3
xlh8 high high high high high high high high clk lh8_y lh8_h4 lh8_q4 lh8_vdd vdd 0 stage1_bit8

.tran 1p 2n
.meas tran lh3_amps avg i(vlh3) from=1.5n to=2n
.meas tran lh8_amps avg i(vlh8) from=1.5n to=2n
.meas tran LHGEN4_X1_precharge_ua param='max(abs(lh3_amps),abs(lh8_amps))*1e6'

.end
