* Betrim readout through d_cosim and Icarus

* The deck gives {dvdd}, joins the macro's BS pin to node bs, and puts en_src, mode_src, sdclk_src,
* sdrst_src, chop0_src and chop1_src through 1 kOhm into the macro. Its user builds build/rtl/readout.vvp
* first (make readout-vvp). signoff puts the project's root in place of $ROOT.
* Times and levels below are defaults that the deck sets again after this fragment. The osr code gives
* Nc = 64 << readout_osr, and 0 is the test setting.
.param readout_settle = 4
.param readout_osr = 0
.param readout_mode = 1
.param readout_mode_change = 1
.param readout_en_rise = 1.2u
.param readout_en_fall = 1
.param readout_start = 1.2u
.param readout_clock_start = 0

* XSPICE lowers trtol to 1 wherever an A device is placed. The bridges' edges are breakpoints anyway,
* so the default of 7 is kept.
.option xtrtol=7

* INPUTS
* Clock edges rise at every whole microsecond. rst_n starts high and falls within 1 ns, because Icarus
* sees no edge in a reset that is low from the start, and lets go at 0.5 us. Each ramp is centred on its
* edge to keep the bridge's threshold on the edge. MODE turns over once, at readout_mode_change, and start
* is one period long.
Vreadout_clk readout_clk_a 0 PULSE(0 1 {readout_clock_start+999.5n} 1n 1n 499n 1u)
Vreadout_rst readout_rst_a 0 PWL(0 1 1n 0 499.5n 0 500.5n 1)
Vreadout_en readout_en_a 0 PWL(0 0 {readout_en_rise-0.5n} 0 {readout_en_rise+0.5n} 1 {readout_en_fall-0.5n} 1
+ {readout_en_fall+0.5n} 0)
Vreadout_mode readout_mode_a 0 PWL(0 {readout_mode} {readout_mode_change-0.5n} {readout_mode}
+ {readout_mode_change+0.5n} {1-readout_mode})
Vreadout_start readout_start_a 0 PWL(0 0 {readout_start-0.5n} 0 {readout_start+0.5n} 1 {readout_start+999.5n} 1
+ {readout_start+1000.5n} 0)
Vreadout_o3 readout_o3_a 0 {floor(readout_osr/8)-2*floor(readout_osr/16)}
Vreadout_o2 readout_o2_a 0 {floor(readout_osr/4)-2*floor(readout_osr/8)}
Vreadout_o1 readout_o1_a 0 {floor(readout_osr/2)-2*floor(readout_osr/4)}
Vreadout_o0 readout_o0_a 0 {floor(readout_osr/1)-2*floor(readout_osr/2)}
Vreadout_s11 readout_s11_a 0 {floor(readout_settle/2048)-2*floor(readout_settle/4096)}
Vreadout_s10 readout_s10_a 0 {floor(readout_settle/1024)-2*floor(readout_settle/2048)}
Vreadout_s9 readout_s9_a 0 {floor(readout_settle/512)-2*floor(readout_settle/1024)}
Vreadout_s8 readout_s8_a 0 {floor(readout_settle/256)-2*floor(readout_settle/512)}
Vreadout_s7 readout_s7_a 0 {floor(readout_settle/128)-2*floor(readout_settle/256)}
Vreadout_s6 readout_s6_a 0 {floor(readout_settle/64)-2*floor(readout_settle/128)}
Vreadout_s5 readout_s5_a 0 {floor(readout_settle/32)-2*floor(readout_settle/64)}
Vreadout_s4 readout_s4_a 0 {floor(readout_settle/16)-2*floor(readout_settle/32)}
Vreadout_s3 readout_s3_a 0 {floor(readout_settle/8)-2*floor(readout_settle/16)}
Vreadout_s2 readout_s2_a 0 {floor(readout_settle/4)-2*floor(readout_settle/8)}
Vreadout_s1 readout_s1_a 0 {floor(readout_settle/2)-2*floor(readout_settle/4)}
Vreadout_s0 readout_s0_a 0 {floor(readout_settle/1)-2*floor(readout_settle/2)}
Areadout_in [readout_clk_a readout_rst_a readout_en_a readout_mode_a readout_o3_a readout_o2_a
+ readout_o1_a readout_o0_a readout_s11_a readout_s10_a readout_s9_a readout_s8_a readout_s7_a
+ readout_s6_a readout_s5_a readout_s4_a readout_s3_a readout_s2_a readout_s1_a readout_s0_a
+ readout_start_a]
+ [readout_clk readout_rst readout_en readout_mode readout_o3 readout_o2 readout_o1 readout_o0
+ readout_s11 readout_s10 readout_s9 readout_s8 readout_s7 readout_s6 readout_s5 readout_s4 readout_s3
+ readout_s2 readout_s1 readout_s0 readout_start]
+ readout_adc
.model readout_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
Areadout_bs [bs] [readout_bs] readout_bs_adc
.model readout_bs_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p

* READOUT
* d_cosim takes the ports in the module's order, each bus from its top bit.
Areadout [readout_clk readout_rst readout_en readout_mode readout_o3 readout_o2 readout_o1 readout_o0
+ readout_s11 readout_s10 readout_s9 readout_s8 readout_s7 readout_s6 readout_s5 readout_s4 readout_s3
+ readout_s2 readout_s1 readout_s0 readout_start readout_bs]
+ [readout_pin_en readout_pin_mode readout_pin_sdclk readout_pin_sdrst readout_pin_chop1
+ readout_pin_chop0 readout_c16 readout_c15 readout_c14 readout_c13 readout_c12 readout_c11 readout_c10
+ readout_c9 readout_c8 readout_c7 readout_c6 readout_c5 readout_c4 readout_c3 readout_c2 readout_c1
+ readout_c0 readout_done_d readout_busy_d readout_sample readout_average] readout_cosim
.model readout_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout.vvp"]

* OUTPUTS
Areadout_pins [readout_pin_en readout_pin_mode readout_pin_sdclk readout_pin_sdrst readout_pin_chop0
+ readout_pin_chop1]
+ [en_src mode_src sdclk_src sdrst_src chop0_src chop1_src] readout_pin_dac
.model readout_pin_dac dac_bridge out_low=0 out_high={dvdd} t_rise=1n t_fall=1n
Areadout_flags [readout_c16 readout_c15 readout_c14 readout_c13 readout_c12 readout_c11 readout_c10
+ readout_c9 readout_c8 readout_c7 readout_c6 readout_c5 readout_c4 readout_c3 readout_c2 readout_c1
+ readout_c0 readout_done_d readout_busy_d readout_sample readout_average]
+ [readout_count16 readout_count15 readout_count14 readout_count13 readout_count12 readout_count11
+ readout_count10 readout_count9 readout_count8 readout_count7 readout_count6 readout_count5
+ readout_count4 readout_count3 readout_count2 readout_count1 readout_count0 readout_done readout_busy
+ sample_valid avg_valid] readout_flag_dac
.model readout_flag_dac dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
