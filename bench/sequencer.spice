* Betrim sequencer through d_cosim and Icarus

* The deck gives {dvdd}. Its user builds build/rtl/sequencer.vvp first (make sequencer-vvp).
* signoff puts the project's root in place of $ROOT. A deck run by hand needs the path written
* in, as bench/seq.py does.
.param seq_settle = 4
* A deck whose logic supply comes up late sets seq_clock_start after this fragment, so the clock runs
* only while the logic could, and the circuit takes long steps before it.
.param seq_clock_start = 0

* XSPICE lowers trtol to 1 wherever an A device is placed. The bridges are the only ones here and
* their edges are breakpoints anyway, so the default of 7 is kept: at 1 a 20 us run of the whole
* circuit took a third longer and moved the samples by 0.2 uV.
.option xtrtol=7

* INPUTS
* Clock edges rise at every whole microsecond and reset lets go at 0.5 us, so the first state
* ends at 5 us. Each ramp is centred on its edge to keep the bridge's threshold on the edge.
* rst_n starts high and falls within 1 ns, because Icarus sees no edge in a reset that is low
* from the start and the registers would stay unknown until a clock edge came in reset.
Vseq_clk seq_clk_a 0 PULSE(0 1 {seq_clock_start+999.5n} 1n 1n 499n 1u)
Vseq_rst seq_rst_a 0 PWL(0 1 1n 0 499.5n 0 500.5n 1)
* en is held high through 1 kOhm, so a deck that drives seq_en_a from a source of its own overrides it.
Vseq_en seq_en_hold 0 1
Rseq_en seq_en_hold seq_en_a 1k
Vseq_s11 seq_s11_a 0 {floor(seq_settle/2048)-2*floor(seq_settle/4096)}
Vseq_s10 seq_s10_a 0 {floor(seq_settle/1024)-2*floor(seq_settle/2048)}
Vseq_s9 seq_s9_a 0 {floor(seq_settle/512)-2*floor(seq_settle/1024)}
Vseq_s8 seq_s8_a 0 {floor(seq_settle/256)-2*floor(seq_settle/512)}
Vseq_s7 seq_s7_a 0 {floor(seq_settle/128)-2*floor(seq_settle/256)}
Vseq_s6 seq_s6_a 0 {floor(seq_settle/64)-2*floor(seq_settle/128)}
Vseq_s5 seq_s5_a 0 {floor(seq_settle/32)-2*floor(seq_settle/64)}
Vseq_s4 seq_s4_a 0 {floor(seq_settle/16)-2*floor(seq_settle/32)}
Vseq_s3 seq_s3_a 0 {floor(seq_settle/8)-2*floor(seq_settle/16)}
Vseq_s2 seq_s2_a 0 {floor(seq_settle/4)-2*floor(seq_settle/8)}
Vseq_s1 seq_s1_a 0 {floor(seq_settle/2)-2*floor(seq_settle/4)}
Vseq_s0 seq_s0_a 0 {floor(seq_settle/1)-2*floor(seq_settle/2)}
Aseq_in [seq_clk_a seq_rst_a seq_en_a seq_s11_a seq_s10_a seq_s9_a seq_s8_a seq_s7_a seq_s6_a seq_s5_a
+ seq_s4_a seq_s3_a seq_s2_a seq_s1_a seq_s0_a]
+ [seq_clk seq_rst_n seq_en seq_s11 seq_s10 seq_s9 seq_s8 seq_s7 seq_s6 seq_s5 seq_s4 seq_s3 seq_s2 seq_s1 seq_s0]
+ seq_adc
.model seq_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* SEQUENCER
* d_cosim takes the ports in the module's order, each bus from its top bit.
Aseq [seq_clk seq_rst_n seq_en seq_s11 seq_s10 seq_s9 seq_s8 seq_s7 seq_s6 seq_s5 seq_s4 seq_s3 seq_s2
+ seq_s1 seq_s0] [seq_chop1 seq_chop0 seq_state1 seq_state0 seq_sample seq_avg] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* OUTPUTS
Aseq_chop [seq_chop0 seq_chop1] [chop0_src chop1_src] seq_chop_dac
.model seq_chop_dac dac_bridge out_low=0 out_high={dvdd} t_rise=1n t_fall=1n
Aseq_flags [seq_sample seq_avg] [sample_valid avg_valid] seq_flag_dac
.model seq_flag_dac dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
