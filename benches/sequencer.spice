* ----------------------------------------------------------------------------
* sequencer.spice   access sequencer in d_cosim with its bridges
* ----------------------------------------------------------------------------
* The deck provides clken, rst_n, speed, write and read. The 80 MHz
* clock rises at whole multiples of 12.5 ns while clken is high, and clken
* must move only while the clock is low. It is gated as logic, so a stopped
* clock costs the analog solver nothing, and it reaches d_cosim through a
* bridge pair, because Icarus fails with a time reversal when an event
* reaches it ahead of the analog solution. Only one analysis
* may run in a deck that holds this, because d_cosim does not start again.
* rst_n must start high and fall, because Icarus runs the reset branch only
* on an edge and leaves every register unknown otherwise.
* The bridge delay is a dfrbp_1 clock-to-output time and the output ramps
* are a sg13g2_buf_1 into 10 fF, from the kit's typical Liberty.
Vseq_osc seq_osc  0  1
Aseq_osc seq_osc seq_clkfree                                              seq_clock
Aseq_en  [clken] [seq_clken]                                             seq_adc
Aseq_and [seq_clkfree seq_clken] seq_clkgate                              seq_gate
Aseq_clk [seq_clkgate] [clk]                                              seq_dac
Aseq_in  [clk rst_n speed write read]
+        [seq_clk seq_rst_n seq_speed seq_write seq_read]                  seq_adc
Aseq     [seq_clk seq_rst_n seq_speed seq_write seq_read]
+        [seq_fb seq_sin seq_sout
+         seq_sel15 seq_sel14 seq_sel13 seq_sel12 seq_sel11 seq_sel10 seq_sel9 seq_sel8
+         seq_sel7  seq_sel6  seq_sel5  seq_sel4  seq_sel3  seq_sel2  seq_sel1 seq_sel0
+         seq_busy seq_valid]                                                 seq_logic
Aseq_out [seq_fb seq_sin seq_sout
+         seq_sel15 seq_sel14 seq_sel13 seq_sel12 seq_sel11 seq_sel10 seq_sel9 seq_sel8
+         seq_sel7  seq_sel6  seq_sel5  seq_sel4  seq_sel3  seq_sel2  seq_sel1 seq_sel0
+         seq_busy seq_valid]
+        [fb sin sout sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+         sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 busy valid]                  seq_dac

.model seq_clock d_osc      cntl_array=[0 1] freq_array=[80e6 80e6] duty_cycle=0.5
+                init_phase=180    rise_delay=1p     fall_delay=1p
.model seq_gate  d_and      rise_delay=1p     fall_delay=1p
.model seq_adc   adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+                rise_delay=1p     fall_delay=1p
.model seq_logic d_cosim    simulation="ivlng"
+                sim_args=["$ROOT/build/spuram_sequencer.vvp"]
+                delay=0.24n
.model seq_dac   dac_bridge out_low=0     out_high={vdd} out_undef={0.5*vdd}
+                t_rise=90p        t_fall=70p

