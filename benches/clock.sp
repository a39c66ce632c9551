* bench clock, 1 MHz through 50 Ohm, and enable
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 50

ven en_src 0 pwl(0 0 2.2u 0 2.202u {vdd})
ren en_src en 50

* bridges to and from the logic
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model ctrl_out dac_bridge(out_low=0 out_high={vdd})
