.include glert_core.sp

.subckt glert_macro clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 cal ready code0 code1 code2 code3 rep ibias vdd vss

* registers and phases
xtiming clk ce we cal ready addr0 addr1 addr2 addr3 code0 code1 code2 code3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 a0 a1 a2 a3 a0_n a1_n a2_n a3_n c0 c1 c2 c3 rden wren start d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vss glert_timing

* row decoder and dummy rows
xdecoder a0 a1 a2 a3 a0_n a1_n a2_n a3_n rden wren wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 wdone keep_n vdd vss glert_decoder

* strobe delay line
xdelay start c0 c1 c2 c3 ibias strobe vdd vss glert_delay

* array with sense and write drivers
xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 keep_n strobe wren wdone d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 rep vdd vss glert_core

* code wires from the registers to the delay line, 50 um each
cw_c0 c0 vss 10f
cw_c1 c1 vss 10f
cw_c2 c2 vss 10f
cw_c3 c3 vss 10f

* data wires from the registers, 5 um of track for each column crossed
cw_d0 d0 vss 1f
cw_d1 d1 vss 2f
cw_d2 d2 vss 3f
cw_d3 d3 vss 4f
cw_d4 d4 vss 5f
cw_d5 d5 vss 6f
cw_d6 d6 vss 7f
cw_d7 d7 vss 8f
cw_d8 d8 vss 9f
cw_d9 d9 vss 10f
cw_d10 d10 vss 11f
cw_d11 d11 vss 12f
cw_d12 d12 vss 13f
cw_d13 d13 vss 14f
cw_d14 d14 vss 15f
cw_d15 d15 vss 16f
.ends
